* gate bias of the pair: iref sets vbias on a replica finger, en switches the far end of the gate resistors
.subckt alcora_bias iref en vgate vbuf vss

* replica, one finger of the pair's 5 um x 0.25 um, so 50 uA sets about 1 mA in each device
xrep iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bypass, 12 units of 30 x 30 um (about 22 pF)
* Its size is set by the 0.6 pC that the gates draw at en, a droop of about 30 mV that stays
* inside the precharge trip margin, so a warm enable never fires the precharge. Noise does not
* set it: with the replica's 0.66 mS its corner is near 5 MHz, above the 1 MHz offset.
xbyp1 iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbyp2 iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbyp3 iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbyp4 iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbyp5 iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbyp6 iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbyp7 iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbyp8 iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbyp9 iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbyp10 iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbyp11 iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbyp12 iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* enable buffer
xinv1p enb en vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p enh enb vbuf vbuf sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv2n enh enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transmission gate to vbias, lvt because vbias sits at 0.6 to 0.8 V
* and leaves a 1.62 V gate little overdrive; about 100 ohm beside the 2 kohm gate resistors
xpassn vgate enh iref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xpassp vgate enb iref vbuf sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6

* grounds the gates while disabled
xpull vgate enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge
* xsense, a 0.3 scale replica against about 240 kohm from vbuf, holds sense low once vbias is
* within 50 to 110 mV of its target at every corner, so xprecharge always stops short and the
* replica sets the final value. A pfet load would move three times over vbuf and process.
* With en high and no reference, xprecharge holds vbias near the trip point.
xload_switch sense_supply enb vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload sense_supply sense vss sky130_fd_pr__res_high_po w=0.35 l=240
xsense sense iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense_clear sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense to the precharge gate
xsettled_n settled sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsettled_p settled sense vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcharge_n charge settled vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcharge_p charge settled vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcharge_b_n charge_b charge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcharge_b_p charge_b charge vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1.7 to 3.8 mA at 0.5 V into about 23 pF
xprecharge iref charge_b vbuf vbuf sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
