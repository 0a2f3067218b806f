alcora settling after en with the reference rising with en, band code 3, vtune 0.6 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_vco.spice

* 1 mV seed: 36 uA for 20 ps on about 1.4 pF a side
.param code=3 vt=0.6 enabled=0 seed_ua=36 cold=1
.include $ROOT/benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save en vbuf clk_p xvco.tank_p xvco.tank_n xvco.xtank_bias.settling vvdd#branch vvbuf#branch

* from en, 520 ns, at an 8 ps step
* The step moves the clock by about 0.1% but its settling by under 2 ns, and this bench
* compares the clock only with itself.
tran 8p 524n 0 8p
let tank_d = v(xvco.tank_p)-v(xvco.tank_n)
let i_vdd = -i(vvdd)
let i_vbuf = -i(vvbuf)
let bypass = v(xvco.xtank_bias.settling)
wrdata settle.dat en vbuf clk_p tank_d i_vdd i_vbuf bypass
.endc
.end
