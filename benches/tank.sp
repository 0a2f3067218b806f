alcora tank capacitance, q and switch stress

* differential drive around the core rail
vcommon common 0 {vdd}
vdrive_p tank_p common dc 0 ac 0.5 sin(0 0.5 2.44g)
vdrive_n tank_n common dc 0 ac 0.5 180 sin(0 -0.5 2.44g)

* supplies and controls
vbuf_source vbuf 0 {vbuf}
vtune_source tune_source 0 0.6
rtune tune_source vtune 10k
vband0_source band0_source 0 0
vband1_source band1_source 0 0
vband2_source band2_source 0 0
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k

xtank tank_p tank_n vtune band0 band1 band2 vbuf 0 alcora_tank

.control
set num_threads=1
option noinit
save vbuf i(vdrive_p) i(vbuf_source) xtank.vvar xtank.vhalf xtank.gate0 xtank.gate2 xtank.unit0_a xtank.unit0_b xtank.unit6_a xtank.unit6_b

set c_side_code0_v1p1_ff = -1
set c_side_code7_v0p1_ff = -1
set c_unit_ff = -1
set c_var_span_ff = -1
set vtune_mid_v = -1
set q_tank_min = 0
set vvar_v = -1
set vhalf_v = -1
set i_vbuf_ua = 1e6
set vgd_switch_max_v = 10
set vgs_switch_max_v = 10
set v_switch_node_min_v = -10

let c_side = vector(24)
let q_side = vector(24)
let c_sweep = vector(21)
let counts = vector(2)*0

* static bias, code 0 at mid tune
op
let vbuf_level = v(vbuf)
let vvar = v(xtank.vvar)
let vhalf = v(xtank.vhalf)
let ivbuf = -i(vbuf_source)*1e6
set vbuf_level = "$&vbuf_level"
set vvar_v = "$&vvar"
set vhalf_v = "$&vhalf"
set i_vbuf_ua = "$&ivbuf"

* every code at vtune 0.1, 0.6 and 1.1 v
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code/2) % 2
  let bit2 = floor($code/4)
  alter vband0_source dc = bit0*$vbuf_level
  alter vband1_source dc = bit1*$vbuf_level
  alter vband2_source dc = bit2*$vbuf_level
  foreach step 0 1 2
    let slot = 3*$code + $step
    set slot = "$&slot"
    alter vtune_source dc = 0.1 + 0.5*$step
    ac lin 1 2.44g 2.44g
    let y = -i(vdrive_p)
    let const.c_side[$slot] = 2e15*imag(y)/(2*pi*2.44e9)
    let const.q_side[$slot] = imag(y)/real(y)
    let const.counts[0] = const.counts[0] + 1
    destroy $curplot
  end
end

* code 3 tuning curve
alter vband0_source dc = $vbuf_level
alter vband1_source dc = $vbuf_level
alter vband2_source dc = 0
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alter vtune_source dc = 0.1 + 0.05*$point
  ac lin 1 2.44g 2.44g
  let y = -i(vdrive_p)
  let const.c_sweep[$point] = 2e15*imag(y)/(2*pi*2.44e9)
  let const.counts[1] = const.counts[1] + 1
  destroy $curplot
end

* off-switch stress under full swing, code 0
alter vband0_source dc = 0
alter vband1_source dc = 0
alter vband2_source dc = 0
alter vtune_source dc = 0.6
tran 2p 4n
let vgd0 = vecmax(abs(v(xtank.gate0) - v(xtank.unit0_a)))
let vgd6 = vecmax(abs(v(xtank.gate2) - v(xtank.unit6_a)))
let vgs0 = vecmax(abs(v(xtank.gate0) - v(xtank.unit0_b)))
let vgs6 = vecmax(abs(v(xtank.gate2) - v(xtank.unit6_b)))
let low0 = vecmin(v(xtank.unit0_a))
let low1 = vecmin(v(xtank.unit0_b))
let low2 = vecmin(v(xtank.unit6_a))
let low3 = vecmin(v(xtank.unit6_b))
let low01 = (low0 + low1 - abs(low0 - low1))/2
let low23 = (low2 + low3 - abs(low2 - low3))/2
let vgd = (vgd0 + vgd6 + abs(vgd0 - vgd6))/2
let vgs = (vgs0 + vgs6 + abs(vgs0 - vgs6))/2
let node_min = (low01 + low23 - abs(low01 - low23))/2
set vgd_switch_max_v = "$&vgd"
set vgs_switch_max_v = "$&vgs"
set v_switch_node_min_v = "$&node_min"

* figures
setplot const
if counts[0] = 24
  let unit = (c_side[22] - c_side[1])/7
  let q_min = vecmin(q_side)
  let c_low = c_side[2]
  let c_high = c_side[21]
  set c_side_code0_v1p1_ff = "$&c_low"
  set c_side_code7_v0p1_ff = "$&c_high"
  set c_unit_ff = "$&unit"
  set q_tank_min = "$&q_min"
end
if counts[1] = 21
  let span = c_sweep[0] - c_sweep[20]
  let half = (c_sweep[0] + c_sweep[20])/2
  let k = 0
  let found = 0
  while k < 20
    if found = 0
      if c_sweep[k+1] <= half
        let mid = 0.1 + 0.05*(k + (c_sweep[k] - half)/(c_sweep[k] - c_sweep[k+1]))
        set vtune_mid_v = "$&mid"
        let found = 1
      end
    end
    let k = k + 1
  end
  set c_var_span_ff = "$&span"
end

echo "c_side_code0_v1p1_ff = $c_side_code0_v1p1_ff"
echo "c_side_code7_v0p1_ff = $c_side_code7_v0p1_ff"
echo "c_unit_ff = $c_unit_ff"
echo "c_var_span_ff = $c_var_span_ff"
echo "vtune_mid_v = $vtune_mid_v"
echo "q_tank_min = $q_tank_min"
echo "vvar_v = $vvar_v"
echo "vhalf_v = $vhalf_v"
echo "i_vbuf_ua = $i_vbuf_ua"
echo "vgd_switch_max_v = $vgd_switch_max_v"
echo "vgs_switch_max_v = $vgs_switch_max_v"
echo "v_switch_node_min_v = $v_switch_node_min_v"
.endc
.end
