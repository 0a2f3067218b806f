alcora vtune sweep of band code 3, 0.1 to 1.1 V in 0.1 V steps
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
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
foreach vt 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  alterparam vt = $vt
  reset
  tran 4p 46n 0 4p
  let tank_p = v(xvco.tank_p)
  let tank_n = v(xvco.tank_n)
  let src_p = v(xvco.src_p)
  let src_n = v(xvco.src_n)
  wrdata sweep_{$vt}.dat tank_p tank_n src_p src_n
  destroy all
end
.endc
.end
