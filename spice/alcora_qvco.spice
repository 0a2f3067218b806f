* quadrature pair: two cores with their transformers, one tank bias and one gate bias for both, four buffers
.subckt alcora_qvco vdd vbuf vss en band0 band1 band2 vtune iref clk_i_p clk_i_n clk_q_p clk_q_n params: k=0.002
xbias iref en vgate vbuf vss alcora_bias

* one tank bias for both cores: the tanks see the same tuning node, varactor bias and bank lines,
* and a second varactor bias buffer would cost 0.6 mW at tt
xtank_bias vtune tune vvar band0 band1 band2 drive0 drive1 drive2 bias0 bias1 bias2 iref en vbuf vss alcora_tank_bias
xqcore i_tank_p i_tank_n i_src_p i_src_n q_tank_p q_tank_n q_src_p q_src_n vgate tune vvar drive0 drive1 drive2 bias0 bias1 bias2 tune vvar drive0 drive1 drive2 bias0 bias1 bias2 vss alcora_qcore
xwires_i i_tank_p i_tank_n i_src_p i_src_n vss alcora_core_wires
xwires_q q_tank_p q_tank_n q_src_p q_src_n vss alcora_core_wires
xxfmr i_tank_p i_tank_n i_src_p i_src_n q_tank_p q_tank_n q_src_p q_src_n vdd vss alcora_xfmr_pair k={k}
xbuffer_ip i_tank_p clk_i_p en vbuf vss alcora_buffer
xbuffer_in i_tank_n clk_i_n en vbuf vss alcora_buffer
xbuffer_qp q_tank_p clk_q_p en vbuf vss alcora_buffer
xbuffer_qn q_tank_n clk_q_n en vbuf vss alcora_buffer
.ends
