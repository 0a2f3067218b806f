alcora prescaler, swept clock through two clock buffers
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_prescaler.spice

* The tank is a sine whose frequency rises from 1.9 to 4.3 GHz over 48 ns, 0.7 V peak a side
* as in the vco, so the prescaler sees the buffers' own edges.
.param fstart=1.9g fstop=4.3g sweep=48n
.param rate={(fstop-fstart)/sweep}

* supplies; the prescaler and the flip-flops have rails of their own
vvbuf vbuf 0 {vbuf}
vvpre vpre 0 {vbuf}
vvff vff 0 {vbuf}

* tank
btank_p tank_p_source 0 v={vdd}+0.7*sin(2*pi*(fstart*time+0.5*rate*time*time))
btank_n tank_n_source 0 v={vdd}-0.7*sin(2*pi*(fstart*time+0.5*rate*time*time))
rtank_p tank_p_source tank_p 300
rtank_n tank_n_source tank_n 300

* clock buffers, enabled from the operating point, each with its flip-flop
xbuffer_p tank_p clk_p vbuf vbuf 0 alcora_buffer
xbuffer_n tank_n clk_n vbuf vbuf 0 alcora_buffer
xff_p clk_p 0 0 0 vff vff q_p sky130_fd_sc_hd__dfxtp_1
xff_n clk_n 0 0 0 vff vff q_n sky130_fd_sc_hd__dfxtp_1

* prescaler enabled at 1 ns, each output into a clock pin
ven en_source 0 pwl(0 0 1n 0 1.1n {vbuf})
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
* KLU: 14% less CPU than Sparse 1.3 at tt, figures within one unit of the last printed digit
option klu
save vpre clk_p div_p div_n fb
tran 4p 49n 0 4p
wrdata prescaler_sweep.dat vpre clk_p div_p div_n fb
.endc
.end
