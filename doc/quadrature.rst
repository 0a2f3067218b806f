Quadrature pair: hand analysis
==============================

The pair (``alcora_qvco``) is two copies of the single core, each with its own transformer,
sharing one tank bias and one gate bias. Each core's gates take, beside the opposite drain of
their own core through the 400 fF coupling capacitor, the other core's drains through a smaller
capacitor and a series resistor. I's gates take Q's drains as they are and Q's gates take I's
drains crossed, so that I leads Q by 90 degrees. The figures below are hand estimates unless a
run is named. The exploration runs were schematic runs of the pair at tt, code 3 and Vtune
0.6 V, with the drawn single core's extraction inside and the coupling capacitor and resistor as
bench parameters. They were not kept in the project. The rows' figures come from
``signoff run signoff/alcora_qvco.toml`` on the drawn pair's extraction.

Choice of coupling
------------------

Three ways of coupling were weighed against the 8 mW row. Each single core draws 4.0 mA from
0.55 V (2.2 mW, ``vco`` bench at tt), and four buffers with the bias take about 2 mW, so the two
cores may add little current between them.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Coupling
     - For
     - Against
   * - coupling pairs in parallel with each core's pair
     - the textbook P-QVCO, with the published forms
     - a tail-less coupling pair draws m times the core current at the same gate bias, about
       1 mW at m = 0.44, and it starts either way without a phase shift
   * - capacitive source degeneration of the coupling pairs
     - a lead of up to 90 degrees, one sense of rotation, the tanks at resonance
     - the degenerated sources need their own bias, which a 0.5 V rail has no headroom for,
       and the coupling pairs still draw current
   * - capacitors into the existing pairs' gates
     - no added current, and the gate already sums two signals
     - the coupling branch loads the tank, and a plain capacitor starts either way

The pair couples through the gates. The coupled signal then passes through the same transistors
as the core's own, so the published forms for the parallel pair hold with m as the ratio of the
two gate capacitors.

Coupling ratio, lag and offset
------------------------------

The coupling capacitor is 9.2 x 9.2 um (about 175 fF) against the core's own 400 fF, so
m = 175 / 400 = 0.44. A 415 ohm resistor in series with it lags the coupled signal by
arctan(2 pi f R C) = arctan(1.53e10 x 415 x 175e-15), about 48 degrees.

With a lag, the two senses of rotation need different conductance from the cores. In the sense
that the coupling's cross sets, the in-phase part of the coupled current, m sin(48) = 0.33 of
the core's own, adds to the negative conductance, and in the other sense it subtracts. The
favoured sense runs above the tanks' resonance, where the tank's phase cancels the coupling's
quadrature part, tan(phi) = m cos(48) = 0.29, so phi is about 16 degrees. The resistor also
dissipates, and the tank's Q with the pair off falls from 8.3 in the single core to 5.1 in the
pair (``qvco_noise`` bench at tt). The offset, tan(phi) / 2Q, is then about 2.9%. The pair's
model and noise benches measure 1.8 to 1.9% at tt against the I core running alone with the Q
tank held.

The coupling branch in series with the gate also loads each side of the tank, which lowers the
frequency by about as much as the offset raises it. At tt the pair runs at 2.398 GHz at code 3
and Vtune 0.6 V against the single core's 2.454 GHz. Its plane covers 2.105 to 2.497 GHz at slow
and 2.308 to 2.683 GHz at fast, so it still spans 2.40 to 2.48 GHz. With 250 ohm the lag was
smaller, the pair ran 0.5% lower, and the top of the plane at slow stopped at 2.473 GHz.

Phase and amplitude error from mismatch
---------------------------------------

A relative difference d between the two tanks' resonances is taken up by each tank running at
its own phase, and the coupling must supply the difference. To first order the quadrature
error is

    e = Q d / (m cos(48)),

which is 5.1 x 0.001 / 0.29 = 0.018 rad, 1.0 degree, per 0.1% of mismatch. An exploration run
with 2.2 fF differential added to the Q tank (0.32% of its capacitance, 0.16% of its frequency)
read 2.5 degrees at the tanks, 1.6 degrees per 0.1%, with an amplitude error of 0.1%. The
first-order form underestimates the error by a factor of 1.6, because the cores limit their
swing by triode, which turns the amplitude difference into a phase difference as well.

The single core's frequency varies with sigma 0.116% over 20 samples at tt. Two cores with
independent tank biases would differ with sigma 0.164%, and the largest of 20 samples would lie
near 2.2 sigma, about 0.36%, or 5.7 degrees at 1.6 degrees per 0.1%. The 20 samples of the
drawn pair at slow read far less: the tanks' phase has sigma 0.53 degrees and the clock pins'
0.89 degrees, with the worst sample 2.2 degrees from 90 at the clock pins. The shared tank bias
removes the difference between two varactor bias buffers, and the tanks' sensitivity at slow is
lower than the exploration run's at tt. These two parts were not measured apart. Four
independently mismatched buffers now add more to the error at the clock pins than the tanks do.

