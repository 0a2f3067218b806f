.subckt alcora_prescaler clk_p clk_n en div_p div_n fb vbuf vss

* A current-mode latch pair at 3.3 GHz needs about 5 kohm loads on 10 fF nodes and 80 uA a latch
* for a 0.4 V swing, 0.29 mW for the first stage alone before any level shift, and a single-phase
* latch loads one clock only. The first stage is therefore a differential master-slave of clocked
* CMOS latches, the master written while clk_p is high and the slave while clk_n is high.

* enable
xen_b_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it drives the two top switches and the two clears alone
xen_b_p en_b en vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Each latch has switches of its own. A foot or top shared by both latches carries the set
* level from one latch to the other while en is low, and the latches then fight.
xmaster_foot master_foot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ over three times the tail, so the switch adds little to the write stack
xmaster_top master_top en_b vbuf vbuf sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four times the head, for the same reason and the pfets' lower mobility
xslave_foot slave_foot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as master_foot
xslave_top slave_top en_b vbuf vbuf sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as master_top

* master, master_a = not slave_a
xmaster_tail master_tail clk_p master_foot vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ at this size the prescaler divides to 3.47 GHz at slow, and a first stage at 0.7 times this size failed near 2.7 GHz
xmaster_pull_a master_a slave_a master_tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.7 times the tail, which it shares with pull_b
xmaster_pull_b master_b slave_b master_tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as pull_a
xmaster_head master_head clk_n master_top vbuf sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wider than the tail for the pfets' lower mobility
xmaster_push_a master_a slave_a master_head vbuf sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.4 times pull_a, for the same reason
xmaster_push_b master_b slave_b master_head vbuf sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as push_a
xmaster_keep_pa master_a master_b vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it holds the state between writes and every write must overcome it
xmaster_keep_na master_a master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as keep_pa
xmaster_keep_pb master_b master_a vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as keep_pa
xmaster_keep_nb master_b master_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as keep_na
xmaster_clear master_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it clears master_b only while the writes are off and overcomes keep_pb
xmaster_dummy master_a vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, gives master_a the drain of master_clear

* slave, slave_a = not master_b
xslave_tail slave_tail clk_n slave_foot vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as master_tail, so clk_n is loaded as clk_p
xslave_pull_a slave_a master_b slave_tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as master_pull_a
xslave_pull_b slave_b master_a slave_tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as master_pull_a
xslave_head slave_head clk_p slave_top vbuf sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as master_head
xslave_push_a slave_a master_b slave_head vbuf sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as master_push_a
xslave_push_b slave_b master_a slave_head vbuf sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as master_push_a
xslave_keep_pa slave_a slave_b vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as master_keep_pa
xslave_keep_na slave_a slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as master_keep_na
xslave_keep_pb slave_b slave_a vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as master_keep_pa
xslave_keep_nb slave_b slave_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as master_keep_na
xslave_clear slave_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as master_clear
xslave_dummy slave_a vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as master_dummy

* outputs at half the clock
xdiv_p_n div_p slave_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the pfet, which sets a low trip point; the slave's rising write is the slower, so it is seen earlier and the duty is 50.6 to 51.9% over the three corners, against 54.5% at tt with the pfet the larger
xdiv_p_p div_p slave_a vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, still enough for one clock pin
xdiv_n_n div_n slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xdiv_p_n
xdiv_n_p div_n slave_b vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdiv_p_p

* The later stages are single-ended clocked inverters in a loop of three inversions, clocked
* from the nodes of the stage before. While en is low the first stage holds master_a high, every later
* master is open and every later slave holds, so setting the slaves alone gives one state
* without contention.

* divide by 4, master open while master_a is high
xquarter_master_pull quarter_master_low quarter_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, this stage runs below 1.7 GHz
xquarter_master_pull_clock quarter_master master_a quarter_master_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as master_a's load matches master_b's
xquarter_master_push quarter_master_high quarter_slave_b vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5 times the nfets, as in the hd cells
xquarter_master_push_clock quarter_master master_b quarter_master_high vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as push
xquarter_slave_pull quarter_slave_low quarter_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the master
xquarter_slave_pull_clock quarter_slave master_b quarter_slave_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the master
xquarter_slave_push quarter_slave_high quarter_master vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the master
xquarter_slave_push_clock quarter_slave master_a quarter_slave_high vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the master
xquarter_set quarter_slave en vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it sets a held node
xquarter_invert_n quarter_slave_b quarter_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it drives the master and two clock gates
xquarter_invert_p quarter_slave_b quarter_slave vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the push devices

* divide by 8
xeighth_master_pull eighth_master_low eighth_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, this stage runs below 0.9 GHz
xeighth_master_pull_clock eighth_master quarter_slave eighth_master_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xeighth_master_push eighth_master_high eighth_slave_b vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the stage before
xeighth_master_push_clock eighth_master quarter_slave_b eighth_master_high vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the stage before
xeighth_slave_pull eighth_slave_low eighth_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the master
xeighth_slave_pull_clock eighth_slave quarter_slave_b eighth_slave_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the master
xeighth_slave_push eighth_slave_high eighth_master vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the master
xeighth_slave_push_clock eighth_slave quarter_slave eighth_slave_high vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the master
xeighth_set eighth_slave en vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as quarter_set
xeighth_invert_n eighth_slave_b eighth_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as quarter_invert_n
xeighth_invert_p eighth_slave_b eighth_slave vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as quarter_invert_p

* divide by 16
xsixteenth_master_pull sixteenth_master_low sixteenth_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, this stage runs below 0.45 GHz
xsixteenth_master_pull_clock sixteenth_master eighth_slave sixteenth_master_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsixteenth_master_push sixteenth_master_high sixteenth_slave_b vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the stage before
xsixteenth_master_push_clock sixteenth_master eighth_slave_b sixteenth_master_high vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the stage before
xsixteenth_slave_pull sixteenth_slave_low sixteenth_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the master
xsixteenth_slave_pull_clock sixteenth_slave eighth_slave_b sixteenth_slave_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the master
xsixteenth_slave_push sixteenth_slave_high sixteenth_master vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the master
xsixteenth_slave_push_clock sixteenth_slave eighth_slave sixteenth_slave_high vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the master
xsixteenth_set sixteenth_slave en vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as quarter_set
xsixteenth_invert_n sixteenth_slave_b sixteenth_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it drives the master alone
xsixteenth_invert_p sixteenth_slave_b sixteenth_slave vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the push devices

* output at a sixteenth of the clock
xfb_n fb sixteenth_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the hd cells' own clock input size, enough for one clock pin
xfb_p fb sixteenth_slave vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as in the hd cells' clock input

.ends
