* alcora_core, extracted by Magic
.subckt alcora_core tank_p tank_n src_p src_n vss
X0 src_p xcore_gate_p tank_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X1 src_n xcore_gate_n tank_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X2 tank_p var_p sky130_fd_pr__cap_mim_m3_1 l=16.5 w=16.5
X3 tank_n var_n sky130_fd_pr__cap_mim_m3_1 l=16.5 w=16.5
Cw0 tank_n tank_p 2e-14
Cw1 tank_p vss 1e-14
Cw2 tank_n vss 1.4e-14
Cw3 src_p tank_p 4e-15
Cw4 src_n tank_n 4f
Cw5 src_n tank_p 3e-15
Cw6 src_p tank_n 1e-15
Cw7 src_p vss 1e-15
Cw8 src_n vss 1e-15
Cw9 vss xcore_gate_p 5e-15
Cw10 vss xcore_gate_n 5e-15
Cw11 var_p vss 2e-15
Cw12 var_n vss 2e-15
.ends alcora_core
