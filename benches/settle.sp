alcora settling after en with the reference flowing, band code 3, vtune 0.6 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_vco.spice

* 1 mV seed: 36 uA for 20 ps on about 1.4 pF a side
.param code=3 vt=0.6 enabled=0 seed_ua=36 cold=0
.include $ROOT/benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save en vbuf clk_p xvco.tank_p xvco.tank_n xvco.xtank_bias.settling vvdd#branch vvbuf#branch

* from en, 520 ns, and the kicked run below, at an 8 ps step
* The step lowers the clock by about 0.1% against a 4 ps step, alike in both runs, and moves
* their difference and the settling by under 0.003% and 1 ns (make settle-step).
tran 8p 524n 0 8p
let tank_d = v(xvco.tank_p)-v(xvco.tank_n)
let i_vdd = -i(vvdd)
let i_vbuf = -i(vvbuf)
let bypass = v(xvco.xtank_bias.settling)
wrdata settle.dat en vbuf clk_p tank_d i_vdd i_vbuf bypass
destroy all

* kicked from the operating point with en high, as the vco bench starts
alterparam enabled = 1
alterparam seed_ua = 36000
reset
tran 8p 58n 0 8p
let tank_d = v(xvco.tank_p)-v(xvco.tank_n)
wrdata kicked.dat en vbuf clk_p tank_d
.endc
.end
