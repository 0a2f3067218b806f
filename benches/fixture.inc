* shared testbench around alcora_vco: sources, drivers and flip-flop loads
* each deck sets code, vt, enabled, seed_ua and cold before including it

* supplies; the flip-flops and the reference have rails of their own, so the ip rails carry the ip alone
vvdd vdd 0 {vdd}
vvbuf vbuf 0 {vbuf}
vvff vff 0 {vbuf}
vvref vref 0 {vbuf}

* controls from 1.8 V cmos drivers, en rising at 2 ns unless held high
ven en_drive 0 pulse({enabled*vbuf} {vbuf} 2n 100p 100p 1 2)
ren en_drive en 500
* band sources are one-segment pwl, so that a deck can step the code with alter
vband0 band0_drive 0 pwl(0 {vbuf*(code-2*floor(code/2))} 1 {vbuf*(code-2*floor(code/2))})
rband0 band0_drive band0 1k
vband1 band1_drive 0 pwl(0 {vbuf*(floor(code/2)-2*floor(code/4))} 1 {vbuf*(floor(code/2)-2*floor(code/4))})
rband1 band1_drive band1 1k
vband2 band2_drive 0 pwl(0 {vbuf*floor(code/4)} 1 {vbuf*floor(code/4)})
rband2 band2_drive band2 1k

* loop filter output
* The loop filter's and the reference's own noise are the synthesizer's, so their resistors are
* noiseless and the datasheet gives what each line must hold.
vvtune vtune_drive 0 {vt}
rvtune vtune_drive vtune 10k noisy=0

* reference current from the synthesizer, 1 Mohm output resistance
* with cold=1 it rises with en instead of flowing from the start
iiref vref iref pwl(0 {50u*(1-cold)} 2n {50u*(1-cold)} 2.1n 50u)
riref vref iref 1meg noisy=0
ciref iref 0 200f

xvco vdd vbuf 0 en band0 band1 band2 vtune iref clk_p clk_n alcora_vco

* flip-flop clock pins
xff_p clk_p 0 0 0 vff vff q_p sky130_fd_sc_hd__dfxtp_1
xff_n clk_n 0 0 0 vff vff q_n sky130_fd_sc_hd__dfxtp_1

* differential seed into the tank at en, 20 ps long
iseed xvco.tank_n xvco.tank_p pulse(0 {seed_ua*1u} 2n 5p 5p 15p 1)

* differential test current for the tank admittance
itest xvco.tank_n xvco.tank_p dc 0 ac 1
