Alcora 2.44 GHz low-supply LC VCO
=================================

Alcora is a voltage-controlled LC oscillator for the 2.4 GHz synthesizer of a wireless
microcontroller, on SKY130. Its core runs from a 0.5 to 0.6 V rail. A cross-coupled
nfet_01v8_lvt pair has its drains on the primary of a transformer, centre-tapped to the core
rail, and its sources on a coupled secondary, centre-tapped to ground, so the sources swing
below ground in phase with the drains and the tank swings beyond the rail with no current
source. A diode-connected replica fed from a 50 uA reference biases the pair's gates. The tank
is tuned by MOS varactors from 0.1 to 1.1 V and by a 3-bit binary bank of MIM capacitors. Two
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
       currents and holds clk_p and clk_n low.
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
off nodes start from 0 V at every enable.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Wait to a clock within 0.05% of its settled value
     - tt
     - slow
     - fast
     - Bench
   * - after en, reference flowing before en (ns)
     - 114
     - 121
     - 110
     - settle
   * - after en, reference rising with en (ns)
     - 102
     - 111
     - 97
     - settle_cold
   * - after a band change with en held, longest of 3 to 4, 4 to 0, 0 to 7 and 7 to 0 (ns)
     - 107
     - 124
     - 82
     - band_step

A synthesizer should wait 150 ns after en and after each change of the band code before it
counts the clock. The figures are extracted, at code 3 and Vtune 0.6 V for en, from ``signoff
run signoff/alcora.toml``. The settled value is the clock 500 to 520 ns after en, and 180 to
200 ns after a band change. Rows hold the clock 230 to 250 ns after en within 0.05% of its
settled value (at most 0.011% at slow) and the band-change wait at 250 ns. The slowest band
change is one that turns bank units off, because their off nodes charge from 0 V to the
off-node bias through 200 kohm. ``make settle-long`` carries the tt run on to 2 us after en, and there the
clock stayed at 2.453495 GHz within 0.0001% from 230 ns to 2 us (extracted core).

Electrical characteristics
--------------------------

Unless a run is named, the figures come from ``signoff run signoff/alcora.toml``, which CI
makes, and its benches at the three corners. Min and max are the least and largest of the
three corners, and typ is tt.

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
     - 2.240
     - 2.349
     - GHz
     - extracted
     - tune
   * - highest frequency, all codes at Vtune 0.1 to 1.1 V
     - 2.564
     - 2.661
     - 2.761
     - GHz
     - extracted
     - tune
   * - least overlap of adjacent bands
     - 15.4
     - 20.8
     - 26.9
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
     - 13.5
     -
     - 16.9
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
     - 50.2
     - 50.2
     - 50.4
     - %
     - extracted
     - vco
   * - duty cycle at clk_p and at clk_n, 20 mismatch samples at slow
     - 49.8
     -
     - 50.8
     - %
     - extracted
     - vco
   * - power, core, bias and buffers
     - 2.57
     - 3.12
     - 3.91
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
     - 0.70
     - uA
     - extracted
     - settle
   * - largest oxide voltage of the pair, varactors and off switches
     - 1.54
     - 1.56
     - 1.56
     - V
     - extracted
     - tune
   * - lowest source voltage
     - -0.246
     - -0.237
     - -0.219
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
   * - phase noise at 1 MHz, Leeson estimate
     - -121.2
     - -120.7
     - -119.8
     - dBc/Hz
     - extracted
     - noise
   * - model frequency error, 24 points and codes 0, 3 and 7 at both supply ends
     - MODEL_ERR_MIN
     - MODEL_ERR_TT
     - MODEL_ERR_MAX
     - %
     - model against extracted
     - model

The phase noise is an estimate, not a simulation of the oscillator's noise. ngspice has no
periodic noise analysis, so the noise factor is taken from ``.noise`` at the bias point,
referred to a current across the tank, and combined with the loaded tank's Q and its power in
Leeson's formula. The oxide stress was also run at fast and 0 C, where the swing is largest
(1.60 V, row ``oxide_stress_cold``), and the bands' bottom there is 2.372 GHz (row
``tuning_low_cold``). The crossings were recorded with the tank bias of an earlier design and
were not run again. ``doc/crossings.rst`` records the other crossings of the ranges.

Tuning
------

The plots in this datasheet, apart from the layout, are generated by ``doc/plots.py``
(``make plots``) from the runs of ``make model-fit`` and ``make model-sweep``.

.. image:: tuning.png

The figure shows the model's tuning curves with each corner's fitted parameters over the
transistor runs of the ``model`` bench. The model's curves pass within
0.1% of every transistor point, fitted or compared. ``make model-sweep`` runs the model over
every code at Vtune 0 to 1.2 V in 10 mV steps, with each corner's parameters, and the table
gives its Kvco over the specified 0.1 to 1.1 V, as the mean slope and the least and largest
slope of a 10 mV step. The bands meet with at least 14.9 MHz of overlap (slow),
20.1 MHz at tt and 25.5 MHz at fast, and the plane spans 2.136 to
2.566 GHz at slow and 2.348 to 2.763 GHz at fast.

