* shared testbench around alcora_qvco: sources, drivers and flip-flop loads
* each deck sets code, vt, enabled, seed_ua, seed_i_at, seed_q_at and cold before including it

* supplies; the flip-flops and the reference have rails of their own, so the ip rails carry the ip alone
vvdd vdd 0 {vdd}
vvbuf vbuf 0 {vbuf}
vvff vff 0 {vbuf}
vvref vref 0 {vbuf}

* controls from 1.8 V cmos drivers, en rising at 2 ns unless held high
ven en_drive 0 pulse({enabled*vbuf} {vbuf} 2n 100p 100p 1 2)
ren en_drive en 500
vband0 band0_drive 0 pwl(0 {vbuf*(code-2*floor(code/2))} 1 {vbuf*(code-2*floor(code/2))})
rband0 band0_drive band0 1k
vband1 band1_drive 0 pwl(0 {vbuf*(floor(code/2)-2*floor(code/4))} 1 {vbuf*(floor(code/2)-2*floor(code/4))})
rband1 band1_drive band1 1k
vband2 band2_drive 0 pwl(0 {vbuf*floor(code/4)} 1 {vbuf*floor(code/4)})
rband2 band2_drive band2 1k

* loop filter output and reference current, noiseless as for the single core
vvtune vtune_drive 0 {vt}
rvtune vtune_drive vtune 10k noisy=0
iiref vref iref pwl(0 {50u*(1-cold)} 2n {50u*(1-cold)} 2.1n 50u)
riref vref iref 1meg noisy=0
ciref iref 0 200f

xq vdd vbuf 0 en band0 band1 band2 vtune iref clk_i_p clk_i_n clk_q_p clk_q_n alcora_qvco

* flip-flop clock pins
xff_ip clk_i_p 0 0 0 vff vff q_ip sky130_fd_sc_hd__dfxtp_1
xff_in clk_i_n 0 0 0 vff vff q_in sky130_fd_sc_hd__dfxtp_1
xff_qp clk_q_p 0 0 0 vff vff q_qp sky130_fd_sc_hd__dfxtp_1
xff_qn clk_q_n 0 0 0 vff vff q_qn sky130_fd_sc_hd__dfxtp_1

* differential seeds into both tanks, 20 ps long; Q a quarter period after I starts I ahead
iseed_i xq.i_tank_n xq.i_tank_p pulse(0 {seed_ua*1u} {seed_i_at} 5p 5p 15p 1)
iseed_q xq.q_tank_n xq.q_tank_p pulse(0 {seed_ua*1u} {seed_q_at} 5p 5p 15p 1)

* differential test currents for the tank admittances and noise
itest_i xq.i_tank_n xq.i_tank_p dc 0 ac 1
itest_q xq.q_tank_n xq.q_tank_p dc 0 ac 0
