alcora bias point with en asserted, band code 7, vtune 0.1 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_vco.spice

.param code=7 vt=0.1 enabled=1 seed_ua=0
.include $ROOT/benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* static point of the pair and its replica
let i_pair_ma = 0
let i_replica_ua = 0
let gm_ms = 0
op
let i_pair_ma = (@m.xvco.xcore.xpair_p.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xvco.xcore.xpair_n.msky130_fd_pr__nfet_01v8_lvt[id])*1e3
let i_replica_ua = @m.xvco.xbias.xrep.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let gm_ms = @m.xvco.xcore.xpair_p.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let copy_ratio = i_pair_ma*1e3/(40*i_replica_ua)
let vbias_v = v(iref)
let vgate_v = v(xvco.vgate)
echo "i_pair_ma = $&i_pair_ma"
echo "i_replica_ua = $&i_replica_ua"
echo "gm_ms = $&gm_ms"
echo "copy_ratio = $&copy_ratio"
echo "vbias_v = $&vbias_v"
echo "vgate_v = $&vgate_v"
destroy all

* tank admittance with the pair off and on
save xvco.tank_p xvco.tank_n
alterparam enabled = 0
reset
ac lin 241 1.8g 3.0g
let zr = real(v(xvco.tank_p)-v(xvco.tank_n))
let zi = imag(v(xvco.tank_p)-v(xvco.tank_n))
wrdata admittance_off.dat zr zi
destroy all
alterparam enabled = 1
reset
ac lin 241 1.8g 3.0g
let zr = real(v(xvco.tank_p)-v(xvco.tank_n))
let zi = imag(v(xvco.tank_p)-v(xvco.tank_n))
wrdata admittance_on.dat zr zi
.endc
.end
