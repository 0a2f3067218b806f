* top level; the core's wire loads come from the file that the configuration includes
.subckt alcora_vco vdd vbuf vss en band0 band1 band2 vtune iref clk_p clk_n
xbias iref en vgate vbuf vss alcora_bias
xtank_bias vtune tune vvar band0 band1 band2 drive0 drive1 drive2 bias0 bias1 bias2 iref en vbuf vss alcora_tank_bias
xcore tank_p tank_n src_p src_n gate_p gate_n vgate tune vvar drive0 drive1 drive2 bias0 bias1 bias2 vss alcora_core
xwires tank_p tank_n src_p src_n vss alcora_core_wires
xxfmr tank_p tank_n vdd src_p src_n vss alcora_xfmr
xbuffer_p tank_p clk_p en vbuf vss alcora_buffer
xbuffer_n tank_n clk_n en vbuf vss alcora_buffer
.ends
