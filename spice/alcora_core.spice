* transformer-feedback pair with its tank; drains on the primary, sources on the secondary
.subckt alcora_core tank_p tank_n src_p src_n vgate vtune band0 band1 band2 vbuf vss

* pair, 20 fingers of 5 um: about 13 mS at the 1 mA set by the replica when slow and cold,
* for a start-up loop gain near 3 with the loaded 0.8 kohm tank; 0.25 um keeps the copy within 20% at fast
xpair_p tank_p gate_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=20 ad=15.5 as=17.1 pd=6.2 ps=12.4
xpair_n tank_n gate_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=20 ad=15.5 as=17.1 pd=6.2 ps=12.4

* gate coupling to the opposite drain, 14 x 14 um (about 400 fF): a = 0.75 against the 130 fF gate
xcc_p tank_n gate_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcc_n tank_p gate_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* gate bias, about 2 kohm: 1 ns with the coupling and gate capacitance,
* and about 8 kohm of differential load through the coupling capacitor
xrb_p gate_p vgate vss sky130_fd_pr__res_high_po w=0.69 l=3.1
xrb_n gate_n vgate vss sky130_fd_pr__res_high_po w=0.69 l=3.1

xtank tank_p tank_n vtune band0 band1 band2 vbuf vss alcora_tank
.ends