Costs of the 3 degree row
-------------------------

The exploration runs sized the coupling. Each adds 2.2 fF across the Q tank.

.. list-table::
   :header-rows: 1
   :widths: 34 18 14 34

   * - Coupling
     - Error per 0.1%
     - Power
     - Result
   * - 8 x 8 um, 250 ohm, a tank bias for each core
     - 2.8 degrees
     - 7.7 mW
     - samples at slow 86.98 to 91.87 degrees (drawn pair, k = 0.004), and the top of the
       plane at slow at 2.473 GHz
   * - 10 x 10 um, 200 ohm, a tank bias for each core
     - 1.5 degrees
     - 8.35 mW
     - over the 8 mW row
   * - 14 x 14 um, 300 ohm, a tank bias for each core
     - 0.81 degrees
     - 9.45 mW
     - over the 8 mW row, and 8.83 mW with the reference current cut to 35 uA, because the
       cores' current follows their swing more than their bias
   * - 7.6 x 7.6 um, 415 ohm, a tank bias for each core
     - 2.5 degrees
     - 7.96 mW
     - band met, samples at slow 86.15 to 91.67 degrees (drawn pair)
   * - 9 x 9 um, 415 ohm, one tank bias
     - 1.6 degrees
     - 7.54 mW
     - the second varactor bias buffer's 0.6 mW buys the coupling, and the drawn pair (9.2 um)
       meets every row
   * - 14 x 14 um with no lag
     - 0.39 degrees
     - 7.63 mW
     - starts in either sense, and runs 12% below the single core, out of the band
   * - larger tank units
     - sigma over the square root of the area
     - none
     - 3.4 times less mismatch needs 12 times the capacitor area and so the capacitance, which
       at 2.44 GHz needs a twelfth of the inductance and far more current for the swing
   * - a quadrature trim (a few capacitor bits on one tank)
     - set per die
     - none
     - an image-rejection measurement and a stored code per die, not built

The 1 degree goal over the samples is not reached. It would need about three times the
coupling, which the power row does not allow, or a quadrature trim.

Sense of rotation
-----------------

A plain capacitor into the gates (no resistor) gave both senses from the exploration runs'
kicks for capacitors of 10 um and more: a kick that started Q ahead of I locked at -90 degrees
and stayed there for 150 ns. Resistors of 50 and 100 ohm did not change that. At 200 ohm and
more, kicks of either sign ended at +90 degrees within a few tens of nanoseconds. The lag costs
current, because the resistor dissipates in the coupling branch. The ``qvco_rotation`` row
starts the pair from en at slow with 1 mV kicks of either sign.

Coupling between the transformers
---------------------------------

Magic extracts no inductance, so the mutual inductance between the two transformers is a
coupling k between facing primary halves in ``alcora_xfmr_pair``. With the halves at 2 nH and
their own coupling 0.5, the coupling between the two differential windings is 2k x 2 / 6, about
0.67k. A mutual inductance between tanks in quadrature adds a voltage in phase with the other
tank's current, so it moves about kQ of the tank conductance from one tank to the other. At
k = 0.002 and Q = 5 that is 1%, which appears as an amplitude error of about 0.5% and, through
the buffers' delay, as a phase shift at the clock pins. The rows run at k = 0.002, the largest
the datasheet allows, and ``make qvco-k`` runs k from -0.02 to 0.02.

For two coplanar windings of mean radius a and n turns, with centres d apart, the mutual
inductance is about n^2 mu0 pi a^4 / (4 d^3). For the primary (about 3 turns at a mean radius of
80 um) and k = 0.002 (0.0013 between the differential windings, 8 pH), d comes out at about
360 um. The pair is therefore specified with the transformers' centres at least 400 um apart,
mirrored about the axis between the cores, which places each transformer on the outer side of
its core. A figure-eight winding would lower k further.

Phase noise
-----------

The Leeson estimate uses the tank's Q at the pair's offset, Q cos^2(phi), which at 16 degrees
costs 40 log10(1 / cos(16)), 0.7 dB. Two tanks locked together average their noise, which gains
3 dB. The coupling resistors lower the tank's Q with the pair off from 8.3 to 5.1, and the
estimate follows from the noise current, loss and swing that the bench measures with them. The
``qvco_phase_noise`` row compares the pair's estimate with the single core's in one bench and
reads 0.72 dB in the pair's favour at tt, with the pair 1.8% above the I core running alone
(phi = 10.5 degrees).
