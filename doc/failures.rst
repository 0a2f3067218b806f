Design failures
===============

Each entry gives what failed, the cause and the fix. Runs are schematic runs through
``signoff sim`` unless stated.

Tank far above its band
-----------------------

The first whole-circuit run at tt, with the tank block holding only the bank and the varactors,
oscillated at 3.48 GHz at code 3 and Vtune 0.6 V. The switchable parts and the pair add up to
about 0.67 pF a side, while the 6.28 nH primary (with its leads) needs about 1.33 pF a side at
2.46 GHz. A fixed 13 x 13 um cap_mim_m3_1 across the tank (about 0.69 pF a side) was added to
``alcora_tank`` (now drawn in the core), which brought code 3 at 0.6 V to 2.44 GHz.

Seed twice too large
--------------------

The start-up seed was first sized as 71 uA for 20 ps, and the first peak after it came out near
3 mV on the scratch tank. A differential current I for a time t moves each side by I t / C, so
the differential step is 2 I t / C. The seed is now 44 uA for code 7 (about 1.75 pF a side) in
the ``startup`` bench and 36 uA for code 3 in the ``vco`` bench.

First peak read half a cycle late
---------------------------------

The first peak after the seed read 0.78 to 0.89 mV in the 20 samples at slow, against the 1 mV
that the seed puts on the tank. The peak search skips the half cycle in which it starts, so it
reported the second lobe, one half cycle of ring-down later. The first peak is now the largest
value of the first half cycle that rises above 1 uV, from 150 ps before en, and reads 1.01 mV.

Start-up figure voided by a dead tank
-------------------------------------

On a copy with the gate resistors returned to ground, the ``startup`` post script stopped with
an error instead of printing a failing t90, because the ring-down reached the solver's floor
and left no peaks in the last 20 ns. signoff then counted the run as not measured. A window
with no peaks now counts as an amplitude of zero, so t90 is printed as failing.

Partial first cycle in the clock figure
---------------------------------------

The first counted clock cycle could begin on a crossing of a small pre-start swing and end on a
full-swing edge, which moved the frequency by 0.5% in a test signal. The first cycle of the
counted run is now dropped.

Duty cycle out of range at slow
-------------------------------

The first buffer met its own bench (a 0.45 V sine) but gave 53.6% at tt and 55.6% at slow in
the ``vco`` bench, where each side of the tank swings about 0.7 V. The second inverter's nfet
sat in series with a footer, so the clock pin fell more slowly than it rose and stayed high
longer. The nfet and its footer were made 2.5 times wider, which balanced the edges and gave
49.9% at tt, 51.1% at slow and 49.1% at fast. The buffer bench now drives 0.7 V peak, as in the
vco.

Buffer phase margin at slow
---------------------------

The buffer's first cut (1 um and 2 um devices in the self-biased inverter) had a self-bias loop
phase margin of 50.8 degrees at slow, under the 60 degree row. At ss, 0 C and 1.62 V the stage
drew about 4 uA, so its output resistance was far above the 250 kohm feedback resistor and its
output pole fell near the loop's crossover. Wider devices (3 um nfet, 10.5 um pfet, about
130 uA at tt) moved that pole out and gave 73 degrees at slow.

Varactor oxide stress at fast and cold
--------------------------------------

The tune bench at ff, 0 C, 0.6 V and vbuf 1.98 V gave 1.87 V across a varactor's oxide, over the
1.8 V row. The varactor gates sat on two stacked diode-connected nfet_01v8 fed from vbuf through
a resistor, so their bias rose with vbuf and with the threshold at cold, and the swing rode on
top of it. The gates now sit on one narrow, long diode (0.42 x 3 um) fed by a pfet copy of the
replica current, which holds about 1.05 V at tt and gave 1.69 V at that crossing on the
extracted core.

Off bank switches at half of vbuf
---------------------------------

