alcora quadrature pair tank noise, band code 3, vtune 0.6 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_qcore.spice
.include $ROOT/spice/alcora_qvco.spice

* kicked from the operating point with en held high, about 1 V differential, Q a quarter period after I
.param code=3 vt=0.6 enabled=1 seed_ua=36000 seed_i_at=2n seed_q_at=2.1n cold=0
.include $ROOT/benches/qvco_fixture.inc
.include $ROOT/benches/qvco_load.inc

* the q tank held at its bias by 100 pF a side for the i core's run alone; 1 Tohm leaves it free
.param hold_ohm=1e12
rhold_p xq.q_tank_p hold_p {hold_ohm}
chold_p hold_p 0 100p
rhold_n xq.q_tank_n hold_n {hold_ohm}
chold_n hold_n 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save xq.i_tank_p xq.i_tank_n xq.q_tank_p xq.q_tank_n

* each loaded tank with the pair off, driven by its own test source
alterparam enabled = 0
reset
ac lin 241 1.8g 3.0g
let zr = real(v(xq.i_tank_p)-v(xq.i_tank_n))
let zi = imag(v(xq.i_tank_p)-v(xq.i_tank_n))
wrdata admittance_off_i.dat zr zi
destroy all
* reset restores the test sources, so they are altered after it
reset
alter @itest_i[acmag] = 0
alter @itest_q[acmag] = 1
ac lin 241 1.8g 3.0g
let zr = real(v(xq.q_tank_p)-v(xq.q_tank_n))
let zi = imag(v(xq.q_tank_p)-v(xq.q_tank_n))
wrdata admittance_off_q.dat zr zi
destroy all

* noise current across each tank at the bias point, referred to its test source
alterparam enabled = 1
reset
noise v(xq.i_tank_p, xq.i_tank_n) itest_i lin 241 1.8g 3.0g
setplot noise1
let in = inoise_spectrum
wrdata noise_i.dat in
destroy all
reset
noise v(xq.q_tank_p, xq.q_tank_n) itest_q lin 241 1.8g 3.0g
setplot noise1
let in = inoise_spectrum
wrdata noise_q.dat in
destroy all

* kicked run for the pair's frequency and each tank's amplitude
reset
tran 4p 46n 0 4p
let i_tank_p = v(xq.i_tank_p)
let i_tank_n = v(xq.i_tank_n)
let q_tank_p = v(xq.q_tank_p)
let q_tank_n = v(xq.q_tank_n)
wrdata kicked.dat i_tank_p i_tank_n q_tank_p q_tank_n
destroy all

* the i core alone with all of the pair's loads, for the tanks' own resonance while they swing
alterparam hold_ohm = 1
reset
tran 4p 46n 0 4p
let i_tank_p = v(xq.i_tank_p)
let i_tank_n = v(xq.i_tank_n)
wrdata alone.dat i_tank_p i_tank_n
.endc
.end
