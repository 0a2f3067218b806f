.subckt alcora_core_wires tank_p tank_n src_p src_n vss
.ends
