* a prescaler on each pair of clock pins, each on a rail of its own so that the pair's power is the
* pair alone; each output drives 2 fF as on the single core
vvpre_i vpre_i 0 {vbuf}
xprescaler_i clk_i_p clk_i_n en div_i_p div_i_n fb_i vpre_i 0 alcora_prescaler
cdiv_i_p div_i_p 0 2f
cdiv_i_n div_i_n 0 2f
cfb_i fb_i 0 2f

vvpre_q vpre_q 0 {vbuf}
xprescaler_q clk_q_p clk_q_n en div_q_p div_q_n fb_q vpre_q 0 alcora_prescaler
cdiv_q_p div_q_p 0 2f
cdiv_q_n div_q_n 0 2f
cfb_q fb_q 0 2f
