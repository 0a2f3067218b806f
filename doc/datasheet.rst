Alcora 2.44 GHz low-supply LC VCO
=================================

Alcora is a voltage-controlled LC oscillator for the 2.4 GHz synthesizer of a wireless
microcontroller, on SKY130. Its core runs from a 0.5 to 0.6 V rail. A cross-coupled
nfet_01v8_lvt pair has its drains on the primary of a transformer, centre-tapped to the core
rail, and its sources on a coupled secondary, centre-tapped to ground, so the sources swing
below ground in phase with the drains and the tank swings beyond the rail with no current
source. A diode-connected replica fed from a 50 uA reference biases the pair's gates. The tank
is tuned by MOS varactors from 0.1 to 1.1 V and by a 3-bit binary bank of MIM capacitors. The
varactor gates are biased from a filtered, buffered diode voltage, so their bias adds little
to the phase noise. Two
AC-coupled, self-biased inverter buffers on the 1.8 V rail drive one flip-flop clock pin each.

Every figure below names its source and the run that made it. "Extracted" means the whole
circuit with the drawn core read from its capacitance-only extraction and the other blocks from
their schematics, "schematic" a block simulated from its schematic alone, and "model" the
real-number SystemVerilog model with the parameters fitted at that corner.

Block diagram
-------------

::

   iref, en --> alcora_bias --vgate--+
                                     |           +----------------------------+
   vdd --- primary centre tap        +---------->|   alcora_core (drawn)      |
          +---------------+   tank_p, tank_n     |  pair, coupling C, gate R, |
          |  alcora_xfmr  |<-------------------->|  fixed C, varactors,       |
          |  (lumped, Q10)|   src_p, src_n       |  3-bit bank and switches   |
          +---------------+<-------------------->|                            |
   vss --- secondary centre tap                  +-------------+--------------+
                                                               ^ tune, vvar, drive, bias
                       vtune, band[2:0] --> alcora_tank_bias --+
                                           tank_p |            | tank_n
                                      alcora_buffer             alcora_buffer   (vbuf, en)
                                           | clk_p              | clk_n

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 18 52

   * - Pin
     - Direction
     - Range
     - Function
   * - vdd
     - supply
     - 0.5 to 0.6 V
     - core rail, primary centre tap
   * - vbuf
     - supply
     - 1.62 to 1.98 V
     - buffer rail, bank drivers, varactor and enable bias
   * - vss
     - ground
     -
     - secondary centre tap, substrate
   * - en
     - input
     - 1.8 V CMOS
     - enable, active high. Low grounds the gate resistors, switches off the tank bias
       currents and holds clk_p and clk_n low. Hold low until vbuf is within its range.
   * - band0, band1, band2
     - input
     - 1.8 V CMOS
     - bank code n = 0 to 7, which adds n bank units. Code 0 gives the highest band.
   * - vtune
     - input
     - 0.1 to 1.1 V
     - varactor control. The frequency rises with vtune.
   * - iref
     - input
     - 50 uA
     - bias reference, sunk by the replica. It may rise together with en.
   * - clk_p, clk_n
     - output
     - 1.8 V CMOS
     - clocks in antiphase, each to one sky130_fd_sc_hd__dfxtp_1 clock pin

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - core supply vdd
     - 0.5
     - 0.55
     - 0.6
     - V
   * - buffer supply vbuf
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - reference current iref
     -
     - 50
     -
     - uA
   * - tuning voltage vtune
     - 0.1
     -
     - 1.1
     - V
   * - load on each clock
     -
     - one dfxtp_1 clock pin
     -
     -

The characteristics are given at three corners: tt (typical devices, 0.55 V, 1.8 V, 27 C),
slow (ss, 0.5 V, 1.62 V, 0 C, poly resistance and MIM capacitance high) and fast (ff, 0.6 V,
1.98 V, 70 C, both low). The model's start-up delay is counted from en with the reference
already flowing. No lead time of the reference is needed: with iref rising together with en at
slow, the core reaches 90% of its amplitude 15.1 ns after en (``startup_cold`` bench,
extracted), because the bias bypass is precharged from vbuf, and the clock settles as fast as
with the reference flowing (``settle_cold`` bench).

Waits after en and after a band change
--------------------------------------

The clock must not be counted before the tank's bias points have settled. The bias copies of
the tank are off while en is low, so the varactor gate bias, the bank's off-node bias and the
off nodes start from 0 V at every enable. The varactor gate bias charges through the bypass of
its filter, which opens when a timer trips after en.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Figure
     - tt
     - slow
     - fast
     - Bench
   * - wait after en to a clock within 0.05% of its settled value, reference flowing, code 3 (ns)
     - 113.9
     - 127.8
     - 101.8
     - settle
   * - the same at code 0 (ns)
     - 110.9
     - 124.6
     - 102.5
     - settle
   * - the same with the reference rising with en, codes 3 and 0 (ns)
     -
     - 113.8, 111.5
     -
     - settle_cold
   * - wait after a band change with en held, longest of 3 to 4, 4 to 0, 0 to 7 and 7 to 0 (ns)
     -
     - 88.5
     -
     - band_step
   * - filter bypass opening after en (ns)
     - 225
     - 273
     - 189
     - settle
   * - clock step as the bypass opens, worse of codes 3 and 0 (%)
     - 0.0039
     - 0.0025
     - 0.0051
     - settle

A synthesizer should wait 150 ns after en and after each change of the band code before it
counts the clock. The figures are extracted, at Vtune 0.6 V, from ``signoff run
signoff/alcora.toml``. The settled value is the clock 500 to 520 ns after en, and 180 to 200 ns
after a band change. A wait ends when every mean over 20 cycles after it stays within 0.05% of
the settled value. Rows hold the wait after en at 150 ns, the clock 230 to 250 ns after en
within 0.05% of its settled value (at most 0.0037%), and the band-change wait at 250 ns. The
reference-rising and band-change rows run at slow, where the bias charges slowest. ``make
band-step-long`` holds each code for 1 us at slow, and there the clock 180 to 200 ns after each
change was within 0.0034% of the clock 800 ns later, and the longest wait against the later
clock was 91.1 ns (extracted). The goal of a 100 ns wait after en is not met at any corner
(102.5 ns at fast).

