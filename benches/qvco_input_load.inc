* a copy of a prescaler's input load on each pair of clock pins, where a row reads frequency
* only: each clock drives one clocked tail and one clocked head of the prescaler's first stage,
* whose channels sit on the rail they pull to while clocked
vvpre vpre 0 {vbuf}
xtail_i_p 0 clk_i_p 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xhead_i_p vpre clk_i_p vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtail_i_n 0 clk_i_n 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xhead_i_n vpre clk_i_n vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtail_q_p 0 clk_q_p 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xhead_q_p vpre clk_q_p vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtail_q_n 0 clk_q_n 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xhead_q_n vpre clk_q_n vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
