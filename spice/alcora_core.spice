.subckt alcora_core tank_p tank_n src_p src_n vgate vtune band0 band1 band2 vbuf vss
xtank tank_p tank_n vtune band0 band1 band2 vbuf vss alcora_tank
.ends
