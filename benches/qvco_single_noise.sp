alcora single core tank noise beside the pair, band code 3, vtune 0.6 V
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
save xvco.tank_p xvco.tank_n

* loaded tank with the pair off
alterparam enabled = 0
reset
ac lin 241 1.8g 3.0g
let zr = real(v(xvco.tank_p)-v(xvco.tank_n))
let zi = imag(v(xvco.tank_p)-v(xvco.tank_n))
wrdata admittance_off.dat zr zi
destroy all

* noise current across the tank at the bias point, referred to the test source
alterparam enabled = 1
reset
noise v(xvco.tank_p, xvco.tank_n) itest lin 241 1.8g 3.0g
setplot noise1
let in = inoise_spectrum
wrdata noise.dat in
destroy all

reset
tran 4p 46n 0 4p
let tank_d = v(xvco.tank_p)-v(xvco.tank_n)
wrdata kicked_base.dat tank_d
.endc
.end
