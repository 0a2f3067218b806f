alcora quadrature pair start-up from en, band code 3, vtune 0.6 V, 1 mV seeds a quarter period apart
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_qcore.spice
.include $ROOT/spice/alcora_qvco.spice

* 1 mV seeds: 36 uA for 20 ps on each tank; with ahead=1, Q starts a quarter period ahead of I,
* the wrong sense, which the pair must turn round
.param ahead=0
.param code=3 vt=0.6 enabled=0 seed_ua=36 seed_i_at={2e-9+ahead*105e-12} seed_q_at={2.105e-9-ahead*105e-12} cold=0
.include $ROOT/benches/qvco_fixture.inc
.include $ROOT/benches/qvco_load.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* KLU: 14% less CPU than Sparse 1.3 at tt, figures within one unit of the last printed digit
option klu
save en vbuf clk_i_p clk_i_n clk_q_p clk_q_n xq.i_tank_p xq.i_tank_n xq.q_tank_p xq.q_tank_n
* an 8 ps step moved t90 by 0.3 ns and the phase by 0.004 degree against 4 ps at slow
tran 8p 120n 0 8p
let i_tank_p = v(xq.i_tank_p)
let i_tank_n = v(xq.i_tank_n)
let q_tank_p = v(xq.q_tank_p)
let q_tank_n = v(xq.q_tank_n)
wrdata rotation.dat en vbuf clk_i_p clk_i_n clk_q_p clk_q_n i_tank_p i_tank_n q_tank_p q_tank_n
.endc
.end
