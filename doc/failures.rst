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
``alcora_tank``, which brought code 3 at 0.6 V to 2.44 GHz.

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