The bypass stays closed until the timer, a 0.45 pF capacitor charged by a copy of the mirror,
trips its inverter. After that a change of the diodes' voltage, from vbuf, the reference or
temperature, reaches vvar with a time constant of about 0.7 ms at fast, 0.14 s at tt and 2 s at
slow (the filter's pfet at 1 mV, 2 pF, schematic), which the synthesizer's loop follows. The waits
hold for en raised once vbuf has settled. With en high while vbuf rises, the timer trips before
the diodes have settled, and the clock stays away from its settled value until the filter
recovers.

Electrical characteristics
--------------------------

Unless a run is named, the figures come from ``signoff run signoff/alcora.toml``, which CI
makes, and its benches at the three corners. Min and max are the least and largest of the
three corners, and typ is tt. The ``tune`` bench runs at an 8 ps step, which reads the plane's
ends 0.04 to 0.07% lower than the 4 ps of the ``vco`` and ``model`` benches (tt).

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 8 14 17

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Bench or run
   * - clock at code 3, Vtune 0.6 V
     - 2.354
     - 2.454
     - 2.558
     - GHz
     - extracted
     - vco
   * - lowest frequency, all codes at Vtune 0.1 to 1.1 V
     - 2.137
     - 2.239
     - 2.348
     - GHz
     - extracted
     - tune
   * - highest frequency, all codes at Vtune 0.1 to 1.1 V
     - 2.562
     - 2.659
     - 2.758
     - GHz
     - extracted
     - tune
   * - least overlap of adjacent bands
     - 15.5
     - 20.9
     - 27.2
     - MHz
     - extracted
     - tune
   * - least fall from one code to the next, Vtune 0.6 V
     - 40.1
     - 41.1
     - 41.8
     - MHz
     - extracted
     - tune
   * - bank carry step, code 3 to 4 over code 2 to 3
     - 0.929
     - 0.932
     - 0.936
     -
     - extracted
     - bank
   * - differential tank amplitude, least of 24 tuning states
     - 1.32
     - 1.44
     - 1.51
     - V peak
     - extracted
     - tune
   * - start-up to 90%, code 7, Vtune 0.1 V, 20 mismatch samples at slow
     - 13.0
     -
     - 18.1
     - ns
     - extracted
     - startup
   * - start-up to 90%, iref rising with en, slow
     -
     - 15.1
     -
     - ns
     - extracted
     - startup_cold
   * - duty cycle at clk_p and at clk_n
     - 50.3
     - 50.3
     - 50.5
     - %
     - extracted
     - vco
   * - duty cycle at clk_p and at clk_n, 20 mismatch samples at slow
     - 49.8
     -
     - 50.9
     - %
     - extracted
     - vco
   * - power, core, bias and buffers
     - 2.98
     - 3.57
     - 4.41
     - mW
     - extracted
     - vco
   * - core current in oscillation
     - 3.71
     - 4.03
     - 4.35
     - mA
     - extracted
     - vco
   * - static pair current, en asserted, no oscillation
     - 1.90
     - 1.95
     - 2.01
     - mA
     - extracted
     - bias
   * - current from vdd, en low
     -
     - 0.0001
     - 0.002
     - uA
     - extracted
     - settle
   * - current from vbuf, en low
     -
     - 0.004
     - 0.80
     - uA
     - extracted
     - settle
   * - largest oxide voltage of the pair, varactors and off switches
     - 1.55
     - 1.56
     - 1.56
     - V
     - extracted
     - tune
   * - largest oxide voltage of an on bank switch
     - 1.66
     - 1.84
     - 2.02
     - V
     - extracted
     - tune
   * - lowest source voltage
     - -0.245
     - -0.240
     - -0.221
     - V
     - extracted
     - tune
   * - least small-signal loop gain of the 24 tuning states
     - 2.45
     - 2.77
     - 2.94
     -
     - extracted
     - tune
   * - phase noise at 1 MHz, Leeson estimate of the tank, code 3
     - -121.2
     - -120.7
     - -119.8
     - dBc/Hz
     - extracted
     - noise
   * - phase noise at 1 MHz, tank and every line into it, worse of codes 3 and 0
     - -117.7
     - -117.3
     - -116.5
     - dBc/Hz
     - extracted
     - noise
   * - phase margin of the varactor bias buffer
     - 83.5
     - 83.5
     - 84.5
     - deg
     - schematic
     - vvar_buffer
   * - model frequency error, 24 points and codes 0, 3 and 7 at both supply ends
     - 0.073
     - 0.106
     - 0.106
     - %
     - model against extracted
     - model

The oxide stress was also run at fast and 0 C, where the swing is largest (1.60 V, row
``oxide_stress_cold``), and the bands' bottom there is 2.371 GHz (row ``tuning_low_cold``).
``doc/crossings.rst`` records the crossings of the ranges, run on this design.

An on bank switch holds the bank driver's high level, vbuf, on its gate while its unit nodes
sit at ground and dip below it with the swing. Its gate oxide then carries up to 2.02 V at fast
and 2.03 V at fast and 0 C (``tune`` bench, ``oxide_on_max_v``), above the 1.98 V top of the
1.8 V devices' range by the unit node's dip of up to 50 mV. The stress is a dc level on a switch
that is held on, it occurs only with vbuf at its 1.98 V maximum, and at the 1.8 V typical rail
it is 1.84 V. It was left as it is, because a lower gate drive would raise the switches' on
resistance at slow, where the bank's Q is least. A product that holds vbuf at 1.98 V for its
life should check this stress against the kit's reliability rules.

Phase noise
-----------

The figures are estimates, not simulations of the oscillator's noise. ngspice has no periodic
noise analysis, so every noise density comes from ``.noise`` at the bias point with en high.
The tank's own figure takes the noise factor from the noise current across the tank and
combines it with the loaded tank's Q and its power in Leeson's formula. A common-mode line into
the tank does not appear across it but modulates the frequency, and adds (K v_n / f_m)^2 / 2,
where v_n is the line's noise density at f_m = 1 MHz and K the frequency's change per volt of
the line. K comes from kicked runs with a small bench current on the line, and the three runs
are solved together, so that each K holds the other lines. The lines' shares are added as
powers to the tank's figure. The loop filter's and the reference's own noise belong to the
synthesizer, so the testbench's resistors for them are noiseless, and the section on pushing
gives what those lines must hold.

.. list-table:: Phase noise at 1 MHz, ``noise`` bench, extracted, Vtune 0.6 V
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt, code 3
     - tt, code 0
     - slow, code 3
     - slow, code 0
     - fast, code 3
     - fast, code 0
   * - tank, Leeson (dBc/Hz)
     - -120.7
     - -120.0
     - -121.2
     - -120.4
     - -119.8
     - -119.1
   * - varactor control, noise (nV/rtHz)
     - 13.1
     - 13.1
     - 12.2
     - 12.2
     - 14.4
     - 14.4
   * - varactor control, K (MHz/V)
     - -78.3
     - -94.2
     - -77.0
     - -94.2
     - -80.9
     - -94.6
   * - varactor control, share (dBc/Hz)
     - -122.8
     - -121.2
     - -123.5
     - -121.8
     - -121.7
     - -120.3
   * - pair gates, noise (nV/rtHz)
     - 7.9
     - 7.9
     - 7.6
     - 7.6
     - 8.5
     - 8.5
   * - pair gates, K (MHz/V)
     - 22.7
     - 23.6
     - 29.3
     - 31.3
     - 7.5
     - 6.1
   * - pair gates, share (dBc/Hz)
     - -138.0
     - -137.6
     - -136.1
     - -135.5
     - -146.9
     - -148.8
   * - off nodes, noise (nV/rtHz)
     - 36.0
     - 33.2
     - 37.0
     - 33.4
     - 36.6
     - 33.9
   * - off nodes, K (MHz/V)
     - 5.5
     - 11.4
     - 5.6
     - 12.0
     - 5.3
     - 11.3
   * - off nodes, share (dBc/Hz)
     - -137.0
     - -131.4
     - -136.7
     - -131.0
     - -137.3
     - -131.3
   * - lines together (dBc/Hz)
     - -122.5
     - -120.7
     - -123.1
     - -121.1
     - -121.6
     - -120.0
   * - total (dBc/Hz)
     - -118.5
     - -117.3
     - -119.1
     - -117.7
     - -117.6
     - -116.5

The varactor control is the mean of the two varactors' gate-to-tune voltages. It holds vvar, the
two 5 kohm gate resistors and the tuning node inside its 1 kohm filter. Code 0 has the largest
Kvco at Vtune 0.6 V at every corner, and all its off nodes hang on the off-node bias. The total
meets the -115 dBc/Hz of row ``phase_noise_total`` at every corner and both codes. Its goal of
-120 dBc/Hz, with the lines 6 dB under the tank, is not met: the lines stand 0.7 to 0.9 dB under
it. About two thirds of the varactor control's noise power is the varactor bias buffer's,
mostly its input pair, and the rest comes from the gate resistors and the tuning node's
resistor, whose values set how fast the swing's charge returns and the tank's loss. The first
design, without the filter and buffer, gave -105.1 and -103.5 dBc/Hz at tt at codes 3 and 0
(``doc/failures.rst``).

Tuning
------

The plots in this datasheet, apart from the layout, are generated by ``doc/plots.py``
(``make plots``) from the ``model`` bench's runs of ``signoff run signoff/alcora.toml`` (the
same runs that ``make model-fit`` makes) and from ``make model-sweep`` on their parameters.
The plots, the Kvco table and the plane's model figures in this section come from ``make
model-fit`` and ``make model-sweep`` on the design before its varactor bias was filtered. They
were not made again: this design's fitted parameters differ from those by at most 4 mV in
V_var_mid, 0.1% in C_fixed, C_unit and C_var_half and 2% in the pushing knots, and its
largest model error by 0.001%.

