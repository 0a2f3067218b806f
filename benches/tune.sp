alcora tuning plane, band codes 0 to 7 at vtune 0.1, 0.6 and 1.1 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_vco.spice

* kicked from the operating point with en held high, about 1 V differential
.param code=0 vt=0.6 enabled=1 seed_ua=36000 cold=0
.include $ROOT/benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save xvco.tank_p xvco.tank_n xvco.src_p xvco.src_n xvco.gate_p xvco.gate_n
save xvco.xcore.var_p xvco.xcore.var_n xvco.tune
save xvco.xcore.unit0_a xvco.xcore.unit0_b xvco.drive0
save xvco.xcore.unit3_a xvco.xcore.unit3_b xvco.drive2
foreach code 0 1 2 3 4 5 6 7
  foreach vt 0.1 0.6 1.1
    alterparam code = $code
    alterparam vt = $vt

    * admittance with the pair off and on, both at the en operating point
    alterparam enabled = 0
    reset
    ac lin 241 1.8g 3.0g
    let zr = real(v(xvco.tank_p)-v(xvco.tank_n))
    let zi = imag(v(xvco.tank_p)-v(xvco.tank_n))
    wrdata admittance_off_{$code}_{$vt}.dat zr zi
    destroy all
    alterparam enabled = 1
    reset
    ac lin 241 1.8g 3.0g
    let zr = real(v(xvco.tank_p)-v(xvco.tank_n))
    let zi = imag(v(xvco.tank_p)-v(xvco.tank_n))
    wrdata admittance_on_{$code}_{$vt}.dat zr zi
    destroy all

    * kicked run, at the settling runs' 8 ps step, which reads the clock about 0.1% below 4 ps
    reset
    tran 8p 46n 0 8p
    let tank_p = v(xvco.tank_p)
    let tank_n = v(xvco.tank_n)
    let src_p = v(xvco.src_p)
    let src_n = v(xvco.src_n)
    let pair_gate_p = v(xvco.gate_p)
    let pair_gate_n = v(xvco.gate_n)
    let varactor_gate_p = v(xvco.xcore.var_p)
    let varactor_gate_n = v(xvco.xcore.var_n)
    let varactor_tune = v(xvco.tune)
    let switch0_a = v(xvco.xcore.unit0_a)
    let switch0_b = v(xvco.xcore.unit0_b)
    let switch0_gate = v(xvco.drive0)
    let switch3_a = v(xvco.xcore.unit3_a)
    let switch3_b = v(xvco.xcore.unit3_b)
    let switch3_gate = v(xvco.drive2)
    wrdata tune_{$code}_{$vt}.dat tank_p tank_n src_p src_n pair_gate_p pair_gate_n varactor_gate_p varactor_gate_n varactor_tune switch0_a switch0_b switch0_gate switch3_a switch3_b switch3_gate
    destroy all
  end
end
.endc
.end
