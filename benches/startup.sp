alcora start-up from a 1 mV tank imbalance, band code 7, vtune 0.1 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_vco.spice

.param seed_ua=44

* supplies, the flip-flops on their own rail so that only the ip is counted
vvdd vdd 0 {vdd}
vvbuf vbuf 0 {vbuf}
vvff vff 0 {vbuf}

* controls from 1.8 V cmos drivers
ven en_drive 0 pulse(0 {vbuf} 2n 100p 100p 1 2)
ren en_drive en 500
vband0 band0_drive 0 {vbuf}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {vbuf}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {vbuf}
rband2 band2_drive band2 1k

* loop filter output
vvtune vtune_drive 0 0.1
rvtune vtune_drive vtune 10k

* reference current from the synthesizer, 1 Mohm output resistance
iiref vbuf iref 50u
riref vbuf iref 1meg
ciref iref 0 200f

xvco vdd vbuf 0 en band0 band1 band2 vtune iref clk_p clk_n alcora_vco

* flip-flop clock pins
xff_p clk_p 0 0 0 vff vff q_p sky130_fd_sc_hd__dfxtp_1
xff_n clk_n 0 0 0 vff vff q_n sky130_fd_sc_hd__dfxtp_1

* 1 mV differential seed at en: 44 uA for 20 ps on about 1.75 pF a side at code 7
iseed xvco.tank_n xvco.tank_p pulse(0 {seed_ua*1u} 2n 5p 5p 15p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save en vbuf xvco.tank_p xvco.tank_n
tran 4p 402n 0 4p
let tank_p = v(xvco.tank_p)
let tank_n = v(xvco.tank_n)
wrdata startup.dat en vbuf tank_p tank_n
.endc
.end
