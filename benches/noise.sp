alcora phase noise estimate with the lines into the tank, band code 3, vtune 0.6 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_vco.spice

* kicked from the operating point with en held high, about 1 V differential
.param code=3 vt=0.6 enabled=1 seed_ua=36000 cold=0
.include $ROOT/benches/fixture.inc

.include $ROOT/benches/lines.inc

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

* each line's noise density at the bias point
save varactor_line gate_line offnode_line
reset
noise v(varactor_line) itest dec 10 100k 10meg
setplot noise1
let varactor = onoise_spectrum
wrdata line_varactor.dat varactor
destroy all
reset
noise v(gate_line) itest dec 10 100k 10meg
setplot noise1
let gate = onoise_spectrum
wrdata line_gate.dat gate
destroy all
reset
noise v(offnode_line) itest dec 10 100k 10meg
setplot noise1
let offnode = onoise_spectrum
wrdata line_offnode.dat offnode
destroy all

* kicked runs, plain and with each line stepped
save xvco.tank_p xvco.tank_n varactor_line gate_line offnode_line
reset
tran 4p 46n 0 4p
let tank_d = v(xvco.tank_p)-v(xvco.tank_n)
wrdata kicked_base.dat tank_d varactor_line gate_line offnode_line
destroy all

reset
alter istep_varactor dc = 5u
tran 4p 46n 0 4p
let tank_d = v(xvco.tank_p)-v(xvco.tank_n)
wrdata kicked_varactor.dat tank_d varactor_line gate_line offnode_line
destroy all

reset
alter istep_gate dc = 5u
tran 4p 46n 0 4p
let tank_d = v(xvco.tank_p)-v(xvco.tank_n)
wrdata kicked_gate.dat tank_d varactor_line gate_line offnode_line
destroy all

reset
alter istep_offnode dc = 3u
tran 4p 46n 0 4p
let tank_d = v(xvco.tank_p)-v(xvco.tank_n)
wrdata kicked_offnode.dat tank_d varactor_line gate_line offnode_line
.endc
.end