The same run gave 1.81 V across an off bank switch. The off nodes were held at half of vbuf
(0.99 V at 1.98 V), and the positive peak of the swing coupled through the bank unit rode on
that, against a gate held at ground. The off nodes now sit on a diode-connected nfet_01v8 (1 x
0.5 um) run near its zero temperature coefficient point from the same pfet copy, at 0.7 to 0.8 V
whatever vbuf is. That is still high enough that the negative peak leaves an off switch off: the
lowest switch node is -0.115 V at that crossing, so an off switch sees at most 0.115 V of gate
drive.

Varactor bias followed the poly corner
--------------------------------------

A first fix fed the varactor gate diode through a res_high_po resistor from vbuf. Its current,
and with it the gate bias, moved by the resistor's corner and by vbuf, so the tuning curve
shifted between the slow and fast passives. The diode is now fed by a current copied from the
replica, which follows neither.

Start-up kick counted as stress
-------------------------------

After the bias changes, the tune bench reported 1.78 V from gate to drain on the pair, against
1.41 V in steady oscillation. The largest value came from the first cycles after the start-up
kick, before the amplitude had settled. The stress figures are now taken over the second half
of each run, when the amplitude is steady.

Clock lowered by extraction
---------------------------

The first extraction of the drawn core (``tune`` and ``vco`` benches on the extracted core)
lowered the clock at code 3 and Vtune 0.6 V by about 6% at tt, below the 2.40 GHz end of the
window, because the wiring adds capacitance to the tank that the estimated wire loads had
undercounted. The fixed MIM halves were cut from 8.9 um to 7.6 um a side, and the extracted tt
clock came to 2.4475 GHz. The wire-load estimate now holds only the wiring outside the drawn
cell.

Spread of the copied bias current
---------------------------------

The first copy of the replica current for the varactor and off-node bias was one minimum
nfet_01v8_lvt (0.42 x 0.25 um), and its current spread from 7 to 19 uA over mismatch samples,
which moved the varactor bias by tens of mV. The copy is now 0.84 x 0.75 um, six times the
area.

Start-up from a cold reference
------------------------------

With iref and en rising together at slow, the 22 pF bias bypass charged from the 50 uA
reference at about 2.3 mV/ns, and the core had not started 450 ns after en, against 250 ns. A
precharge path now pulls vbias up from vbuf through a wide pfet while a scaled replica of the
pair draws less current than a resistor from vbuf sets, and turns off 50 to 110 mV below the
target. The ``startup_cold`` bench runs this case at slow and gave 15.1 ns on the extracted
core.

First run of the model testbench
--------------------------------

The first run of the ``model`` testbench at tt made all its transistor runs and then failed
before comparing anything, because the fitted parameter set lacked the model's two supply
minimums (VDD_min and VBUF_min) and ``model/simulate.py`` refuses an incomplete set. The fit
now adds both as fixed values (0.45 V and 1.5 V), and the same run then gave a frequency
error of 0.062% at tt with the fit of that time.

Frequency still moving when measured
------------------------------------

On the extracted core at tt, with the reference flowing before en, the clock at code 3 and
Vtune 0.6 V fell from 2.4498 GHz at 20 to 40 ns after en to 2.4471 GHz at 380 to 400 ns and
was still falling, and the kicked benches measured it from the first full-swing cycles. When
the swing starts, the varactors' nonlinear capacitance pulls charge from their gates and from
the tuning node. The gates sat behind 100 kohm on a diode fed with 4 uA, whose own impedance is
tens of kohm, so the charge came back over hundreds of nanoseconds. The gate resistors are now
5 kohm, the varactor gate diode is 32 unit diodes fed with 32 times the copied current (about
1/32 of the impedance at the same voltage), and the tuning node's decap is 0.6 pF behind 1 kohm
instead of 1.9 pF behind 3 kohm. A run kicked from the operating point then reads the settled
frequency within 0.015% from 30 ns after the kick (schematic at tt), where it read 0.12% high
with the earlier values.

Off nodes charged by a pfet that was barely on
----------------------------------------------

