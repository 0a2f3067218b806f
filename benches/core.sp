alcora drawn core with its transformer, bias, tank bias and buffers, band code 3, vtune 0.6 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_xfmr.spice
.include $ROOT/spice/alcora_bias.spice
.include $ROOT/spice/alcora_tank_bias.spice
.include $ROOT/spice/alcora_vvar_buffer.spice
.include $ROOT/spice/alcora_buffer.spice
.include $ROOT/spice/alcora_vco.spice

* kicked from the operating point with en held high, about 1 V differential
.param code=3 vt=0.6 enabled=1 seed_ua=36000 cold=0
.include $ROOT/benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save xvco.tank_p xvco.tank_n xvco.src_p xvco.src_n
tran 4p 46n 0 4p
let tank_p = v(xvco.tank_p)
let tank_n = v(xvco.tank_n)
let src_p = v(xvco.src_p)
let src_n = v(xvco.src_n)
wrdata core.dat tank_p tank_n src_p src_n
.endc
.end
