alcora quadrature pair model bench, kicked with en held high
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_qcore.spice
.include $ROOT/spice/alcora_qvco.spice

* each run sets these with alterparam; hold_ohm 1 holds the q tank, so the i core runs alone
.param code=3 vt=0.6 kick_q=1 hold_ohm=1e12

* supplies; the flip-flops and the reference have rails of their own
vvdd vdd 0 {vdd}
vvbuf vbuf 0 {vbuf}
vvff vff 0 {vbuf}
vvref vref 0 {vbuf}

* controls from 1.8 V cmos drivers, en held high
ven en_drive 0 {vbuf}
ren en_drive en 500
vband0 band0_drive 0 {vbuf*(code-2*floor(code/2))}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {vbuf*(floor(code/2)-2*floor(code/4))}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {vbuf*floor(code/4)}
rband2 band2_drive band2 1k

* loop filter output and reference current, both noiseless as in the single's testbench
vvtune vtune_drive 0 {vt}
rvtune vtune_drive vtune 10k noisy=0
iiref vref iref 50u
riref vref iref 1meg noisy=0
ciref iref 0 200f

xq vdd vbuf 0 en band0 band1 band2 vtune iref clk_i_p clk_i_n clk_q_p clk_q_n alcora_qvco

* one flip-flop clock pin on each clock
xff_ip clk_i_p 0 0 0 vff vff q_ip sky130_fd_sc_hd__dfxtp_1
xff_in clk_i_n 0 0 0 vff vff q_in sky130_fd_sc_hd__dfxtp_1
xff_qp clk_q_p 0 0 0 vff vff q_qp sky130_fd_sc_hd__dfxtp_1
xff_qn clk_q_n 0 0 0 vff vff q_qn sky130_fd_sc_hd__dfxtp_1

* kicks near full amplitude, q a quarter period after i so that the pair starts in its own sense
iseed_i xq.i_tank_n xq.i_tank_p pulse(0 36m 2n 5p 5p 15p 1)
iseed_q xq.q_tank_n xq.q_tank_p pulse(0 {kick_q*36m} 2.1n 5p 5p 15p 1)

* the q tank held at its bias by 100 pF a side; 1 Tohm leaves it free
rhold_p xq.q_tank_p hold_p {hold_ohm}
chold_p hold_p 0 100p
rhold_n xq.q_tank_n hold_n {hold_ohm}
chold_n hold_n 0 100p