Once the bias copies were turned off while disabled, voff and the bank's off nodes started from
0 V at en, and at code 3 the off nodes of bit 2 were still rising at 0.1 V per 100 ns 500 ns
after en, which moved the clock by 0.1%. Each bit's off-node line was fed from voff through a
minimum pfet whose gate sat at ground, so its gate drive was only voff, about 0.76 V, near its
threshold. An nfet driven by the bit's inverse now passes voff with about 1 V of gate drive, and
the off nodes follow voff within about 100 ns.

Duty cycle read before the buffers settled
------------------------------------------

The vco bench once measured the duty cycle from the first full-swing cycle after en, while the
buffers' self-bias was still settling, and read 50.0% at tt. Read from a run kicked with en held
high, or 200 ns after en, the settled duty cycle was 47.1% at tt and 46.5% at slow
(schematic), because the output inverter's pfet was a third of its nfet and its footer while the
first stage's is 3.5 times, so the second stage tripped below the first stage's bias. The output
pfet is now 8.5 um, 3.4 times the nfet, which gave 49.8%, 50.2% and 50.1% at tt, slow and fast
(schematic, kicked).

Pushing as large as Kvco
------------------------

Pushing at or under half the Kvco everywhere in the tuning plane is a goal. Pushing is largest
against Kvco at the bottom of the varactor curve, where the schematic at tt gave 121 MHz/V of
pushing (vdd 0.5 to 0.6 V) against a Kvco of 77 MHz/V (Vtune 0.1 to 0.2 V) at code 3. The
amplitude follows vdd, so a smaller varactor swing was tried first: varactor coupling
capacitors of 12 um instead of 16.5 um. Pushing fell only to 111 MHz/V while the Kvco fell to
52 MHz/V, a ratio of 2.1 against 1.6, and the band would have narrowed with it, so the change
was not kept. Most of the pushing at that point therefore comes from capacitance that the
amplitude moves outside the varactors (the pair and the bank switches). The goal is not met.

Model pushing from the varactor curve's shape
---------------------------------------------

The model's pushing was first a part common to every state plus an AM-to-FM part shaped by the
curvature of the fitted varactor curve, fitted from runs at Vtune 0.35 and 0.85 V. On the
extracted core with the present tank bias its error came to 1.02, 1.89 and 1.16 times the
tolerance of row ``model_pushing`` at tt, slow and fast (``signoff run``), worst at Vtune 0.6 V.
The transistors' capacitance change per volt of vdd falls from about -60 to -20 fF/V between
Vtune 0.1 and 0.85 V and rises again to -35 fF/V at 1.1 V, which the fitted curve's curvature
places wrongly, and a third term on its slope made slow worse (2.03). Its capacitance change
hardly depends on the code, so the model now takes it straight between four knots in Vtune
(0.05, 0.55, 0.65 and 1.15 V), fitted from runs at both supply ends, and the error came to 0.37
at slow and 0.54 at fast (``signoff sim ... model``).

Varactor gate bias as noisy as the tank
---------------------------------------

The ``noise`` bench with every line into the tank counted gave -105.1 dBc/Hz at code 3 and
-103.5 dBc/Hz at code 0 at tt (extracted), against -120.7 dBc/Hz for the tank alone. The
varactor control carried 98.7 nV/rtHz at 1 MHz, because the 1:32 mirror multiplied the current
noise of the 4.8 uA copy and of the mirror's input into the diodes' 1/32 impedance, and its
frequency sensitivity is -78 MHz/V at code 3 and -94 MHz/V at code 0. The copy is now four
devices into four mirror inputs, so the multiplication is about 6, and the varactor gate bias
is filtered and buffered, as the entries below describe.

Filter bypass too weak near 1 V
-------------------------------

The first filter was 2 Mohm of res_high_po and 5 pF between the diodes and vvar, bypassed after
en by a 1 um nfet and a 2 um pfet. At the timer's trip (157 ns at tt, 183 ns at slow, code 0)
vvar stood at 0.92 V and 0.76 V against 1.05 V and 1.09 V on the diodes, so the clock settled
1% away from the kicked runs' clock. Near 1.1 V the nfet has little overdrive and the pfet's
threshold rises with its well on vbuf, and 5 pF takes about 50 ns of the diodes' 113 uA. The
bypass is now an lvt pfet in a well of its own on the diode node, with a half-size dummy driven
the other way against the charge that it leaves as it opens.

