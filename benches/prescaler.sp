alcora prescaler at 2.44 GHz, disabled and then enabled
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_prescaler.spice

* supplies; the prescaler and the flip-flops have rails of their own, so power is the prescaler's
vvbuf vbuf 0 {vbuf}
vvpre vpre 0 {vbuf}
vvff vff 0 {vbuf}

* tank, 0.7 V peak a side as in the vco
vtank_p tank_p_source 0 dc {vdd} sin({vdd} 0.7 2.44g)
vtank_n tank_n_source 0 dc {vdd} sin({vdd} -0.7 2.44g)
rtank_p tank_p_source tank_p 300
rtank_n tank_n_source tank_n 300

* clock buffers, enabled from the operating point, each with its flip-flop
xbuffer_p tank_p clk_p vbuf vbuf 0 alcora_buffer
xbuffer_n tank_n clk_n vbuf vbuf 0 alcora_buffer
xff_p clk_p 0 0 0 vff vff q_p sky130_fd_sc_hd__dfxtp_1
xff_n clk_n 0 0 0 vff vff q_n sky130_fd_sc_hd__dfxtp_1

* The prescaler stays disabled for 6 ns while the clocks run, then en rises.
ven en_source 0 pwl(0 0 6n 0 6.1n {vbuf})
ren en_source en 1k
xdut clk_p clk_n en div_p div_n fb vpre 0 alcora_prescaler
xff_div_p div_p 0 0 0 vff vff q_div_p sky130_fd_sc_hd__dfxtp_1
xff_div_n div_n 0 0 0 vff vff q_div_n sky130_fd_sc_hd__dfxtp_1
xff_fb fb 0 0 0 vff vff q_fb sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save en vpre clk_p div_p div_n fb vvpre#branch
tran 2p 36n 0 2p
let i_pre = -i(vvpre)
let power = v(vpre)*i_pre
wrdata prescaler.dat en vpre clk_p div_p div_n fb i_pre power
.endc
.end
