alcora start-up with the reference rising with en, band code 7, vtune 0.1 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_vco.spice

* 1 mV seed: 44 uA for 20 ps on about 1.75 pF a side at code 7
.param code=7 vt=0.1 enabled=0 seed_ua=44 cold=1
.include $ROOT/benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save en vbuf xvco.tank_p xvco.tank_n
tran 4p 102n 0 4p
let tank_p = v(xvco.tank_p)
let tank_n = v(xvco.tank_n)
wrdata startup.dat en vbuf tank_p tank_n
.endc
.end
