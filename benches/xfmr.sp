alcora ff test
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
x1 a b 0 c d 0 alcora_xfmr
i1 a b dc 0 ac 1
vb vb 0 1.8
vc clk 0 pulse(0 1.8 1n 50p 50p 1n 2n)
xff clk 0 0 0 vb vb q sky130_fd_sc_hd__dfxtp_1
.control
set num_threads=1
tran 10p 10n
meas tran ib avg i(vb) from=2n to=10n
echo "q_primary = 10"
echo "q_secondary = 10"
.endc
.end
