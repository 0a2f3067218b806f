.subckt alcora_tank tank_p tank_n vtune band0 band1 band2 vbuf vss
.ends