.. image:: tuning.png

The figure shows the model's tuning curves with each corner's fitted parameters over the
transistor runs of the ``model`` bench. The model's curves pass within 0.106% of every compared
transistor point. ``make model-sweep`` runs the model over every code at Vtune 0 to 1.2 V in
10 mV steps, with each corner's parameters, and the table gives its Kvco over the specified 0.1
to 1.1 V, as the mean slope and the least and largest slope of a 10 mV step. The bands meet with
at least 15.0 MHz of overlap (slow), 20.7 MHz at tt and 26.1 MHz at fast, and the plane spans
2.137 to 2.564 GHz at slow and 2.349 to 2.761 GHz at fast.

.. list-table:: Kvco in MHz/V, mean (least to largest), model (``make model-sweep``)
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - tt
     - slow
     - fast
   * - 0
     - 92 (25 to 143)
     - 87 (21 to 139)
     - 95 (39 to 134)
   * - 1
     - 86 (24 to 133)
     - 81 (19 to 129)
     - 90 (36 to 126)
   * - 2
     - 80 (22 to 125)
     - 75 (18 to 120)
     - 84 (34 to 119)
   * - 3
     - 75 (21 to 117)
     - 70 (17 to 112)
     - 80 (32 to 112)
   * - 4
     - 71 (19 to 110)
     - 66 (15 to 105)
     - 75 (30 to 106)
   * - 5
     - 67 (18 to 104)
     - 62 (14 to 99)
     - 71 (29 to 100)
   * - 6
     - 63 (17 to 98)
     - 58 (14 to 93)
     - 68 (27 to 95)
   * - 7
     - 60 (16 to 93)
     - 55 (13 to 88)
     - 65 (26 to 91)

The transistor sweep of code 3 (``make sweep``, extracted core, Vtune 0.1 to 1.1 V in 0.1 V
steps) gave 2.412 to 2.487 GHz at tt, 2.313 to 2.383 GHz at slow and 2.515 to 2.595 GHz at fast,
rising at every step by 31 to 96, 21 to 95 and 43 to 99 MHz/V.

Pushing
-------

The frequency rises with the core supply, because the swing grows with vdd (about 3 V/V) and
moves the varactors' and the junctions' capacitance. The table sets the pushing between vdd
0.5 and 0.6 V from the ``model`` bench's transistor runs on the extracted core, the model's
beside it, and the model's Kvco at the same point (slope over Vtune +/-10 mV at the corner's
vdd), from ``signoff run signoff/alcora.toml``.

.. list-table:: Pushing on transistors / pushing of the model / Kvco of the model, MHz/V
   :header-rows: 1
   :widths: 10 12 26 26 26

   * - Code
     - Vtune (V)
     - tt
     - slow
     - fast
   * - 0
     - 0.1
     - 121 / 112 / 46
     - 122 / 113 / 44
     - 107 / 99 / 52
   * - 0
     - 0.6
     - 62 / 59 / 139
     - 61 / 58 / 132
     - 58 / 53 / 133
   * - 0
     - 1.1
     - 74 / 79 / 25
     - 73 / 78 / 20
     - 65 / 68 / 38
   * - 3
     - 0.1
     - 97 / 92 / 38
     - 97 / 92 / 36
     - 86 / 83 / 44
   * - 3
     - 0.6
     - 49 / 48 / 114
     - 48 / 47 / 106
     - 46 / 44 / 111
   * - 3
     - 1.1
     - 61 / 64 / 20
     - 59 / 63 / 16
     - 53 / 56 / 32
   * - 7
     - 0.1
     - 75 / 74 / 30
     - 74 / 73 / 29
     - 66 / 68 / 36
   * - 7
     - 0.6
     - 37 / 38 / 90
     - 35 / 36 / 83
     - 34 / 36 / 90
   * - 7
     - 1.1
     - 47 / 51 / 16
     - 46 / 49 / 12
     - 41 / 45 / 26

