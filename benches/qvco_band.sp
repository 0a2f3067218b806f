alcora quadrature pair band, codes 0 to 7 at vtune 0.1 and 1.1 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_qcore.spice
.include $ROOT/spice/alcora_qvco.spice

* kicked from the operating point with en held high, about 1 V differential, Q a quarter period after I
.param code=0 vt=0.6 enabled=1 seed_ua=36000 seed_i_at=2n seed_q_at=2.1n cold=0
.include $ROOT/benches/qvco_fixture.inc
.include $ROOT/benches/qvco_input_load.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* the cores' inner nets as the drawn pair's flat extraction names them; benches/qvco_band.py
* renames them for the schematic and for a switch whose labels the extraction lost
save xq.i_tank_p xq.i_tank_n xq.i_src_p xq.i_src_n xq.xqcore.i_gate_p xq.xqcore.i_gate_n
save xq.xqcore.xcore_i_var_p xq.xqcore.xcore_i_var_n xq.tune
save xq.xqcore.xcore_i_unit0_a xq.xqcore.xcore_i_unit0_b xq.drive0
save xq.xqcore.xcore_i_unit3_a xq.xqcore.xcore_i_unit3_b xq.drive2
save xq.q_tank_p xq.q_tank_n xq.q_src_p xq.q_src_n xq.xqcore.q_gate_p xq.xqcore.q_gate_n
save xq.xqcore.xcore_q_var_p xq.xqcore.xcore_q_var_n xq.tune
save xq.xqcore.xcore_q_unit0_a xq.xqcore.xcore_q_unit0_b xq.drive0
save xq.xqcore.xcore_q_unit3_a xq.xqcore.xcore_q_unit3_b xq.drive2
save xq.xqcore.couple_ip xq.xqcore.couple_in xq.xqcore.couple_qp xq.xqcore.couple_qn
foreach code 0 1 2 3 4 5 6 7
  foreach vt 0.1 1.1
    alterparam code = $code
    alterparam vt = $vt

    * kicked run read from 16 ns, when the frequency has settled to within 40 ppm; the 16 ps step
    * and the prescalers' input load moved every figure by under 0.01% against 8 ps with whole
    * prescalers, at tt and slow
    reset
    tran 16p 30n 0 16p
    let i_tank_p = v(xq.i_tank_p)
    let i_tank_n = v(xq.i_tank_n)
    let i_src_p = v(xq.i_src_p)
    let i_src_n = v(xq.i_src_n)
    let i_pair_gate_p = v(xq.xqcore.i_gate_p)
    let i_pair_gate_n = v(xq.xqcore.i_gate_n)
    let i_varactor_gate_p = v(xq.xqcore.xcore_i_var_p)
    let i_varactor_gate_n = v(xq.xqcore.xcore_i_var_n)
    let i_varactor_tune = v(xq.tune)
    let i_switch0_a = v(xq.xqcore.xcore_i_unit0_a)
    let i_switch0_b = v(xq.xqcore.xcore_i_unit0_b)
    let i_switch0_gate = v(xq.drive0)
    let i_switch3_a = v(xq.xqcore.xcore_i_unit3_a)
    let i_switch3_b = v(xq.xqcore.xcore_i_unit3_b)
    let i_switch3_gate = v(xq.drive2)
    let q_tank_p = v(xq.q_tank_p)
    let q_tank_n = v(xq.q_tank_n)
    let q_src_p = v(xq.q_src_p)
    let q_src_n = v(xq.q_src_n)
    let q_pair_gate_p = v(xq.xqcore.q_gate_p)
    let q_pair_gate_n = v(xq.xqcore.q_gate_n)
    let q_varactor_gate_p = v(xq.xqcore.xcore_q_var_p)
    let q_varactor_gate_n = v(xq.xqcore.xcore_q_var_n)
    let q_varactor_tune = v(xq.tune)
    let q_switch0_a = v(xq.xqcore.xcore_q_unit0_a)
    let q_switch0_b = v(xq.xqcore.xcore_q_unit0_b)
    let q_switch0_gate = v(xq.drive0)
    let q_switch3_a = v(xq.xqcore.xcore_q_unit3_a)
    let q_switch3_b = v(xq.xqcore.xcore_q_unit3_b)
    let q_switch3_gate = v(xq.drive2)
    let couple_ip = v(xq.xqcore.couple_ip)
    let couple_in = v(xq.xqcore.couple_in)
    let couple_qp = v(xq.xqcore.couple_qp)
    let couple_qn = v(xq.xqcore.couple_qn)
    wrdata band_{$code}_{$vt}.dat i_tank_p i_tank_n i_src_p i_src_n i_pair_gate_p i_pair_gate_n i_varactor_gate_p i_varactor_gate_n i_varactor_tune i_switch0_a i_switch0_b i_switch0_gate i_switch3_a i_switch3_b i_switch3_gate q_tank_p q_tank_n q_src_p q_src_n q_pair_gate_p q_pair_gate_n q_varactor_gate_p q_varactor_gate_n q_varactor_tune q_switch0_a q_switch0_b q_switch0_gate q_switch3_a q_switch3_b q_switch3_gate couple_ip couple_in couple_qp couple_qn
    destroy all
  end
end
.endc
.end
