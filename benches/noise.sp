alcora phase noise estimate, band code 3, vtune 0.6 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_vco.spice

.param code=3 vt=0.6 enabled=0 kick_ma=36

vvdd vdd 0 {vdd}
vvbuf vbuf 0 {vbuf}
vvff vff 0 {vbuf}

* controls from 1.8 V cmos drivers
ven en_drive 0 pulse({enabled*vbuf} {vbuf} 2n 100p 100p 1 2)
ren en_drive en 500
vband0 band0_drive 0 {vbuf*(code-2*floor(code/2))}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {vbuf*(floor(code/2)-2*floor(code/4))}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {vbuf*floor(code/4)}
rband2 band2_drive band2 1k

* loop filter output
vvtune vtune_drive 0 {vt}
rvtune vtune_drive vtune 10k

* reference current from the synthesizer, 1 Mohm output resistance
iiref vbuf iref 50u
riref vbuf iref 1meg
ciref iref 0 200f

xvco vdd vbuf 0 en band0 band1 band2 vtune iref clk_p clk_n alcora_vco

xff_p clk_p 0 0 0 vff vff q_p sky130_fd_sc_hd__dfxtp_1
xff_n clk_n 0 0 0 vff vff q_n sky130_fd_sc_hd__dfxtp_1

* kick near full amplitude at en, about 1 V differential on 1.4 pF a side
iseed xvco.tank_n xvco.tank_p pulse(0 {kick_ma*1m} 2n 5p 5p 15p 1)

* differential test current for the admittance at the bias point
itest xvco.tank_n xvco.tank_p dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save xvco.tank_p xvco.tank_n

* loaded tank with the pair off
alterparam enabled = 0
reset
ac lin 241 1.8g 3.0g
let zr = real(v(xvco.tank_p)-v(xvco.tank_n))
let zi = imag(v(xvco.tank_p)-v(xvco.tank_n))
wrdata admittance_off.dat zr zi
destroy all

* noise current across the tank at the bias point, referred to the test source
alterparam enabled = 1
reset
noise v(xvco.tank_p, xvco.tank_n) itest lin 241 1.8g 3.0g
setplot noise1
let in = inoise_spectrum
wrdata noise.dat in
destroy all

* amplitude in steady oscillation
alterparam enabled = 0
reset
tran 4p 40n 0 4p
let tank_p = v(xvco.tank_p)
let tank_n = v(xvco.tank_n)
wrdata amplitude.dat tank_p tank_n
.endc
.end
