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

* from en, 520 ns
tran 4p 524n 0 4p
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
tran 4p 58n 0 4p
let tank_d = v(xvco.tank_p)-v(xvco.tank_n)
wrdata kicked.dat en vbuf clk_p tank_d
.endc
.end
