* alcora_xfmr
.subckt alcora_xfmr tank_p tank_n vdd src_p src_n vss
l1 tank_p vdd 3n
l2 vdd tank_n 3n
r1 src_p vss 1
r2 src_n vss 1
.ends alcora_xfmr
