.subckt alcora_buffer in out en vbuf vss
xcouple gate1 in sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0
xfeedback out1 gate1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xp1 out1 gate1 vbuf vbuf sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn1 out1 gate1 foot1 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfoot1 foot1 en vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold gate1 en vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out out1 vbuf vbuf sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out out1 foot2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfoot2 foot2 vbuf vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