Swing charge taken from the filter
----------------------------------

With vvar on the filter's 2 pF, kicked runs read the clock 0.028% to 0.05% above the settled
clock after en (``settle`` bench at codes 3 and 0, tt, slow and fast), against the 0.02% of rows
``kicked_clock`` and ``kicked_tank``. The varactor gates take about 12 fC when the swing
starts. After en the diodes supply it while the bypass is closed, but a kicked run starts with
the filter settled and takes it from the 2 pF, about 6 mV. A buffer now drives vvar from the
filter's node, so the filter supplies nothing.

Gate current across the filter
------------------------------

At fast, 70 C, the two varactor gates draw about 30 nA each in oscillation (145 uV averaged
across each 5 kohm gate resistor over whole cycles of a kicked run). Through a filter of some
megohms this is tens of millivolts, and a 2 us run with the filter in place showed vvar still
moving by 12 mV. The buffer supplies this current as well.

Filter resistor with its own charge
-----------------------------------

The filter resistor was next a chain of ten long lvt pfets with their gates at vss. After the
bypass opened, the quiet node went on charging the chain's own channel capacitance, about 70 fF
a device, for microseconds. At fast the clock drifted by 0.05% from 180 to 500 ns after en, so
the kicked runs read 0.045% to 0.05% apart and the wait at code 0 came to 210 ns. One lvt pfet
held off, with its gate and well on the diode node, now forms a resistor of gigaohms at the
millivolts it sees, with no channel to charge.

Wider copy moved vvar
---------------------

The first faster copy was a single 3.36 um device into an 8 um mirror input. vvar rose from
1.053 V to 1.16 V at tt and the clock fell by 0.33%, because the wider devices have another
threshold than the four times narrower ones that the mirror's outputs were sized against.
Four separate copies of the original device into four separate mirror inputs put vvar back at
1.054 V.

Noisy varactor bias buffer
--------------------------

The first buffer, a five-transistor amplifier with a 20 x 0.5 um input pair at 40 uA, put
24 nV/rtHz on vvar at 1 MHz, most of it the input pair's flicker noise, which gave
-114.3 dBc/Hz at code 0 (tt). Its load mirror also left the input pair without drain voltage.
With a 192 x 2 um pair at about 190 uA and an lvt load mirror, the varactor control carries
about 13 nV/rtHz at tt. Doubling the pair's current from 80 to 160 uA had lowered the noise by
only 10% at fast, because the pair's model noise falls slowly with its current.

Model testbench on other simulator versions
-------------------------------------------

With the distribution's Icarus 12.0 and Verilator 5.032, the model testbench stopped on
``$fgets`` into a string or aborted in Icarus, and in Verilator it reported no clock at all.
The cause in Verilator was that 5.032 truncates a task's real to an integer where a delay
inside a fork reads it, so the wait for the first clock edge collapsed to zero. The testbench
now reads lines into a vector, keeps the measuring task static, and holds that wait in whole
picoseconds, so both versions of each simulator print the same figures.

Settling compared across time steps
-----------------------------------

An 8 ps step lowers the clock by 0.08% to 0.1% against the 4 ps of the kicked benches (code 0,
slow and fast). With the settling run at 8 ps and its kicked run at 4 ps, rows ``kicked_clock``
and ``kicked_tank`` read 0.09%. Both runs of the ``settle`` bench now use 8 ps, and ``make
settle-step`` shows their difference and the wait within 0.003% and 1 ns of the same bench at
4 ps.

Prescaler's first stage too slow at slow
----------------------------------------

A first stage with its clocked devices at 0.7 times their present size failed to divide above
2.7 GHz at slow, against the 3.08 GHz that 1.2 times the plane's top at slow asks for. The write
stack of a clocked CMOS latch must overcome the keepers within half a clock period at ss and
1.62 V. At the present size (1.2 um tails) the prescaler divides to 3.475 GHz at slow through
the clock buffers.

