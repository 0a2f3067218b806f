* estimated wiring of the core's ports outside the drawn cell; the wiring inside it is extracted
* metal at about 0.1 fF/um to substrate and 0.05 fF/um side to side; the
* kit has no device for a wire's own capacitance, so plain capacitors stand in
.subckt alcora_core_wires tank_p tank_n src_p src_n vss

* drains, 100 um each from the cell's edge to the transformer's leads and the buffers, run as a pair
ctank_p tank_p vss 10f
ctank_n tank_n vss 10f
ctank_pn tank_p tank_n 5f

* sources, 60 um each from the cell's edge to the secondary's leads
csrc_p src_p vss 6f
csrc_n src_n vss 6f
.ends
