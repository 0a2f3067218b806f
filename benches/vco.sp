alcora whole circuit, band code 3, vtune 0.6 V, kicked with en held high
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_vco.spice

* kicked from the operating point with en held high, about 1 V differential
.param code=3 vt=0.6 enabled=1 seed_ua=36000 cold=0
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/prescaler_load.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* KLU: 12% less CPU than Sparse 1.3 at tt, figures within one unit of the last printed digit
option klu
save en vdd vbuf clk_p clk_n xvco.tank_p xvco.tank_n xvco.src_p xvco.src_n xvco.tune vvdd#branch vvbuf#branch vvref#branch
tran 4p 58n 0 4p
let tank_p = v(xvco.tank_p)
let tank_n = v(xvco.tank_n)
let src_p = v(xvco.src_p)
let src_n = v(xvco.src_n)
let vtune_int = v(xvco.tune)
let i_vdd = -i(vvdd)
let i_vbuf = -i(vvbuf)
let power = v(vdd)*i_vdd + v(vbuf)*i_vbuf - v(vbuf)*i(vvref)
wrdata vco.dat en vbuf clk_p clk_n tank_p tank_n src_p src_n vtune_int i_vdd i_vbuf power
.endc
.end