Prescaler's flip-flop loads in every whole-circuit run
------------------------------------------------------

With the prescaler and an hd flip-flop on each of its three outputs added to the whole circuit,
a ``vco`` run took 37.4 s of CPU against 20.7 s without it, and the closed-loop search would
have cost about 45 CPU minutes a target. The outputs' flip-flops cost more than the prescaler.
In the whole-circuit benches each output now drives 2 fF (25.9 s), the flip-flops stay in the
prescaler's own benches, and only the benches with rows at the clock pins carry it.

XSPICE bridges and the time step
--------------------------------

The first closed-loop run did not finish within its 25 minutes. A 200 ns piece of it took
2.6 times as many time points as the same circuit without the bridges, and an ``adc_bridge``
alone on a dc node did the same. ngspice sets the time step's error tolerance to XTRTOL, 1 by
default, whenever XSPICE code models are present, against TRTOL's 7. The closed-loop deck sets
``xtrtol=7``, which restored the analog circuit's own number of time points.

Search counters on the stock adder map
--------------------------------------

With the flow's adder map, the fb_clk edge counters became a 12-bit half-adder chain that
missed setup by 0.41 ns at the slow Liberty corner. The adder map is left out (``flow/config.mk``),
and the counters meet setup with 0.49 ns to spare.

CI over its CPU budget
----------------------

The first clean-clone CI with the prescaler, the search and its closed loop took 144.3 CPU
minutes and 2341 s, against 135 minutes and about 30 minutes. The closed-loop run (about 16
CPU minutes at an 8 ps step) started last and set the wall time, and the model bench had grown
to 38 CPU minutes with the search in both simulators. The closed-loop bench now comes first in
the configuration and runs at a 16 ps step (13 CPU minutes, its clock about 0.09% lower), and
the tune bench runs at 8 ps as the settling runs do, which took 608 s of CPU for its two tt runs.

Quadrature pair locking in either sense
---------------------------------------

With plain capacitors from each core's gates to the other core's drains, schematic runs of the
pair at tt locked at +90 degrees from a kick that started Q behind I and at -90 degrees from one
that started Q ahead, for capacitors of 10 um and more, and stayed there for 150 ns. Both senses
need the same conductance when the coupling is in phase, so the start decides. A 250 ohm
resistor in series with each coupling capacitor lagged the coupled signal by about 28 degrees,
which favours the sense above resonance, and the pair locked at +90 degrees from kicks of
either sign. Resistors of 50 and 100 ohm were too small. The resistor is now 415 ohm, for the
band below.

Quadrature error over mismatch
------------------------------

The first drawn pair, with 8 x 8 um coupling capacitors and 250 ohm, read 86.98 to 91.87 degrees
at the clock pins over the 20 samples at slow, against 87 to 93, at a transformer coupling of
0.004. The tanks differ in amplitude by 1% at that coupling, and the buffers turn the amplitude
difference into about 0.6 degree of delay. The allowed coupling was halved to 0.002, which moved
the worst sample to 87.18 degrees. Stronger coupling was then held back by the 8 mW row: in
schematic runs at tt with 2.2 fF added across the Q tank, 10 x 10 um with 200 ohm gave 2.45
degrees of error at 8.35 mW and 14 x 14 um with 300 ohm gave 1.29 degrees at 9.45 mW, because
the lag resistor dissipates in the coupling branch and the larger gate swing raises the cores'
current. The same 14 um coupling with the reference current cut to 35 uA still took 8.83 mW,
since the current follows the swing more than the bias. The two cores then shared one tank bias,
which saves the second varactor bias buffer's 0.6 mW and gives both tanks the same varactor bias.
With that power the coupling grew to 9.2 x 9.2 um, and the drawn pair reads 88.90 to 92.18
degrees over the samples at 7.74 mW.

Top of the pair's band short at slow
------------------------------------

