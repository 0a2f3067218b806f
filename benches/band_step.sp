alcora band changes with en held, codes 3 to 4, 4 to 0, 0 to 7 and 7 to 0 at vtune 0.6 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_vco.spice

* kicked from the operating point with en high, about 1 V differential
.param code=3 vt=0.6 enabled=1 seed_ua=36000 cold=0
.include $ROOT/benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save en vbuf clk_p band0 band1 band2

* codes 3, 4, 0, 7 and 0, changed at 60, 260, 460 and 660 ns with 100 ps edges
let rail = @vvbuf[dc]
alter @vband0[pwl] = [ 0 $&rail 60n $&rail 60.1n 0 460n 0 460.1n $&rail 660n $&rail 660.1n 0 ]
alter @vband1[pwl] = [ 0 $&rail 60n $&rail 60.1n 0 460n 0 460.1n $&rail 660n $&rail 660.1n 0 ]
alter @vband2[pwl] = [ 0 0 60n 0 60.1n $&rail 260n $&rail 260.1n 0 460n 0 460.1n $&rail 660n $&rail 660.1n 0 ]
tran 8p 860n 0 8p
wrdata band_step.dat en vbuf clk_p band0 band1 band2
.endc
.end
