Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan. They worked concrete cases by hand, and one of them also ran a trial
netlist of the plan (not a project netlist) at tt. A second reading of the plan added case 14.
Each finding below was fixed in the plan, and the table names the bench, row or run that now
covers it. Figures quoted here come from the schematic runs in the results table of the README.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With no tail current the swing grows until the on device enters triode, so the tank loss
       sets the current. A 3.2 nH primary (about 490 ohm) needs 5 to 7 mA at tt, over the power
       row, and 2 mA gives too little amplitude at slow.
     - high
     - Primary of about 6 nH differential (6.28 nH with its leads) at Q 10, about 0.9 kohm.
       Core current budgeted from the clamp amplitude.
     - ``vco`` bench prints ``power_mw``, ``i_core_ma`` and ``amp_v`` at every corner. Rows
       ``power`` (tt) and ``amplitude`` (slow, ``tune`` bench).
   * - 2
     - With m = n k of 0.41 the sources reach -0.34 to -0.38 V at fast, past the -0.3 V row.
     - high
     - m of about 0.25 (0.248 measured).
     - Row ``source_swing`` at fast (``tune`` bench, all 24 states). The ``tune`` bench prints
       the code-0 amplitude at Vtune 1.1 V and the code-7 amplitude at 0.1 V at every corner,
       whose ratio across fast and slow is the case's figure.
   * - 3
     - MIM capacitance moves +15/-14% and n+ junctions +15/-16% between corners, so a span of
       2.29 to 2.60 GHz at tt misses the band at slow or fast.
     - high
     - Span at tt of 2.25 to 2.65 GHz.
     - Rows ``tuning_high`` at slow and ``tuning_low`` at fast. The crossings with the passives
       opposite to the transistors are not run yet and stand in ``signoff/pending``.
   * - 4
     - A 1 mV seed rings down in about 1 ns while a slow bias settles in tens of ns, so t90
       measures round-off. An ``.ic`` without ``uic`` releases about 10 mV, and ``uic`` starts every
       bias node at 0 V.
     - high
     - ``vbias`` is held on a bypass capacitor while en is low and only the far end of the gate
       resistors is switched, with about 1 ns of settling. The seed is a 20 ps differential
       current pulse into the tank at en, sized for 1 mV, from the en-low operating point.
     - ``startup`` bench prints ``first_peak_mv``, ``seed_min_uv`` and ``seed_min_ns``. The
       first peak is 1.01 mV at slow. The seed left is about 100 uV at 3.4 to 3.9 ns in most
       samples, and falls to 0.8 uV in one, where the enable edge's own mismatch kick cancels
       the seed for a moment (see the README).
       ``make startup-step`` compares t90 at 4 ps and 2 ps maximum step, recorded in the README.
   * - 5
     - A sample that never starts passes the start-up row, because 90% of its own ring-down is
       reached at once.
     - high
     - The final amplitude is the mean peak over the last 20 ns, and t90 fails unless that is at
       least 0.5 V and within 2% of the 20 ns before.
     - ``tests/test_startup_needs_bias.py`` runs the ``startup`` bench on a copy with the gate
       resistors returned to ground and requires a failing t90. Unit tests in
       ``tests/test_measure.py``.
   * - 6
     - Varactor gates biased from a vbuf divider put the C-V midpoint near Vtune 0.39 V, so the
       band is flat above 0.55 V and code 3 at 0.6 V lands at the top of the clock window.
     - high
     - Varactor gates coupled through MIM and biased from two stacked diode-connected
       nfet_01v8 of the varactor's flavour (about 1.2 V at tt).
     - Row ``clock_typical``. ``make sweep`` runs the ``sweep`` bench (code 3, Vtune 0.1 to
       1.1 V in 0.1 V steps) at the three corners. CI does not run it, because no row uses it,
       and its figures are recorded in the README with the run that made them.
   * - 7
     - Adding the source swing to the gate swing overstated the start-up loop gain. The
       small-signal gain is gm Rd (a + m)(1 - m) / 2.
     - medium
     - Replica sized for a loop gain of about 3 at slow, code 7, Vtune 0.1 V.
     - ``bias`` bench prints the static pair current, gm and the loop gain at every corner. The
       loop gain comes from the tank admittance with the pair off and on, not from a loop
       broken at one coupling capacitor, which was not run.
   * - 8
     - Off bank switches with source and drain pulled to vbuf see about 2.4 to 2.85 V from gate
       to drain. The pair's gate-source voltage also peaks near 1.8 V.
     - medium
     - Off switch nodes held at half of vbuf.
     - Row ``oxide_stress`` (``tune`` bench) holds the largest |Vgs| and |Vgd| of the pair, the
       switches and the varactors to 1.8 V at every corner, and prints the lowest switch node
       voltage.
   * - 9
     - The replica's drain sits at its Vgs while the pair's sits at vdd, so DIBL makes the copy
       20 to 40% high at fast with L of 0.15 um.
     - medium
     - Pair and replica at L of 0.25 um, built from the same 5 um finger.
     - Row ``bias_copy`` (``bias`` bench) holds the copy within 20% at every corner.
   * - 10
     - A build with the secondary reversed still passed every vco row.
     - medium
     - The signed secondary-to-primary ratio is printed, and the sources are shown below
       ground in phase with the drains.
     - Rows ``transformer_phase`` (``xfmr`` bench), ``source_phase`` and
       ``sources_below_ground`` (``vco`` bench). The planted fault
       ``tests/faults/secondary_dots_swapped.patch`` must fail ``transformer_phase``.
   * - 11
     - A tail-less pair can sustain an oscillation that it cannot start, so kicked runs can pass
       states that never start.
     - medium
     - The ``tune`` bench also prints the least small-signal loop gain of its 24 states.
     - Row ``loop_gain``, at least 2 at every corner.
   * - 12
     - The leads to the transformer lower the frequency by 1 to 2% and nothing modelled them.
       A wire-load estimate removed by hand can be counted twice after extraction.
     - medium
     - Leads are part of ``alcora_xfmr``. The core's wire loads are one instance whose
       subcircuit comes from ``spice.include``.
     - ``xfmr`` bench prints ``lead_ph``. ``make lead-effect`` runs the ``vco`` bench at tt with
       and without the leads, recorded in the README.
   * - 13
     - With no decoupling inside the IP, a 10 kohm loop-filter source lets vtune ripple by
       hundreds of mV.
     - low
     - 3 kohm and 1.9 pF of MIM on the varactors' tuning node inside ``alcora_tank``.
     - ``vco`` bench feeds vtune through 10 kohm and prints ``vtune_ripple_mv``.
   * - 14
     - The model's supply pushing has no source simulation. Every run that calibrates or checks
       the model at a corner is at that corner's own supply, so a pushing term of zero or of
       the wrong sign is absorbed by the C0 calibration and the agreement row still passes.
     - medium
     - Fit the pushing term at each corner from whole-circuit runs of code 3 at 0.5 and
       0.6 V, and include transistor runs of codes 0 and 7 at both supplies in the agreement
       figure.
     - Not built yet, with the model. It stands in ``signoff/pending`` as ``model_pushing``.
