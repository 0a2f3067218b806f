* alcora_core, extracted by Magic
.subckt alcora_core tank_p tank_n src_p src_n vss
Cw0 tank_n tank_p 2e-14
Cw1 tank_p vss one femtofarad
Cw2 tank_n vss
.ends alcora_core
