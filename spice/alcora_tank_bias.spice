* slow bias of the drawn tank: tuning filter, varactor gate bias, off-node bias and bank drivers
.subckt alcora_tank_bias vtune tune vvar band0 band1 band2 drive0 drive1 drive2 bias0 bias1 bias2 vbias en vbuf vss

* tuning node filter
* The varactors pull a charge from the tuning node when the swing starts, which the loop
* filter's source resistance must return, so the decap is kept small to settle within 30 ns.
xfilter vtune tune vss sky130_fd_pr__res_high_po w=0.69 l=1.3 $ about 1 kohm
xtune_cap tune vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF, with the varactors' own about 1.3 pF

* enable
xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenable_p enb en vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bias current, copies of the replica, off while disabled
* The pfets take the copies to vbuf, so that neither bias point below follows the buffer rail.
xcopy1 mirror vbias copy_source vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.75 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ four of about 5 uA each, so the mirror gates slew in about 30 ns and the copies' noise is multiplied by 6, not 24
xcopy2 mirror vbias copy_source vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.75 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcopy3 mirror vbias copy_source vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.75 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcopy4 mirror vbias copy_source vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.75 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcopy_switch copy_source en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops about 5 mV
xmirror_in1 mirror mirror vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so the copies ignore vbuf, and four of the outputs' unit width
xmirror_in2 mirror mirror vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_in3 mirror mirror vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_in4 mirror mirror vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_off mirror en vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds every copy off while disabled

* varactor gate bias
* A narrow, long diode of the varactor's flavour runs in strong inversion, so vvar tracks the
* varactor threshold by process but neither rises at cold nor moves with the poly corner.
* 32 of them hold the voltage of one at about 3.5 uA with 1/32 of its impedance.
xmirror_var vvar_diode mirror vbuf vbuf sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ about 113 uA at tt, eight times the input's width at its current density
xvvar_diode vvar_diode vvar_diode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1.1 V, shared mismatch is harmless in a bias
xvvar_cap vvar_diode vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
xvvar_clear vvar_diode enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starts every enable from 0 V

* varactor gate filter and buffer
* The diodes and their current source carry about 55 nV/rtHz at 1 MHz, which the varactors turn
* into phase noise. An lvt pfet held off, with its gate and well on vvar_diode, is a resistor of
* gigaohms at the few millivolts that it ever sees, so with 2 pF the corner lies at about 1 Hz at
* tt and under 300 Hz at fast. A buffer drives vvar from this quiet node, because the varactor
* gates draw about 12 fC when the swing starts and about 30 nA of gate current at fast. The
* filter is bypassed from en until the timer below trips, so the quiet node follows the diodes
* while they settle.
xquiet_res quiet vvar_diode vvar_diode vvar_diode sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ subthreshold either way, with no channel charge to hand back
xfilter_cap quiet vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF
xbypass quiet settling_b vvar_diode vvar_diode sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt in a well of its own on vvar_diode, so it is well on at 1.1 V, about 1.5 kohm at tt; it starts to conduct as the diodes pass 0.5 V
xbypass_dummy quiet settling quiet vvar_diode sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half size and driven the other way, so it takes back the channel charge that xbypass leaves as it opens
xbuffer quiet vvar vvar vbias en enb vbuf vss alcora_vvar_buffer

* bypass timer
* A small copy of the mirror charges the timer, so it starts once the bias is up and trips the
* inverter 190 to 275 ns after en, when the diodes have settled to well under a millivolt. The
* timer is cleared while disabled, so every enable starts with the bypass closed.
xtimer_source timer mirror vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 2 uA at tt
xtimer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
xtimer_clear timer enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsettling_n settling timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the slow ramp draws little through both devices
xsettling_p settling timer vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsettling_bn settling_b settling vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsettling_bp settling_b settling vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* off-node bias of the bank
* This diode sits near its zero temperature coefficient point, so voff holds 0.7 to 0.8 V.
xmirror_voff1 voff mirror vbuf vbuf sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 30 uA at tt, twice the former current, so fourteen off nodes follow voff at slow
xmirror_voff2 voff mirror vbuf vbuf sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvoff_diode voff voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA per um
xvoff_cap voff vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
xvoff_clear voff enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 0
xinv0_n bar0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xinv0_p bar0 band0 vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for mobility
xdrive0_n drive0 bar0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an off gate against the drain coupling
xdrive0_p drive0 bar0 vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xbias0_n bias0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ grounds the nodes of an on unit
xbias0_pass bias0 bar0 voff vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, because a plain nfet with its source near 0.78 V is barely on at slow and left the off nodes a long tail

* bit 1
xinv1_n bar1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1_p bar1 band1 vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrive1_n drive1 bar1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive1_p drive1 bar1 vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias1_n bias1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias1_pass bias1 bar1 voff vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
xinv2_n bar2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2_p bar2 band2 vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrive2_n drive2 bar2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive2_p drive2 bar2 vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias2_n bias2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias2_pass bias2 bar2 voff vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