Pushing is larger than the Kvco at the bottom and the top of the varactor curve, and about
half of it in the middle. Pushing at or under half the Kvco everywhere is a goal that is not
met, and ``doc/failures.rst`` records the attempt. The model's change between the supply ends
stays within 0.37, 0.36 and 0.55 of the tolerance of row ``model_pushing`` (20% of the
transistors' change, or 0.5 MHz) at tt, slow and fast.

The core rail, vbuf, the reference current and the loop filter's output (vtune) are the
synthesizer's, and each of them reaches the clock. The ``noise`` bench steps each of them in
kicked runs at code 0, whose Kvco and pushing at Vtune 0.6 V are the largest, for its
sensitivity at dc. A line reaches the clock directly and through the lines into the tank, and
the bench takes the part through those lines at 1 MHz from their transfer in an ``.ac`` run,
which the varactor filter cuts for vbuf and the reference. A ripple of amplitude A at f_m gives
sidebands of K A / (2 f_m) against the carrier, and a noise density v_n a phase noise of
(K v_n / f_m)^2 / 2. At f_m = 1 MHz, a -60 dBc spur and a share 6 dB under the VCO's own total
at code 0 need the following.

.. list-table:: What the synthesizer's lines must hold at 1 MHz offset, ``noise`` bench, extracted, code 0, Vtune 0.6 V
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - vdd, sensitivity at dc (MHz/V)
     - 62.1
     - 64.7
     - 54.5
   * - vdd, sensitivity at 1 MHz (MHz/V)
     - 62.3
     - 65.3
     - 54.7
   * - vdd, ripple for a -60 dBc spur (uV peak)
     - 32.1
     - 30.6
     - 36.6
   * - vdd, noise density (nV/rtHz)
     - 15.5
     - 14.1
     - 19.4
   * - vbuf, sensitivity at dc (MHz/V)
     - -9.3
     - -12.6
     - -6.8
   * - vbuf, sensitivity at 1 MHz (MHz/V)
     - 6.8
     - 9.3
     - 5.0
   * - vbuf, ripple for a -60 dBc spur (uV peak)
     - 295
     - 214
     - 400
   * - vbuf, noise density (nV/rtHz)
     - 142
     - 98
     - 212
   * - iref, sensitivity at dc (MHz/uA)
     - -0.34
     - -0.31
     - -0.38
   * - iref, sensitivity at 1 MHz (MHz/uA)
     - 0.096
     - 0.105
     - 0.080
   * - iref, ripple for a -60 dBc spur (nA peak)
     - 20.8
     - 19.1
     - 24.9
   * - iref, noise density (pA/rtHz)
     - 10.1
     - 8.8
     - 13.2
   * - vtune, sensitivity at dc (MHz/V)
     - 115.8
     - 115.4
     - 117.2
   * - vtune, sensitivity at 1 MHz (MHz/V)
     - 115.6
     - 115.1
     - 117.0
   * - vtune, ripple for a -60 dBc spur (uV peak)
     - 17.3
     - 17.4
     - 17.1
   * - vtune, noise density (nV/rtHz)
     - 8.4
     - 8.0
     - 9.0

A regulator for the core rail must therefore hold its output noise near 14 nV/rtHz and its
ripple near 30 uV at 1 MHz, and the loop filter's output near 8 nV/rtHz. vbuf and the reference
are relaxed by the varactor filter: at 1 MHz the reference reaches the clock at a fifth to a
third of its dc sensitivity, and the reference current must carry under 8.8 pA/rtHz, which a
plain mirrored 50 uA reference meets. The sensitivities at dc set the spur requirement below the
filter's corner and the static pushing.

.. image:: pushing.png

The figure shows the model's frequency over vdd 0.45 to 0.65 V (``make model-sweep``) at
codes 0, 3 and 7 and Vtune 0.1, 0.6 and 1.1 V, over the transistor runs of the ``model`` bench.

Start-up
--------

.. image:: startup.png

The waveform is the ``model`` bench's start-up run at tt, code 7 and Vtune 0 V, from a 1 mV
differential seed at en, on the extracted core. The gate bias settles for a few nanoseconds
after en, and the envelope then grows exponentially until the pair reaches triode at the
trough of its drain swing.

Real-number model
-----------------

``model/alcora_vco.sv`` is a real-number model of ``alcora_vco`` with the IP's own inputs (en,
band[2:0], and vtune, vdd and vbuf as reals). It drives clk_p and clk_n and gives the
frequency, the differential tank amplitude and the start-up delay as reals. It runs in Icarus
(``iverilog -g2012``) and in Verilator (``--binary --timing``), and ``model/simulate.py``
compiles and runs it with a set of parameters. The frequency is

.. math::

   f = \frac{1}{2 \pi \sqrt{L_{diff} \left(C_{fixed} + n C_{unit}
        + C_{var,half} \tanh\frac{V_{var,mid} - V_{tune}}{V_{var,width}}
        + C_{push}(V_{tune}) (V_{DD} - V_{DD,fit})\right)}}

where C_push(Vtune), the tank's capacitance change per volt of vdd, is taken straight between
its values at four knots in Vtune, V_push_0 to V_push_3, and along the end segments beyond
them. The swing grows with vdd (about 3 V/V) and moves the varactors' and the junctions'
capacitance, by an amount that depends on Vtune but hardly on the code, so a code with more
bank capacitance pushes less by its own tank capacitance alone. The amplitude is linear in the
code and the supply. The start-up delay is T_enable plus the time that the envelope takes to
grow from 1 mV to 90% of the amplitude at the rate (G_loop - 1) pi f / Q_tank that the
small-signal loop gain sets.

The ``model`` bench fits the parameters at each corner from its own runs, at points that the
comparison never uses. The transformer alone gives L_diff. Whole-circuit runs in oscillation on
the extracted core, kicked from the operating point with en high and measured from 30 ns
after the kick, give C_fixed, C_unit and the varactor curve (code 0 at Vtune 0 and 1.2 V at the
corner's vdd, and the lines through the pushing runs), and the knots (code 0 at Vtune 0.05 V,
code 3 at 0.55 and 1.15 V, and code 7 at 0.65 V, each at vdd 0.5 and 0.6 V). An admittance
sweep and a start-up run from en at code 7 and Vtune 0 V give Q_tank, G_loop and T_enable. The
bench then compares the model with whole-circuit runs at every code at Vtune 0.1, 0.6 and
1.1 V, and at codes 0, 3 and 7 at those Vtune values at vdd 0.5 and 0.6 V.

