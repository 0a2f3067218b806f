alcora bias point with en asserted, band code 7, vtune 0.1 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_vco.spice

.param code=7 vt=0.1 enabled=1 seed_ua=0 cold=0
.include $ROOT/benches/fixture.inc
iprobe 0 iref dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* static point of the pair and its replica
* The drawn core's devices are renumbered by extraction, so the pair current is taken from the
* core rail, which feeds nothing else at dc, and the replica current from the reference rail.
let i_pair_ma = 0
let i_replica_ua = 0
op
let i_pair_ma = -i(vvdd)*1e3
let i_replica_ua = -i(vvref)*1e6
let copy_ratio = i_pair_ma*1e3/(40*i_replica_ua)
let vbias_v = v(iref)
let vgate_v = v(xvco.vgate)
echo "i_pair_ma = $&i_pair_ma"
echo "i_replica_ua = $&i_replica_ua"
echo "copy_ratio = $&copy_ratio"
echo "vbias_v = $&vbias_v"
echo "vgate_v = $&vgate_v"
destroy all

* transconductance of one device, from a small current into the bias node at 1 kHz
alter iprobe ac = 1u
ac lin 1 1k 1k
let gm_ms = real(-i(vvdd)/v(iref))/2*1e3
echo "gm_ms = $&gm_ms"
alter iprobe ac = 0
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
