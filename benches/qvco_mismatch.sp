alcora quadrature pair under mismatch, band code 3, vtune 0.6 V, kicked with en held high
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
* KLU: 22% less CPU than Sparse 1.3 over two samples at slow, figures within one unit of the last printed digit
option klu
save clk_i_p clk_i_n clk_q_p clk_q_n xq.i_tank_p xq.i_tank_n xq.q_tank_p xq.q_tank_n

* read from 30 ns; the buffers settle slowest at slow, where the clocks' phase still creeps by
* about 0.03 degree after then. The 8 ps step moved the 20 samples' phase by at most 0.03 degree
* against 4 ps, at half the cost.
tran 8p 40n 0 8p
let i_tank_p = v(xq.i_tank_p)
let i_tank_n = v(xq.i_tank_n)
let q_tank_p = v(xq.q_tank_p)
let q_tank_n = v(xq.q_tank_n)
wrdata qvco.dat clk_i_p clk_i_n clk_q_p clk_q_n i_tank_p i_tank_n q_tank_p q_tank_n
.endc
.end
