* quadrature pair of cores, drawn as one cell: each core's gates also take the other core's drains
.subckt alcora_qcore i_tank_p i_tank_n i_src_p i_src_n q_tank_p q_tank_n q_src_p q_src_n vgate i_tune i_vvar i_drive0 i_drive1 i_drive2 i_bias0 i_bias1 i_bias2 q_tune q_vvar q_drive0 q_drive1 q_drive2 q_bias0 q_bias1 q_bias2 vss
xcore_i i_tank_p i_tank_n i_src_p i_src_n i_gate_p i_gate_n vgate i_tune i_vvar i_drive0 i_drive1 i_drive2 i_bias0 i_bias1 i_bias2 vss alcora_core
xcore_q q_tank_p q_tank_n q_src_p q_src_n q_gate_p q_gate_n vgate q_tune q_vvar q_drive0 q_drive1 q_drive2 q_bias0 q_bias1 q_bias2 vss alcora_core

* coupling, I from Q as it is and Q from I crossed, so that I leads Q
* 9.2 x 9.2 um (about 175 fF) against the 400 fF of each core's own gate coupling: m near 0.4,
* with the lag below the most that keeps the pair under 8 mW at tt (7.7 mW, and 9.3 mW at fast)
xcouple_ip q_tank_p couple_ip sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcouple_in q_tank_n couple_in sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcouple_qp i_tank_n couple_qp sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcouple_qn i_tank_p couple_qn sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2

* about 415 ohm, a lag near 48 degrees at tt with the coupling capacitor: the pair then runs above its
* tanks' resonance whichever way it starts, where a plain capacitor lets it lock either way, and
* the lag lifts the pair's plane by about 0.5% over 250 ohm, which the top of the band needs at slow
xlag_ip couple_ip i_gate_p vss sky130_fd_pr__res_high_po w=2.85 l=2.4
xlag_in couple_in i_gate_n vss sky130_fd_pr__res_high_po w=2.85 l=2.4
xlag_qp couple_qp q_gate_p vss sky130_fd_pr__res_high_po w=2.85 l=2.4
xlag_qn couple_qn q_gate_n vss sky130_fd_pr__res_high_po w=2.85 l=2.4

.ends