With 250 ohm in the coupling, the drawn pair's highest frequency at slow (code 0, Vtune 1.1 V)
was 2.473 GHz against the 2.48 GHz row. The coupling branches load each tank, and the pair runs
about 2% below the single core. A larger lag raises the pair further above its tanks' resonance,
and 415 ohm lifted the plane by about 0.5%, to 2.497 GHz at slow.

Coupling capacitor sizes that fail DRC
--------------------------------------

The kit's MIM generator at 7.5 x 7.5 um and at 9.0 x 9.0 um drew a top-plate contact that Magic
flags as narrower than via3.1 plus twice via3.4, and the 9.0 um capacitors also pushed the lag
resistors' outer contacts within 0.8 um of the crossovers' via4 (via4.2). The capacitors were
drawn at 7.6 um and then 9.2 um, which the generator contacts cleanly, and the cores were moved
1.5 um further from the axis (58.5 um) to give the resistors room.

Gate probes lost with the gate ports
------------------------------------

The pair's coupling reaches each core's gates, so alcora_core brings gate_p and gate_n out as
ports. The first clean-clone CI after that failed eleven rows of the single VCO, because the
tune and noise benches still probed the gates inside the core (xvco.xcore.gate_p), a node that
ngspice no longer had: the tune deck wrote no tables and the noise deck's gate line had no
operating point. Both now probe xvco.gate_p and xvco.gate_n, and gave the same figures as before
at tt.

CI over its CPU budget with the pair
------------------------------------

The clean-clone CI with the quadrature pair took 186.7 CPU minutes and 2305 s, against 180
minutes and about 30 minutes. The pair's configuration took 54 to 61 CPU minutes in the runs
before it. Its band bench now runs at a 16 ps step with a copy of the prescaler's input load,
its model bench at 16 ps, its samples and rotation runs at 8 ps, each checked against the
smaller step, and its planted fault runs only on the drawn pair's row. That was not enough: a
later clean clone on this machine took 247.6 CPU minutes and 3356 s, with other runs sharing
the machine for about ten of its minutes.

Two causes were measured. Load: one model-bench run took 17.8 s of CPU alone, about 17.5 s each
with four at once, 20.5 s with eight and 22.8 s with sixteen on the 8 cores, and with half the
cores as signoff jobs the tune and model benches' three processes each put up to twelve runs on
them. Solver: ngspice's KLU took 9 to 22% less CPU than the default Sparse 1.3 on the benches that
carry the prescalers and flip-flops (vco, buffer, prescaler_sweep, closed_loop and the pair's qvco,
qvco_mismatch and qvco_rotation), with figures within one unit of the last printed digit except the
closed loop's clock (2.4501 to 2.4502 GHz), but from 4% less (qmodel) to 5% more (model) on the
model, tune, qvco_band and qmodel benches, which keep Sparse 1.3. CI now runs a third of the cores
as jobs (3 of 8), and those seven benches use KLU; the noise decks keep Sparse 1.3, since KLU
breaks .noise. Smaller steps do not help here: the pair's main bench at 8 ps took 102 s against 98
to 99 s at 4 ps (not run side by side), and the noise bench at 8 ps saves 26% but reads the gate
line's sensitivity at 42.7 against 22.7 MHz/V, so both stay at 4 ps.

The next clean clone, alone on the machine, took 241.0 CPU minutes and 3490 s, and the budget is
still not met; how much of the 6.6 minutes came from the solver, the jobs or the machine being
alone was not separated, and the wall time grew by 134 s. This machine is slower than the one of
the 186.7 minutes: the model bench, whose script has not changed since the first CI with the search
recorded it at 38 CPU minutes, counted 51.2 minutes of its own here (the sum of its cpu_s figures
at the three corners). By the first run's per-process CPU, read from ps every 2 s, the model bench
took about 49 minutes, tune 25, settle and settle_cold 20, the pair's samples 19 and band 18, the
closed loop 17, start-up 15, noise 14, the pair's model 14 and vco 12; a cut to the budget on this
machine has to come from the kicked runs' length or from the number of states, which the rows read,
and was not made.
