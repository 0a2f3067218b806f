alcora frequency against the synthesizer's lines, band code 0, vtune 0.6 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_vco.spice

* kicked from the operating point with en held high, about 1 V differential
.param code=0 vt=0.6 enabled=1 seed_ua=36000 cold=0
.include $ROOT/benches/fixture.inc

.include $ROOT/benches/lines.inc

* a little more reference current, for its sensitivity
istep_iref vref iref dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* transfer from each of the synthesizer's lines into the lines of the tank, from 1 mHz to 1 MHz
save varactor_line gate_line offnode_line
foreach source vvdd vvbuf istep_iref vvtune
  reset
  alter @itest[acmag] = 0
  alter @{$source}[acmag] = 1
  ac dec 3 1m 1meg
  let varactor_re = real(v(varactor_line))
  let varactor_im = imag(v(varactor_line))
  let gate_re = real(v(gate_line))
  let gate_im = imag(v(gate_line))
  let offnode_re = real(v(offnode_line))
  let offnode_im = imag(v(offnode_line))
  wrdata transfer_{$source}.dat varactor_re varactor_im gate_re gate_im offnode_re offnode_im
  destroy all
end

* plain, then each line stepped from its own operating point
save xvco.tank_p xvco.tank_n vdd vbuf vtune iref vvref#branch
reset
tran 4p 46n 0 4p
let tank_d = v(xvco.tank_p)-v(xvco.tank_n)
let i_ref = -i(vvref)
wrdata supply_base.dat tank_d vdd vbuf vtune i_ref
destroy all

reset
let core = @vvdd[dc]
alter vvdd dc = $&core+0.01
tran 4p 46n 0 4p
let tank_d = v(xvco.tank_p)-v(xvco.tank_n)
let i_ref = -i(vvref)
wrdata supply_vdd.dat tank_d vdd vbuf vtune i_ref
destroy all

reset
let rail = @vvbuf[dc]
alter vvbuf dc = $&rail+0.05
tran 4p 46n 0 4p
let tank_d = v(xvco.tank_p)-v(xvco.tank_n)
let i_ref = -i(vvref)
wrdata supply_vbuf.dat tank_d vdd vbuf vtune i_ref
destroy all

reset
alter istep_iref dc = 2u
tran 4p 46n 0 4p
let tank_d = v(xvco.tank_p)-v(xvco.tank_n)
let i_ref = -i(vvref)
wrdata supply_iref.dat tank_d vdd vbuf vtune i_ref
destroy all

reset
let control = @vvtune[dc]
alter vvtune dc = $&control+0.01
tran 4p 46n 0 4p
let tank_d = v(xvco.tank_p)-v(xvco.tank_n)
let i_ref = -i(vvref)
wrdata supply_vtune.dat tank_d vdd vbuf vtune i_ref
.endc
.end
