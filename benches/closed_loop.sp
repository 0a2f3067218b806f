alcora band search closed around the whole circuit through d_cosim
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_vco.spice

* en held high from the operating point and kicked at 2 ns, band code 3 until the search moves it
.param code=3 vt=0.6 enabled=1 seed_ua=36000 cold=0
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/prescaler_load.inc

* reference and controls
* the reference runs at 128 MHz against the product's 32 MHz, with the windows and the band
* wait shortened in the search's parameters, so that a search fits about 2.35 us
.param f_ref=128e6 t_start=40n
vclk_ref clk_ref_a 0 pulse(0 {vbuf} 10n 50p 50p {0.5/f_ref-50p} {1/f_ref})
vrst_n rst_n_a 0 pwl(0 0 5n 0 5.1n {vbuf})
vstart start_a 0 pwl(0 0 {t_start} 0 {t_start+0.1n} {vbuf})

* search
ato_logic [clk_ref_a rst_n_a start_a fb] [clk_ref_d rst_n_d start_d fb_d] to_logic
.model to_logic adc_bridge in_low={vbuf/2} in_high={vbuf/2} rise_delay=1p fall_delay=1p
asearch [clk_ref_d rst_n_d start_d fb_d] [band0_d band1_d band2_d hold_d done_d range_d] search
.model search d_cosim simulation="ivlng" sim_args=["search.vvp"]
ato_analog [band0_d band1_d band2_d done_d range_d] [band0_drive band1_drive band2_drive done out_of_range] to_analog
.model to_analog dac_bridge out_low=0 out_high={vbuf} t_rise=100p t_fall=100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* KLU: 20% less CPU than Sparse 1.3 at tt; the clock moved by 0.004% and the search by 16 ns
option klu
* XSPICE's bridges set the time step's error tolerance to 1 against the analog default of 7,
* which takes 2.6 times as many steps; the bridges' crossings stay within a step at 7
option xtrtol=7
save clk_p done out_of_range band0 band1 band2 vbuf
* a 16 ps step reads the clock about 0.09% below an 8 ps one, far inside the 15 MHz that keeps
* each target from a boundary, at three quarters of the time
tran 16p 2600n 0 16p
wrdata closed_loop.dat clk_p done out_of_range band0 band1 band2 vbuf
.endc
.end
