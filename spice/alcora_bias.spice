.subckt alcora_bias iref en vgate vbuf vss
.ends