.. list-table:: Fitted parameters (``signoff run signoff/alcora.toml``, extracted core)
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Parameter
     - tt
     - slow
     - fast
     - Unit, runs
   * - L_diff
     - 6.281
     - 6.283
     - 6.280
     - nH, transformer alone, secondary open, 2.44 GHz
   * - C_fixed
     - 0.5914
     - 0.6368
     - 0.5493
     - pF, oscillation runs
   * - C_unit
     - 27.57
     - 32.17
     - 23.32
     - fF, oscillation runs
   * - C_var_half
     - 23.99
     - 25.09
     - 23.76
     - fF, oscillation runs
   * - V_var_mid
     - 0.524
     - 0.508
     - 0.546
     - V, oscillation runs
   * - V_var_width
     - 0.371
     - 0.357
     - 0.436
     - V, oscillation runs
   * - C_push_0
     - -55.62
     - -62.72
     - -44.02
     - fF/V at V_push_0 = 0.05 V, code 0 at vdd 0.5 and 0.6 V
   * - C_push_1
     - -30.86
     - -33.44
     - -25.86
     - fF/V at V_push_1 = 0.55 V, code 3, same supplies
   * - C_push_2
     - -21.80
     - -23.91
     - -16.89
     - fF/V at V_push_2 = 0.65 V, code 7, same supplies
   * - C_push_3
     - -34.97
     - -38.73
     - -27.17
     - fF/V at V_push_3 = 1.15 V, code 3, same supplies
   * - Amp_fit
     - 1.500
     - 1.378
     - 1.582
     - V peak, oscillation runs, code 3
   * - Amp_per_code
     - -13.4
     - -13.3
     - -14.5
     - mV per code, oscillation runs
   * - Amp_per_volt
     - 3.04
     - 3.07
     - 2.96
     - V/V, runs at vdd 0.5 and 0.6 V
   * - Q_tank
     - 7.86
     - 8.32
     - 7.12
     - admittance, pair off, code 7, Vtune 0 V
   * - G_loop
     - 2.77
     - 2.94
     - 2.45
     - admittance, pair off and on, code 7, Vtune 0 V
   * - T_enable
     - 8.77
     - 10.79
     - 7.86
     - ns, start-up run from en, code 7, Vtune 0 V

The model's start-up delay at code 7 and Vtune 0.1 V, the startup bench's point, is 13.3 ns at
tt, 15.3 ns at slow and 12.7 ns at fast (same run). The startup bench gave 13.0 to 18.1 ns at
slow over its 20 mismatch samples on the extracted core.

Prescaler
---------

``alcora_prescaler`` divides the two clock pins for the synthesizer and for the band-select
search. An hd flip-flop cannot do it at slow: a dfxbp_1 wired as a divide-by-two on clk_p
divides by 4 at ss, 1.62 V, 0 C and 2.348 GHz, because the hd cells' minimum pulse widths at
their slow corner (0.45 and 0.38 ns for dfxtp_1) put their ceiling near 1.2 GHz. The prescaler
is therefore transistor level throughout. Its first stage is a differential master-slave of
clocked CMOS latches, the master written while clk_p is high and the slave while clk_n is high,
so the two clocks see the same load. A TSPC stage is clocked from one phase and would load clk_p
alone, and a current-mode latch pair at 3.3 GHz would need about 0.29 mW in the first stage
alone. Three divide-by-two stages of clocked inverters with
minimum devices follow, each clocked from the stage before. While en is low the writes are off
and every stage is held in one state, with div_p low, div_n high and fb low.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - clk_p, clk_n
     - input
     - the VCO's clock pins
   * - en
     - input
     - 1.8 V enable, as the VCO's
   * - div_p, div_n
     - output
     - the VCO divided by 2, complementary, for the synthesizer's divider
   * - fb
     - output
     - the VCO divided by D = 16, the search's fb_clk
   * - vbuf, vss
     - supply
     - 1.62 to 1.98 V rail and ground

.. list-table:: Prescaler, schematic, two clock buffers from a tank source into the prescaler, every output into an hd clock pin
   :header-rows: 1
   :widths: 40 12 12 12 8 16

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
     - Bench
   * - output periods not exactly divided, input swept 2.0 to 3.32 GHz
     - 0
     - 0
     - 0
     -
     - prescaler_sweep
   * - highest input frequency divided exactly
     - 4.33 or more
     - 3.475
     - 4.33 or more
     - GHz
     - prescaler_sweep
   * - the same over 20 mismatch samples at slow (row at least 3.077)
     -
     - 3.460 to 3.670
     -
     - GHz
     - prescaler_sweep
   * - power at 2.44 GHz (row at most 0.3 at tt)
     - 0.244
     - 0.171
     - 0.325
     - mW
     - prescaler
   * - duty cycle of div_p and div_n
     - 51.1
     - 51.9
     - 50.6
     - %
     - prescaler
   * - skew of div_n against div_p
     - 9.3
     - 15.2
     - 18.3
     - ps
     - prescaler
   * - current with en low and the clocks running
     - 0.18
     - 0.12
     - 0.36
     - uA
     - prescaler

The sweep runs a sine whose frequency rises linearly from 1.9 to 4.3 GHz over 48 ns through
two copies of ``alcora_buffer``, so the prescaler sees the buffers' own edges. Its highest
divided frequency moves in steps of about 30 MHz, one output period of the sweep, and "4.33
or more" means that the sweep ended first. The figures were made with ``signoff sim
signoff/alcora.toml prescaler prescaler_sweep`` at the three corners, the sweep at a 2 ps step.
CI runs the sweep at a 4 ps step, which gave the same highest frequency at slow within 0.3 MHz
on two samples. At the five crossings of ``doc/crossings.rst`` the prescaler divides exactly
from 2.0 to 3.32 GHz, and the highest divided frequency is 3.475 GHz at ``slow_hot`` and
``slow_passives_low`` (whose plane reaches 2.765 GHz, 1.2 times which is 3.318 GHz) and 4.33 GHz
or more at the three fast ones (``signoff sim benches/crossings.toml prescaler_sweep``).

The ``vco`` and ``buffer`` benches, which hold the rows at the clock pins (frequency, duty cycle
and its mismatch, power, buffer settling), carry the prescaler on clk_p and clk_n, on a rail
of its own, with each output into 2 fF (an hd clock pin is 1.5 fF in the Liberty). The other
whole-circuit benches do not, because the tank sees the clock pins only through both inverters
of each buffer. With the prescaler attached the clock at code 3 moved by at most 0.0004% at the
three corners, the duty cycle by at most 0.24 points, and the VCO's power rose by 0.055 mW at
tt, because the buffers drive the prescaler's clock gates (``vco`` bench, extracted, with each
prescaler output into a flip-flop).

Band-select search
------------------

