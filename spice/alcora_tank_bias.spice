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
xcopy mirror vbias copy_source vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.75 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about 4 uA, with six times the area of a 0.42 x 0.25 copy against mismatch
xcopy_switch copy_source en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops about 5 mV
xmirror_in mirror mirror vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so the copies ignore vbuf
xmirror_off mirror en vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds every copy off while disabled

* varactor gate bias
* A narrow, long diode of the varactor's flavour runs in strong inversion, so vvar tracks the
* varactor threshold by process but neither rises at cold nor moves with the poly corner.
* 32 of them at 32 times the copy hold the voltage of one at 4 uA with 1/32 of its impedance,
* which returns the charge that the swing pulls from the varactor gates within 30 ns.
xmirror_var vvar mirror vbuf vbuf sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 128 uA
xvvar_diode vvar vvar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1.1 V, shared mismatch is harmless in a bias
xvvar_cap vvar vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
xvvar_clear vvar enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starts every enable from 0 V

* off-node bias of the bank
* This diode sits near its zero temperature coefficient point, so voff holds 0.7 to 0.8 V.
xmirror_voff voff mirror vbuf vbuf sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 uA charges voff and the off nodes within about 100 ns of en
xvoff_diode voff voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA per um
xvoff_cap voff vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
xvoff_clear voff enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 0
xinv0_n bar0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xinv0_p bar0 band0 vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for mobility
xdrive0_n drive0 bar0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an off gate against the drain coupling
xdrive0_p drive0 bar0 vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xbias0_n bias0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ grounds the nodes of an on unit
xbias0_pass bias0 bar0 voff vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an nfet, since a pfet from the 0.76 V voff is barely on and charged the off nodes over microseconds

* bit 1
xinv1_n bar1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1_p bar1 band1 vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrive1_n drive1 bar1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive1_p drive1 bar1 vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias1_n bias1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias1_pass bias1 bar1 voff vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
xinv2_n bar2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2_p bar2 band2 vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrive2_n drive2 bar2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive2_p drive2 bar2 vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias2_n bias2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias2_pass bias2 bar2 voff vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
