alcora clock buffer testbench
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
* The flip-flop has a source of its own, so power_uw is the buffer alone.
vbuf vbuf 0 {vbuf}
vload vload 0 {vbuf}
vloop vloop 0 {vbuf}

* tank node, 0.7 V peak a side as in the vco
vtank tank_source 0 dc {vdd} sin({vdd} 0.7 2.44g)
rtank tank_source tank 300

* enable driver
ven en_source 0 pulse(0 {vbuf} 2n 100p 100p 1 2)
ren en_source en 1k

* buffer into a clock pin
xdut tank out en vbuf 0 alcora_buffer
xff out 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1

* prescaler on out and on a second buffer's output from the opposite tank phase, each on a rail
* of its own
vtank_n tank_n_source 0 dc {vdd} sin({vdd} -0.7 2.44g)
rtank_n tank_n_source tank_n 300
vother vother 0 {vbuf}
xdut_n tank_n out_n en vother 0 alcora_buffer
xff_n out_n 0 0 0 vload vload q_n sky130_fd_sc_hd__dfxtp_1
vpre vpre 0 {vbuf}
xprescaler out out_n en div_p div_n fb vpre 0 alcora_prescaler
xff_div_p div_p 0 0 0 vload vload q_div_p sky130_fd_sc_hd__dfxtp_1
xff_div_n div_n 0 0 0 vload vload q_div_n sky130_fd_sc_hd__dfxtp_1
xff_fb fb 0 0 0 vload vload q_fb sky130_fd_sc_hd__dfxtp_1

* loop gain copy on a quiet tank node
vquiet quiet_source 0 dc {vdd} ac 0
rquiet quiet_source quiet 300
xloop quiet loop_out vloop vloop 0 alcora_buffer
xffloop loop_out 0 0 0 vloop vloop loop_q sky130_fd_sc_hd__dfxtp_1

* loop break at the feedback resistor
* The control section opens rhead, the head resistor inside the kit's res_high_po model, and
* rhead_copy takes its place. The inductor then carries the dc bias while the capacitor drives
* the resistor side alone. These names exist in the schematic netlist only.
lbreak xloop.out1 loop_break 1e6
cbreak loop_break inject 1
vinject inject 0 dc 0 ac 1
rhead_copy loop_break xloop.xfeedback.rb 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* KLU: 9% less CPU than Sparse 1.3 at tt, figures within one unit of the last printed digit
option klu
save v(vbuf) v(en) v(out) v(xdut.gate1) i(vbuf) v(xloop.out1) v(loop_break) v(quiet) i(vquiet)

* open the loop copy
let rhead = @r.xloop.xfeedback.rhead[resistance]
alter rhead_copy = $&rhead
alter @r.xloop.xfeedback.rhead[resistance] = 1e15

* loop gain of the self-bias loop
ac dec 50 1k 100g
let gain = -v(xloop.out1)/v(loop_break)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata loop.dat gain_re gain_im
destroy all

* input capacitance at the tank frequency
let input_ff = 1e3
alter vinject ac = 0
alter vquiet ac = 1
ac lin 1 2.44g 2.44g
let input_ff = imag(-i(vquiet)/v(quiet))/(2*pi*2.44e9)*1e15
echo "input_ff = $&input_ff"
destroy all

* The 1 F and 1 MH break elements make the trapezoidal rule take sub-picosecond steps, so the
* capacitor is made negligible for the transient.
alter cbreak c = 1e-18
tran 4p 96n 0 4p
let gate1 = v(xdut.gate1)
let power = -v(vbuf)*i(vbuf)
wrdata buffer.dat en vbuf out gate1 power
.endc
.end
