alcora quadrature pair, band code 3, vtune 0.6 V, kicked with en held high
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_qcore.spice
.include $ROOT/spice/alcora_qvco.spice

* kicked from the operating point with en held high, about 1 V differential, Q a quarter period after I
.param code=3 vt=0.6 enabled=1 seed_ua=36000 seed_i_at=2n seed_q_at=2.1n cold=0
.include $ROOT/benches/qvco_fixture.inc
.include $ROOT/benches/qvco_load.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* KLU: 15% less CPU than Sparse 1.3 at tt, figures within one unit of the last printed digit
option klu
save vdd vbuf clk_i_p clk_i_n clk_q_p clk_q_n xq.i_tank_p xq.i_tank_n xq.q_tank_p xq.q_tank_n
save vvdd#branch vvbuf#branch vvref#branch
tran 4p 58n 0 4p
let i_tank_p = v(xq.i_tank_p)
let i_tank_n = v(xq.i_tank_n)
let q_tank_p = v(xq.q_tank_p)
let q_tank_n = v(xq.q_tank_n)
let i_vdd = -i(vvdd)
let i_vbuf = -i(vvbuf)
let power = v(vdd)*i_vdd + v(vbuf)*i_vbuf - v(vbuf)*i(vvref)
wrdata qvco.dat vbuf clk_i_p clk_i_n clk_q_p clk_q_n i_tank_p i_tank_n q_tank_p q_tank_n i_vdd i_vbuf power
.endc
.end
