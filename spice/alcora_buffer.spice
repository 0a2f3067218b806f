.subckt alcora_buffer in out en vbuf vss
.ends
