* prescaler on the clock pins, on a rail of its own so that the vco's power is the vco alone
* each output drives 2 fF, an hd clock pin (1.5 fF in the Liberty) and a short wire; flip-flops
* there would cost a whole-circuit run a quarter more time
vvpre vpre 0 {vbuf}
xprescaler clk_p clk_n en div_p div_n fb vpre 0 alcora_prescaler
cdiv_p div_p 0 2f
cdiv_n div_n 0 2f
cfb fb 0 2f