``alcora_band_select`` (``rtl/``, synthesisable SystemVerilog) picks the band code whose tuning
range reaches a synthesizer's target while the loop filter holds Vtune at 0.6 V. It counts the
edges of fb (the VCO over 16) over a window of the reference clock, tries codes by a binary
search, and compares each count with the target through fixed ratios that stand for the
boundaries between neighbouring bands. ``rtl/README.md`` gives its states, the crossing and the
ratio table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk_ref
     - input
     - reference clock, 32 MHz
   * - rst_n
     - input
     - reset, asserted asynchronously and released through a synchroniser in each clock domain
   * - start
     - input
     - a rising edge starts a search, and a new one during a search restarts it
   * - fb_clk
     - input
     - the prescaler's fb, asynchronous to clk_ref
   * - target[11:0]
     - input
     - fb_clk edges, rising and falling, expected over the fine window: round(2 f x 128 / (16 x 32 MHz)), 1220 at 2.44 GHz
   * - band[2:0]
     - output
     - to band0 to band2
   * - hold
     - output
     - high while searching, when the loop filter must hold Vtune at 0.6 V
   * - done
     - output
     - the search has ended and band is valid; rises once a search and stays high until the next start
   * - out_of_range
     - output
     - the target lies beyond an end of the plane, and band is the nearer end code

After reset, band is 3 and hold, done and out_of_range are low. A count in a window T resolves
D / 2T of VCO frequency, because both edges of fb_clk are counted: 16 MHz in the 0.5 us coarse
window and 2 MHz in the 4 us fine window. The count crosses into clk_ref only after it has
stopped: the window's gate enters the fb_clk domain through two flops and returns through two
more as an acknowledge, and the count is read once the acknowledge has fallen. If fb_clk stops,
the count reads as zero and the search ends with done and out_of_range.

.. list-table:: Search timing at 32 MHz
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - Cycles
     - Time
   * - start synchronised and detected
     - 3
     - 94 ns
   * - wait after each band change
     - 5
     - 156 ns
   * - coarse count, three of them
     - 16 each, and about 4 to read
     - 0.5 us each
   * - fine count at the coarse result
     - 128, and about 4 to read
     - 4 us
   * - a second fine count, only when the result moves to code 0 or 7
     - 128, and about 4 to read
     - 4 us
   * - final band wait, then hold falls and done rises
     - 5
     - 156 ns

The coarse binary search ends within one code of the right one, because a coarse count's error
of 1.5 edges (24 MHz) is less than the least fall of 40 MHz from one code to the next. The
fine count then keeps that code or moves one code up or down. A boundary must lie where both
neighbouring bands reach with Vtune 0.2 to 1.0 V. At slow that range is 9.6 to 14.2 MHz wide,
and held at a fixed ratio to a band's count at all three corners it is 0.17 to 0.29% of the
count either way of the ratio chosen, at least 3.8 MHz. The fine count's error of one edge and
the target's rounding of half an edge together stay within 3 MHz. The ratios were set at the
middle of those ranges from the model fits at tt, slow and fast (``make model-fit``).

