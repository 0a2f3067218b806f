* The cells of bench qvco_samples
* alcora_core, extracted by Magic
.subckt alcora_core tank_p tank_n
.ends
* alcora_buffer
.subckt alcora_buffer in out en vbuf vss
.ends
