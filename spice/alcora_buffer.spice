.subckt alcora_buffer in out en vbuf vss

* input coupling
xcouple gate1 in sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF against about 22 fF on gate1 keeps 78% of the swing, and the tank sees 17 fF. Bottom plate on the tank side

* self-biased first stage
xfeedback out1 gate1 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kOhm with about 100 fF on gate1 sets the bias loop pole near 7 MHz
xp1 out1 gate1 vbuf vbuf sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=2 ad=1.523 as=3.045 pd=11.08 ps=22.16 $ 3.5 times xn1 puts the trip point at vbuf/2 at tt
xn1 out1 gate1 foot1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 130 uA at the trip point at tt, since less current lowers the out1 pole and the loop margin at slow
xfoot1 foot1 en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ twice xn1, so the switch costs little gain

* hold gate1 at vbuf while disabled
xhold gate1 en vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it only holds a node

* output stage
xp2 out out1 vbuf vbuf sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ 3.4 times xn2, as xp1 to xn1, so both stages trip at one level and the settled duty is 50%
xn2 out out1 foot2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ with its footer, enough for one clock pin
xfoot2 foot2 vbuf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ always on, copies xfoot1 so both trip points track

.ends