A search takes 6.9 us, or 11.1 us when the result moves to an end code and is counted again,
against the limit of 20 us (rows ``band_select_time_model`` at each corner and
``band_select_time`` over the ``logic`` bench). The goal of 5 us is not reached, because the fine
count needs 4 us for its 2 MHz, and stays a stretch row. The plane falls by 0.36 to 0.44 MHz per degree as the die warms, which the loop
follows with a higher Vtune. After a search for any target from 2.400 to 2.480 GHz the die may
warm by at least 20 C at slow, 28 C at tt and 31 C at fast before the loop needs more than
1.1 V, and cool by at least 20 C before it needs less than 0.1 V (``model`` bench, each
corner's fit, at 0.44 MHz per degree). A synthesizer whose die moves further while locked should
search again.

.. list-table:: Search verification
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Figure
     - tt
     - slow
     - fast
     - Source
   * - targets 2.400 to 2.480 GHz (1 MHz steps) the chosen band cannot reach with Vtune 0.2 to 1.0 V (row at most 0)
     - 0
     - 0
     - 0
     - model
   * - least Vtune margin to 0.2 or 1.0 V
     - 0.116
     - 0.098
     - 0.071
     - model
   * - longest search (us)
     - 6.89
     - 6.89
     - 6.92
     - model
   * - results that differ between Icarus and Verilator
     - 0
     - 0
     - 0
     - model

The model figures come from the ``model`` bench's search, run in Icarus and in Verilator around
the real-number model fitted at each corner, with a behavioural divide-by-16 whose starting
phase is drawn from a fixed seed (``python3 rtl/search.py`` on the parameters of ``make
model-fit``). The ``logic`` bench runs the search in Icarus on hand-written band tables: both
edges of every overlap in the tt, slow, fast, zero-overlap, uneven and gap tables, targets beyond
each end of the plane, and fb_clk stopped through a search. Two of its 106 cases miss: the edges
beside the gap table's gap between codes 4 and 5, because a fixed ratio places the boundary
inside the gap. A gap does not occur in this design's plane, and the cases stay in as listed
misses. Every restart by a second start or by a reset at eight points of a search ends with
done risen once on a band that reaches the second target, no output is unknown after reset
(row ``band_select_reset``), and a counting window one cycle late is caught by row
``band_select_nominal`` (planted fault).

The search was laid out on sky130_fd_sc_hd by OpenROAD-flow-scripts (``make flow``, ``flow/``),
repaired at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, with
fb_clk constrained at 1.2 times the plane's highest frequency over 16 (4.778 ns) and asynchronous
to clk_ref. The ``flow`` bench times the routed design with OpenSTA one corner at a time, with
the routed parasitics and a 5% derate. The flow's LVS step fails as installed and was not run.

.. list-table:: Routed search, ``flow`` bench
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Unit
   * - worst setup slack (slow corner)
     - 0.494
     - ns
   * - worst hold slack (fast corner)
     - 0.130
     - ns
   * - routing, DRC, antenna, slew, capacitance and fanout violations
     - 0
     -
   * - cells, without taps and fill
     - 1728
     -
   * - cell area
     - 14604
     - um2
   * - targets missed, restarts failed and outputs unknown after reset, routed netlist in the logic testbench
     - 0
     -

The search was also closed around the transistor VCO. The ``closed_loop`` bench runs the RTL
through ngspice's d_cosim in Icarus around the whole circuit on the extracted core, with Vtune
held at 0.6 V, the band pins driven from the search and fb_clk taken from the prescaler's
transistor fb output. To fit a run of about 2.6 us, clk_ref runs at 128 MHz with 32 and
128-cycle windows (0.25 and 1 us, against the product's 0.5 and 4 us) and a 9-cycle (70 ns)
wait after a band change, within which a band change at slow settles to 0.1% (``make
band-step-long``). The targets lie 15 MHz or more from every boundary of the model fitted at the
corner, so that the shorter windows' resolution cannot move the choice. The clock is read 150 ns
after done, still at Vtune 0.6 V, so it differs from the target by up to the band's reach.

.. list-table:: Search around the whole circuit, extracted core, ``make closed-loop``
   :header-rows: 1
   :widths: 12 16 16 16 22 18

   * - Corner
     - Target (GHz)
     - Code chosen
     - Code of the model
     - Clock at Vtune 0.6 V (GHz)
     - Search (us)
   * - tt
     - 2.400
     - 4
     - 4
     - 2.4043
     - 2.30
   * - tt
     - 2.445
     - 3
     - 3
     - 2.4524
     - 2.29
   * - tt
     - 2.495
     - 2
     - 2
     - 2.5037
     - 2.29
   * - slow
     - 2.400
     - 2
     - 2
     - 2.4063
     - 2.31
   * - slow
     - 2.455
     - 1
     - 1
     - 2.4631
     - 2.31
   * - slow
     - 2.510
     - 0
     - 0
     - 2.5246
     - 2.31
   * - fast
     - 2.420
     - 6
     - 6
     - 2.4233
     - 2.31
   * - fast
     - 2.460
     - 5
     - 5
     - 2.4652
     - 2.29
   * - fast
     - 2.503
     - 4
     - 4
     - 2.5095
     - 2.29

Every search chose the model's code, with out_of_range low. These runs took an 8 ps step,
about 16 CPU minutes each. The tt rows come from the bench run at tt with all three targets
(``signoff sim``), and the slow and fast rows from ``make closed-loop`` at those corners. Row
``band_select_closed_loop`` runs the target near 2.44 GHz at tt in CI at a 16 ps step with
ngspice's KLU solver, which took 848 s of CPU against 1068 s with the default Sparse 1.3 in two
runs of the bench at tt side by side on the machine of the last CI, and reads the clock about
0.09% lower (2.4502 against 2.4524 GHz at 2.445 GHz, code 3 both times). ``make closed-loop`` now runs the three targets at that step.

Quadrature pair
---------------

``alcora_qvco`` is two of the single core's drawn cores in one cell (``alcora_qcore``), each on
its own transformer, with one tank bias and one gate bias for both and four clock buffers. Each
core's gates take the other core's drains through a 9.2 x 9.2 um MIM capacitor and a 415 ohm
resistor, I's as they are and Q's crossed, so that I leads Q by 90 degrees. The resistor lags
the coupled signal by about 48 degrees, which makes the pair lock in that sense only. The hand
analysis is in ``doc/quadrature.rst``.

.. list-table::
   :header-rows: 1
   :widths: 22 12 18 48

   * - Pin
     - Direction
     - Range
     - Function
   * - vdd, vbuf, vss, en, band0 to band2, vtune, iref
     -
     -
     - as on ``alcora_vco``, shared by both cores
   * - clk_i_p, clk_i_n
     - output
     - 1.8 V CMOS
     - I clocks in antiphase, each to one sky130_fd_sc_hd__dfxtp_1 clock pin and one input of
       a prescaler
   * - clk_q_p, clk_q_n
     - output
     - 1.8 V CMOS
     - Q clocks, a quarter period after I, loaded as the I clocks

The two transformers must be placed with their centres at least 400 um apart, mirrored about
the axis between the cores (each transformer on the outer side of its core), so that the
coupling k between facing primary halves stays within 0.002. Every row below runs at
k = 0.002.

.. list-table:: Quadrature pair, extracted pair, code 3 and Vtune 0.6 V unless stated, every clock pin with an hd flip-flop clock pin and a prescaler on I and on Q, the band rows with a copy of the prescaler's input load in its place and the model row with the flip-flop pins alone (``signoff run signoff/alcora_qvco.toml`` in a clean-clone CI)
   :header-rows: 1
   :widths: 40 12 12 12 8 16

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
     - Row
   * - phase of I ahead of Q at the clock pins (89 to 91)
     - 89.84
     - 89.58
     - 89.99
     - deg
     - qvco_phase
   * - phase of I ahead of Q at the tanks
     - 89.96
     - 89.89
     - 90.06
     - deg
     - qvco_phase
   * - amplitude of I over Q, less one (within 2)
     - -0.51
     - -0.51
     - -0.55
     - %
     - qvco_amplitude
   * - frequency
     - 2.398
     - 2.304
     - 2.499
     - GHz
     - qvco_phase
   * - duty cycle, least and largest of the four clocks (45 to 55)
     - 49.18, 49.19
     - 50.41, 50.42
     - 49.40, 49.42
     - %
     - qvco_duty_least, qvco_duty_largest
   * - power, both cores, bias and four buffers (at most 8, goal 6)
     - 7.74
     - 6.52
     - 9.33
     - mW
     - qvco_power at tt
   * - lowest frequency, all codes at Vtune 0.1 and 1.1 V (at most 2.40)
     - 2.203
     - 2.105
     - 2.308
     - GHz
     - qvco_band_low
   * - highest frequency, all codes at Vtune 0.1 and 1.1 V (at least 2.48)
     - 2.588
     - 2.497
     - 2.683
     - GHz
     - qvco_band_high
   * - least overlap of adjacent bands (above 0)
     - 23.2
     - 17.9
     - 29.2
     - MHz
     - qvco_band_overlap
   * - largest oxide voltage of the pairs, couplings, varactors and off switches (at most 1.8)
     - 1.50
     - 1.49
     - 1.49
     - V
     - qvco_oxide
   * - phase after kicks with Q behind I and with Q ahead, lesser of the two (I leads)
     -
     - 89.87
     -
     - deg
     - qvco_rotation
   * - start-up to 90% from en, slower of the two runs (at most 250)
     -
     - 56.1
     -
     - ns
     - qvco_startup
   * - phase noise at 1 MHz against the single core, Leeson (at most 3)
     - -0.72
     -
     -
     - dB
     - qvco_phase_noise
   * - model frequency against the pair's transistor runs (at most 1)
     - 0.039
     - 0.063
     - 0.041
     - %
     - qmodel_agreement

The power at tt splits into 5.8 mW for both cores from vdd and 1.85 mW from vbuf, of which the
four buffers take most. The 6 mW goal is not reached. At fast the pair takes 9.3 mW, which no row
limits.

Over 20 mismatch samples at slow (row ``qvco_phase_samples``, 87 to 93 degrees, goal 89 to 91)
the phase at the clock pins lies between 88.90 and 92.18 degrees, with sigma 0.90 degrees, and
the tanks' phase between 89.36 and 91.63 degrees, with sigma 0.53 degrees. The buffers add more
to the error than the tanks do. The 1 degree goal holds for 16 of the 20 samples. The amplitude
of I over Q lies between -0.75 and -0.26% (row ``qvco_amplitude_samples``, within 2%).

.. image:: qvco_phase_histogram.png

The histogram is drawn by ``doc/qvco_histogram.py`` from the samples of that run, copied to the
folder that ``make qvco-mismatch`` writes.

The phase-noise row takes each tank's Leeson figure at the pair's frequency with the tank's Q
at the pair's offset from its own resonance, Q cos^2(phi), less 3 dB for the two tanks locked
together, against the single core's tank figure at the same corner. The tank's own resonance
is where the I core oscillates alone with the Q tank held (2.356 GHz at tt), because the
small-signal admittance of a tank whose devices do not swing resonates about 2.7% higher. The
pair runs 1.8% above it (phi = 10.5 degrees), and its tank Q with the pair off is 5.1 against
the single core's 8.3, because the coupling resistors dissipate. The pair's estimate is
-121.46 dBc/Hz against the single core's -120.74 dBc/Hz. Like the single core's tank figure,
neither counts the lines into the tank, which the single core's ``phase_noise_total`` row adds.

The coupling k between the transformers moves tank loss from one tank to the other, which
shows as an amplitude difference, and the buffers turn that into a phase shift at the clock
pins. At tt the amplitude row (within 2%) fails for k between 0.006 and 0.01 in either sense, and the
clock-pin phase row (89 to 91 degrees) between 0.01 and 0.02. At slow the buffers turn the same amplitude
difference into about twice the phase, and the first drawn pair's samples at k = 0.004 reached
86.98 degrees, so the datasheet allows k = 0.002.

.. list-table:: Pair at tt over the transformers' coupling k, extracted pair (``make qvco-k``)
   :header-rows: 1
   :widths: 16 28 28 28

   * - k
     - phase at the clock pins (deg)
     - phase at the tanks (deg)
     - amplitude of I over Q, less one (%)
   * - -0.02
     - 91.31
     - 90.23
     - 4.87
   * - -0.01
     - 90.69
     - 90.15
     - 2.40
   * - -0.006
     - 90.42
     - 90.10
     - 1.43
   * - -0.004
     - 90.28
     - 90.07
     - 0.94
   * - -0.002
     - 90.14
     - 90.03
     - 0.46
   * - 0
     - 89.99
     - 90.00
     - -0.03
   * - 0.002
     - 89.84
     - 89.96
     - -0.51
   * - 0.004
     - 89.69
     - 89.92
     - -0.99
   * - 0.006
     - 89.54
     - 89.88
     - -1.48
   * - 0.01
     - 89.23
     - 89.78
     - -2.44
   * - 0.02
     - 88.40
     - 89.52
     - -4.84

``make qvco-plane`` runs the pair at every code at Vtune 0.1, 0.6 and 1.1 V at the three
corners, at a 16 ps step with each prescaler replaced by a copy of its input load, as the band
bench does. Adjacent bands overlap by at least 23.2 MHz at tt, 17.9 MHz at slow and 29.2 MHz at
fast. At Vtune 0.6 V the frequency still moved by up to 0.03% between the two halves of the
16 to 30 ns window, against 30 ppm at 0.1 and 1.1 V. The tanks' phase stayed within 89.77 to
90.10 degrees over the plane, the largest oxide voltage was 1.50 V and the largest voltage
across a coupling capacitor 0.61 V.

.. list-table:: Pair's clock by code (GHz) at Vtune 0.1, 0.6 and 1.1 V, extracted pair (``make qvco-plane``)
   :header-rows: 1
   :widths: 10 30 30 30

   * - Code
     - tt
     - slow
     - fast
   * - 0
     - 2.4997, 2.5467, 2.5876
     - 2.4127, 2.4598, 2.4966
     - 2.5918, 2.6378, 2.6827
   * - 1
     - 2.4502, 2.4942, 2.5325
     - 2.3602, 2.4045, 2.4384
     - 2.5446, 2.5884, 2.6305
   * - 2
     - 2.4032, 2.4450, 2.4807
     - 2.3110, 2.3528, 2.3842
     - 2.5000, 2.5421, 2.5814
   * - 3
     - 2.3589, 2.3986, 2.4320
     - 2.2649, 2.3043, 2.3335
     - 2.4576, 2.4980, 2.5349
   * - 4
     - 2.3172, 2.3550, 2.3864
     - 2.2215, 2.2590, 2.2862
     - 2.4176, 2.4564, 2.4913
   * - 5
     - 2.2773, 2.3133, 2.3428
     - 2.1803, 2.2160, 2.2414
     - 2.3792, 2.4163, 2.4497
   * - 6
     - 2.2395, 2.2739, 2.3017
     - 2.1415, 2.1755, 2.1993
     - 2.3428, 2.3783, 2.4100
   * - 7
     - 2.2035, 2.2364, 2.2627
     - 2.1046, 2.1370, 2.1594
     - 2.3079, 2.3419, 2.3721

The pair's model (``model/alcora_qvco.sv``) takes the single core's tank equation with its own
fitted capacitances, multiplies the frequency by (1 + F_offset) and puts Q's edges a quarter
period plus Phase_error behind I's. The ``qmodel`` bench fits them at each corner from eight of
the pair's own runs and compares the model with two runs that the fit did not use. ``make
qmodel-fit`` gave an offset of 1.95% at tt, 1.64% at slow and 2.27% at fast, and a phase error at
the clock pins of -0.22, -0.45 and -0.13 degrees.

The band-select search was run on the pair's fitted plane with its boundaries unchanged (``make
qvco-search``, which puts each corner's pair fit into the single model's parameters with
``model/pair_plane.py``). Over the 81 targets from 2.400 to 2.480 GHz it picks a band at every
corner that reaches the target within Vtune 0.2 to 1.0 V, with no target out of range and
Icarus and Verilator agreeing, so the search's tables hold for the pair. The least margin to
that window is 32 mV at tt, 82 mV at slow and 86 mV at fast, against 116, 98 and 71 mV for the
single core, and the longest search is 11.1 us at slow.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Block
     - Area (um2)
     - Source
   * - alcora_core
     - 8117
     - drawn, 59.9 x 135.6 um (``signoff run signoff/alcora_core.toml``)
   * - alcora_qcore
     - 24374
     - drawn, two cores and their coupling (``signoff run signoff/alcora_qcore.toml``)
   * - alcora_bias
     - 13168
     - estimated from its devices (``python3 doc/block_area.py``)
   * - alcora_tank_bias
     - 2738
     - estimated from its devices
   * - alcora_vvar_buffer
     - 2492
     - estimated from its devices
   * - alcora_buffer, each of two
     - 588
     - estimated from its devices
   * - alcora_prescaler
     - 230
     - estimated from its devices
   * - alcora_band_select
     - 14604
     - cell area of the routed search on sky130_fd_sc_hd, in a 49818 um2 die at 30% utilisation (``flow`` bench)
   * - alcora_xfmr
     -
     - lumped model, not drawn

The estimate sums each device's drawn size with the spacing that the kit's generators put
around it, and scales the sum by the drawn core's ratio of cell area to the same sum of its
own devices (1.018). The bias block is mostly its 22 pF bypass, twelve 30 x 30 um MIM
capacitors.

.. image:: alcora_core_layout.png
