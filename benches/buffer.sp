alcora clock buffer testbench
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
* The flip-flop has a source of its own, so power_uw is the buffer alone.
vbuf vbuf 0 {vbuf}
vload vload 0 {vbuf}
vloop vloop 0 {vbuf}

* tank node
vtank tank_source 0 dc {vdd} sin({vdd} 0.45 2.44g)
rtank tank_source tank 300

* enable driver
ven en_source 0 pulse(0 {vbuf} 2n 100p 100p 1 2)
ren en_source en 1k

* buffer into a clock pin
xdut tank out en vbuf 0 alcora_buffer
xff out 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1

* loop gain copy on a quiet tank node
vquiet quiet_source 0 dc {vdd} ac 0
rquiet quiet_source quiet 300
xloop quiet loop_out vloop vloop 0 alcora_buffer
xffloop loop_out 0 0 0 vloop vloop loop_q sky130_fd_sc_hd__dfxtp_1

* loop break at the feedback resistor
* The control section opens rhead, the head resistor inside the kit's res_high_po model, and
* rhead_copy takes its place. The inductor then carries the dc bias while the capacitor drives
* the resistor side alone. These names exist in the schematic netlist only.
lbreak xloop.out1 loop_break 1e6
cbreak loop_break inject 1
vinject inject 0 dc 0 ac 1
rhead_copy loop_break xloop.xfeedback.rb 1k

.control
set num_threads=1
save v(vbuf) v(en) v(out) v(xdut.gate1) i(vbuf) i(vload) v(xloop.out1) v(loop_break) v(quiet) i(vquiet)

let settle_ns = 1e4
let duty_pct = 0
let power_uw = 1e6
let load_uw = 1e6
let disabled_na = 1e6
let disabled_out_mv = 1e6
let input_ff = 1e3
let swing_low_pct = 100
let swing_high_pct = 0
let loop_pm_deg = -180
let loop_ugf_mhz = 0
let loop_dc_db = -100

* tank period, and the grid that linearize uses
let period = 1/2.44e9
let points = 128
let step = period/points
let cycles = 60
let count = cycles + 1

* open the loop copy
let rhead = @r.xloop.xfeedback.rhead[resistance]
alter rhead_copy = $&rhead
alter @r.xloop.xfeedback.rhead[resistance] = 1e15

* loop gain
ac dec 50 1k 100g
let loop_gain = -v(xloop.out1)/v(loop_break)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let ugf = 0
let phase_ugf = -360
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=$&ugf
meas ac loop_dc_db find gain_db at=1k
if ugf gt 0
  let loop_ugf_mhz = ugf/1e6
  let loop_pm_deg = 180 + phase_ugf
end

* input capacitance at the tank frequency
alter vinject ac = 0
alter vquiet ac = 1
ac lin 1 2.44g 2.44g
let input_ff = imag(-i(vquiet)/v(quiet))/(2*pi*2.44e9)*1e15

* The 1 F and 1 MH break elements make the trapezoidal rule take sub-picosecond steps, so the
* capacitor is made negligible for the transient.
alter cbreak c = 1e-18

* transient
tran $&step 96n 0 4p
set transient = $curplot

let vsupply = v(vbuf)[0]
let half = vsupply/2

let t_en = -1
meas tran t_en when v(en)=$&half rise=1

* steady-state window of whole cycles
let t_first = -1
let t_last = -1
meas tran t_first when v(out)=$&half rise=1 td=70n
meas tran t_last when v(out)=$&half rise=$&count td=70n

* duty cycle from interpolated crossings
let samples = length(time)
let level = v(out) - half
let y0 = level[0,samples-2]
let y1 = level[1,samples-1]
let ta = time[0,samples-2]
let tb = time[1,samples-1]
let rising = (y0 lt 0) and (y1 ge 0)
let falling = (y0 ge 0) and (y1 lt 0)
let edge = rising or falling
let crossing = ta - y0*(tb - ta)/(y1 - y0 + 1 - edge)
let inside = (crossing ge t_first - 1e-13) and (crossing lt t_last - 1e-13)
let rises = mean(rising*inside)*length(inside)
let falls = mean(falling*inside)*length(inside)
let high = (mean(falling*inside*crossing) - mean(rising*inside*crossing))*length(inside)
if t_first gt 0 and abs(rises - cycles) lt 0.5 and abs(falls - cycles) lt 0.5
  let duty_pct = 100*high/(t_last - t_first)
end

* disabled state
let idle_out = 1
meas tran idle_out max v(out) from=0 to=1.6n
let disabled_na = abs(i(vbuf)[0])*1e9
let disabled_out_mv = idle_out*1e3

* power
let supply_current = 0
let load_current = 0
if t_first gt 0 and t_last gt t_first
  meas tran supply_current avg i(vbuf) from=$&t_first to=$&t_last
  meas tran load_current avg i(vload) from=$&t_first to=$&t_last
  let power_uw = -supply_current*vsupply*1e6
  let load_uw = -load_current*vsupply*1e6
end

* per-cycle swing and input bias
* linearize moves to a new plot, so the transient's values travel as variables.
set time_en = "$&t_en"
set time_first = "$&t_first"
set time_last = "$&t_last"
set rail = "$&vsupply"
linearize v(out) v(xdut.gate1)
let rail = $rail
let first = floor($time_first/step + 0.5)
let last = floor($time_last/step + 0.5)
let start = floor($time_en/step + 0.5)
let lowest = -rail
let highest = 2*rail
let k = 0
while k lt $&cycles
  let i1 = first + k*points
  let i2 = i1 + points - 1
  let lowest = max(lowest, vecmin(v(out)[i1,i2]))
  let highest = min(highest, vecmax(v(out)[i1,i2]))
  let k = k + 1
end
* A bias still moving in the window has no final value yet, and leaves settle_ns failing.
let final = mean(v(xdut.gate1)[first,last-1])
let band = 0.02*rail
let latest = -1
let drifting = 0
let k = 0
while start + (k + 1)*points le last
  let i1 = start + k*points
  let i2 = i1 + points - 1
  let deviation = abs(mean(v(xdut.gate1)[i1,i2]) - final)
  if deviation gt band
    let latest = k
  end
  if i1 ge first and deviation gt band/4
    let drifting = 1
  end
  let k = k + 1
end
set swing_low = "$&lowest"
set swing_high = "$&highest"
set settled_cycles = "$&latest"
set drift = "$&drifting"
setplot $transient
if t_first gt 0 and t_last gt t_first
  let swing_low_pct = 100*$swing_low/vsupply
  let swing_high_pct = 100*$swing_high/vsupply
end
if t_en gt 0 and t_first gt 0 and $drift eq 0
  let settle_ns = ($settled_cycles + 1)*period*1e9
else
  echo "gate1 bias not settled in the window"
end

echo "settle_ns = $&settle_ns"
echo "duty_pct = $&duty_pct"
echo "power_uw = $&power_uw"
echo "load_uw = $&load_uw"
echo "disabled_na = $&disabled_na"
echo "disabled_out_mv = $&disabled_out_mv"
echo "input_ff = $&input_ff"
echo "swing_low_pct = $&swing_low_pct"
echo "swing_high_pct = $&swing_high_pct"
echo "loop_pm_deg = $&loop_pm_deg"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "loop_dc_db = $&loop_dc_db"
.endc
.end
