alcora varactor bias buffer, loop gain with the varactor gates as its load

* supplies, enable and the replica's bias as in the vco
vbuf vbuf 0 {vbuf}
ven en 0 {vbuf}
venb enb 0 0
iiref vbuf vbias 50u
xrep vbias vbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
cbypass vbias 0 22p

* quiet input at about the diodes' voltage of the corner
vquiet quiet_source 0 {1.05+0.8*(0.55-vdd)}
rquiet quiet_source in 10meg noisy=0
xfilter_cap in 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* load: two varactor gates through their resistors, coupled to the tank at vdd
vtank tank 0 {vdd}
vtune tune 0 0.6
xres_p out gate_p 0 sky130_fd_pr__res_high_po w=0.35 l=5
xcouple_p tank gate_p sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xvar_p tune gate_p tune 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.4 ps=74.0
xres_n out gate_n 0 sky130_fd_pr__res_high_po w=0.35 l=5
xcouple_n tank gate_n sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xvar_n tune gate_n tune 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.4 ps=74.0

* loop broken at the feedback input: the inductor carries the bias, the capacitor the signal
xdut in fb out vbias en enb vbuf 0 alcora_vvar_buffer
lbreak out fb 1e6
cbreak fb inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save out fb in

* offset of the closed loop at dc
let offset_mv = 1e3
reset
op
let offset_mv = (v(out)-v(in))*1e3
echo "offset_mv = $&offset_mv"
destroy all

* loop gain
reset
ac dec 50 1k 10g
let gain = -v(out)/v(fb)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata loop.dat gain_re gain_im
.endc
.end