.. list-table:: Kvco in MHz/V, mean (least to largest), model (``make model-sweep``)
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - tt
     - slow
     - fast
   * - 0
     - 92 (49 to 122)
     - 88 (39 to 122)
     - 95 (48 to 124)
   * - 1
     - 86 (46 to 114)
     - 81 (36 to 113)
     - 90 (45 to 116)
   * - 2
     - 80 (43 to 106)
     - 76 (33 to 106)
     - 84 (42 to 110)
   * - 3
     - 75 (41 to 100)
     - 71 (31 to 99)
     - 80 (40 to 103)
   * - 4
     - 71 (38 to 94)
     - 66 (29 to 92)
     - 75 (38 to 98)
   * - 5
     - 67 (36 to 89)
     - 62 (27 to 87)
     - 71 (36 to 93)
   * - 6
     - 63 (34 to 84)
     - 59 (26 to 82)
     - 68 (34 to 88)
   * - 7
     - 60 (33 to 79)
     - 55 (24 to 77)
     - 64 (33 to 84)

The transistor sweep of code 3 (``make sweep``, extracted core, Vtune 0.1 to 1.1 V in 0.1 V
steps) gave 2.411 to 2.487 GHz at tt, 2.312 to 2.384 GHz at slow and 2.514 to 2.595 GHz at
fast, with slopes of 36 to 99 MHz/V, against 41 to 100 MHz/V from the model's 10 mV steps at
tt. The slope is largest near the middle of the varactors' curve (0.56 to 0.63 V).

Pushing
-------

.. image:: pushing.png

The frequency rises with the core supply. The model's pushing at Vtune 0.6 V
(``make model-sweep``, vdd 0.45 to 0.65 V in 10 mV steps, slope between 0.5 and 0.6 V) is 73,
68 and 63 MHz/V at codes 0, 3 and 7 at tt, 70, 65 and 60 MHz/V at slow, and 67, 63 and
59 MHz/V at fast. It is fitted from code 3 alone, at Vtune 0.35 and 0.85 V, where the
transistor runs gave 2.6 to 3 times more pushing at the lower voltage (4.04 against 1.51%/V at
tt). Codes 0 and 7 at both supply ends are among the compared points, and the model stays
within 0.1% of the transistors there.

Start-up
--------

.. image:: startup.png

The waveform is the ``model`` bench's start-up run at tt, code 3 and Vtune 0.35 V, from a 1 mV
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

.. list-table:: Fitted parameters (``make model-fit``, extracted core)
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
     - 0.5896
     - 0.6351
     - 0.5470
     - pF, oscillation runs
   * - C_unit
     - 27.77
     - 32.47
     - 23.57
     - fF, oscillation runs
   * - C_var_half
     - 26.75
     - 27.16
     - 25.76
     - fF, oscillation runs
   * - V_var_mid
     - 0.588
     - 0.562
     - 0.631
     - V, oscillation runs
   * - V_var_width
     - 0.488
     - 0.441
     - 0.516
     - V, oscillation runs
   * - K_push_low
     - 4.04
     - 4.00
     - 3.71
     - %/V at Vtune 0.35 V, code 3 at vdd 0.5 and 0.6 V
   * - K_push_high
     - 1.51
     - 1.56
     - 1.22
     - %/V at Vtune 0.85 V, code 3 at vdd 0.5 and 0.6 V
   * - Amp_fit
     - 1.501
     - 1.375
     - 1.587
     - V peak, oscillation runs, code 3
   * - Amp_per_code
     - -15.3
     - -14.8
     - -16.8
     - mV per code, oscillation runs
   * - Amp_per_volt
     - 3.07
     - 3.09
     - 2.99
     - V/V, code 3 at vdd 0.5 and 0.6 V
   * - Q_tank
     - 8.68
     - 9.27
     - 7.81
     - admittance, pair off
   * - G_loop
     - 3.29
     - 3.54
     - 2.88
     - admittance, pair off and on
   * - T_enable
     - 7.80
     - 9.60
     - 6.91
     - ns, start-up run

The model's start-up delay at code 7 and Vtune 0.1 V, the startup bench's point, is 11.7 ns at
tt, 13.5 ns at slow and 11.0 ns at fast (``make model-fit``). The startup bench gave 13.4 to
17.1 ns at slow over its 20 mismatch samples on the extracted core.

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
   * - alcora_bias
     - 13168
     - estimated from its devices (``python3 doc/block_area.py``)
   * - alcora_tank_bias
     - 1190
     - estimated from its devices
   * - alcora_buffer, each of two
     - 588
     - estimated from its devices
   * - alcora_xfmr
     -
     - lumped model, not drawn

The estimate sums each device's drawn size with the spacing that the kit's generators put
around it, and scales the sum by the drawn core's ratio of cell area to the same sum of its
own devices (1.018). The bias block is mostly its 22 pF bypass, twelve 30 x 30 um MIM
capacitors.

.. image:: alcora_core_layout.png
