alcora drawn quadrature pair with its transformers, band code 3, vtune 0.6 V
.include $ROOT/spice/alcora_xfmr_pair.spice
.include $ROOT/spice/alcora_core_wires.spice

* bias lines held at the values that alcora_bias and alcora_tank_bias give at tt, code 3
vvdd vdd 0 {vdd}
vvgate vgate 0 0.685
vtune tune 0 0.6
vvvar vvar 0 1.052
von on 0 {vbuf}
voff off 0 0.747

xqcore i_tank_p i_tank_n i_src_p i_src_n q_tank_p q_tank_n q_src_p q_src_n vgate
+ tune vvar on on 0 0 0 off
+ tune vvar on on 0 0 0 off 0 alcora_qcore
xwires_i i_tank_p i_tank_n i_src_p i_src_n 0 alcora_core_wires
xwires_q q_tank_p q_tank_n q_src_p q_src_n 0 alcora_core_wires
xxfmr i_tank_p i_tank_n i_src_p i_src_n q_tank_p q_tank_n q_src_p q_src_n vdd 0 alcora_xfmr_pair k=0

* I alone kicked from the operating point, about 1 V differential; Q starts from the coupling
iseed i_tank_n i_tank_p pulse(0 36m 2n 5p 5p 15p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save i_tank_p i_tank_n q_tank_p q_tank_n
tran 4p 40n 0 4p
let i_p = v(i_tank_p)
let i_n = v(i_tank_n)
let q_p = v(q_tank_p)
let q_n = v(q_tank_n)
wrdata qcore.dat i_p i_n q_p q_n
.endc
.end
