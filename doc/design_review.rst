Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan. They worked concrete cases by hand, and one of them also ran a trial
netlist of the plan (not a project netlist) at tt. A second reading of the plan added case 14.
Each finding below was fixed in the plan, and the table names the bench, row or run that now
covers it. A second review, held on the first whole circuit, added findings 15 to 19, and
findings 20 and 21 are the checks that came with the drawn core, and 22 to 24 those that came
with the real-number model. A review of the signed-off design, run as a synthesizer would use
the VCO, added findings 25 to 33, and a review of the next work orders findings 34 to 38, of
which 34 bears on the design as it stands, and 33, 35 and 38 on the band-select work. A review
of the settled design added findings 39 to 45, and findings 46 to 53 are the cases of the
band-select search's testbenches. Findings 36 and 37 bear on the quadrature pair, and 54 to 56 are
the cases of its hand analysis. Finding 57 is the order of vbuf and en at power-up. Figures
quoted here come from the runs named in the results table of the README, on the extracted core
unless stated.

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
       opposite to the transistors are run outside CI and recorded in ``doc/crossings.rst``.
   * - 4
     - A 1 mV seed rings down in about 1 ns while a slow bias settles in tens of ns, so t90
       measures round-off. An ``.ic`` without ``uic`` releases about 10 mV, and ``uic`` starts every
       bias node at 0 V.
     - high
     - ``vbias`` is held on a bypass capacitor while en is low and only the far end of the gate
       resistors is switched, with about 1 ns of settling. The seed is a 20 ps differential
       current pulse into the tank at en, sized for 1 mV, from the en-low operating point.
     - ``startup`` bench prints ``first_peak_mv``, ``seed_min_uv`` and ``seed_min_ns``. The
       first peak is 1.01 mV at slow. In the 20 samples the seed left is 7.7 to 99 uV at 3.2 to
       4.8 ns, lower in some samples because the enable edge's own mismatch kick partly cancels
       the seed for a moment.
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
     - Varactor gates coupled through MIM and biased from a diode-connected nfet_01v8 of the
       varactor's flavour, fed by a copy of the replica current (about 1.05 V at tt).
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
     - Off switch nodes held at 0.7 to 0.8 V by a diode near its zero temperature coefficient
       point (half of vbuf at first, see finding 15).
     - Row ``oxide_stress`` (``tune`` bench) holds the largest ``|Vgs|`` and ``|Vgd|`` of the pair, the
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
       and without the leads, recorded in the README. Once the core was drawn, the wire-load
       subcircuit kept only the wiring outside the drawn cell.
   * - 13
     - With no decoupling inside the IP, a 10 kohm loop-filter source lets vtune ripple by
       hundreds of mV.
     - low
     - 3 kohm and 1.9 pF of MIM on the varactors' tuning node inside ``alcora_tank_bias``.
     - ``vco`` bench feeds vtune through 10 kohm and prints ``vtune_ripple_mv``. The ripple that
       remains is recorded in the README with the reason it does no harm.
   * - 14
     - The model's supply pushing has no source simulation. Every run that calibrates or checks
       the model at a corner is at that corner's own supply, so a pushing term of zero or of
       the wrong sign is absorbed by the C0 calibration and the agreement row still passes.
     - medium
     - Fit the pushing term at each corner from whole-circuit runs of code 3 at 0.5 and
       0.6 V, and include transistor runs of codes 0 and 7 at both supplies in the agreement
       figure.
     - The model's pushing follows the transistors per code and Vtune (finding 28). Row
       ``model_pushing`` holds its frequency change between vdd 0.5 and 0.6 V at codes 0, 3 and
       7 and Vtune 0.1, 0.6 and 1.1 V, at every corner.
   * - 15
     - At ff, 0 C, 0.6 V and vbuf 1.98 V a varactor's oxide saw 1.87 V and an off bank switch
       1.81 V (schematic). The off nodes sat at half of vbuf and the varactor gates on a diode
       stack that rose at cold, and the swing rode on those bias points.
     - high
     - Varactor gates on one long diode and off nodes on a diode near its zero temperature
       coefficient point, both fed by a pfet copy of the replica current, so neither follows
       vbuf or rises at cold. The off switches stay off at the negative peak.
     - Project row ``oxide_stress_cold`` (``tune`` bench at fast and 0 C, which is the
       ``fast_cold_high`` crossing) in CI, and row ``oxide_stress`` at the five crossings,
       recorded in ``doc/crossings.rst``. The largest figure is 1.69 V at ``fast_cold_high``.
   * - 16
     - The band's ends kept under 1% of margin at the crossings (2.503 GHz top at slow and hot,
       2.383 GHz bottom at fast and cold, 5.9 MHz least overlap at ff with res and cap high, on
       the schematic), before extraction added capacitance.
     - high
     - Span widened (larger varactor coupling and bank unit) and the fixed capacitance cut
       until the extracted clock at tt sat near 2.44 GHz.
     - ``tune`` bench on the extracted core at tt, slow, fast and the five crossings, recorded
       in ``doc/crossings.rst``, and project row ``tuning_low_cold`` at fast and 0 C in CI. The
       least margins are 2.369 GHz at the bottom (``fast_cold_high``), 2.541 GHz at the top
       (``slow_hot``) and 12.9 MHz of overlap (``fast_passives_high``).
   * - 17
     - Start-up was measured with the reference flowing long before en. With iref and en rising
       together at slow, the 22 pF bypass charged at about 2.3 mV/ns and the core had not
       started 450 ns later (schematic).
     - high
     - A precharge path pulls vbias from vbuf until a scaled replica reaches its current.
     - ``startup_cold`` bench and project row ``startup_cold_reference`` at slow, 15.1 ns on the
       extracted core.
   * - 18
     - Extraction renumbers devices, so the bias bench's device probes fail once the core has
       its layout key, and a patch to the core's schematic no longer reaches what is simulated
       (the start-up test, the make targets' copies, faults).
     - medium
     - Static pair current from the vdd branch with en asserted and the tank held still, gm
       from a small-signal run. Copies remake the layout, or run the schematic and say so.
       A circuit fault inside the core must patch the script and the schematic alike and
       remake the layout.
     - Row ``bias_copy`` on the extracted core (0.931 to 0.978).
       ``tests/test_startup_needs_bias.py`` runs on the schematic with ``--schematic`` and says
       so. ``make startup-step`` and ``make lead-effect`` remake the layout in their copies.
       No circuit fault inside the core exists yet.
   * - 19
     - The model's capacitances taken small-signal, or fitted at points that are also
       compared, cannot show a 1% agreement. The varactors see the full swing, the flat
       extraction has no tank of its own, and code 3 at Vtune 0.6 V is both a pushing run and a
       comparison point.
     - medium
     - Fit from whole-circuit runs in oscillation at Vtune values and supplies that the
       comparison never uses.
     - ``tests/test_model.py`` checks that the fitted and the compared points are disjoint at
       each corner's supply and that the pushing runs sit only at the fitting Vtune values
       (0.35 and 0.85 V). Row ``model_agreement`` (``model`` bench) gave 0.072% at tt, 0.049%
       at slow and 0.099% at fast on the extracted core.
   * - 20
     - The tank's bias leaf sits outside the drawn core, so lvs of the core could take its
       subcircuit from a file that the layout never saw.
     - medium
     - The varactors, bank and switches are drawn in ``alcora_core``, and the slow bias
       networks form ``alcora_tank_bias``, a schematic cell outside the core.
     - ``lvs`` in ``signoff/alcora_core.toml``, which lists only the drawn core.
   * - 21
     - A slip in the layout script that the schematic cannot show, such as each coupling
       capacitor tied to its own drain instead of the opposite one.
     - medium
     - The planted fault ``tests/faults/coupling_caps_to_own_drain.patch`` patches the script
       alone and remakes the layout, so the drawn core no longer matches its schematic.
     - ``[[fault]]`` in ``signoff/alcora_core.toml`` with ``build = "make layout"``, which lvs
       must catch.
   * - 22
     - A real-number model can run in one simulator and not in the other, or give its
       frequency as a real that its clock edges do not follow, because real delays and math
       functions differ between Icarus and Verilator.
     - low
     - The model bench runs the model in both simulators at every compared point and takes
       the frequency from each.
     - The ``model`` bench prints ``simulator_diff_pct`` (0 at the three corners) and
       ``clock_edges_icarus_pct`` and ``clock_edges_verilator_pct`` (at most 0.0003%).
       ``tests/test_model_sim.py`` holds a known parameter set to its frequency within 0.01%
       in each simulator.
   * - 23
     - A bank unit wired to the wrong bit (unit 3 on bit 1, so bit 1 switches three units and
       bit 2 three) keeps every tuning row met, because the bands still span the range and
       overlap, but code 4 then lies above code 3 and the model's term of n bank units no
       longer holds.
     - medium
     - Row ``bank_carry_step`` holds the step from code 3 to 4 to between 0.5 and 1.5 times
       the step from code 2 to 3.
     - ``[[fault]]`` ``tests/faults/bank_unit_on_bit1.patch`` patches the layout script and
       the schematic alike and remakes the layout. On a patched copy at tt, the extraction
       still matched its schematic and the ratio fell from 0.93 to -1.01.
   * - 24
     - The model's start-up delay assumes that iref flows before en, which a synthesizer may
       not ensure.
     - low
     - The bias precharge removes the need for a lead time, which the datasheet states as a
       condition of the model's delay.
     - Row ``startup_cold_reference`` (15.1 ns at slow with iref rising with en).
   * - 25
     - The frequency was still moving when the benches measured it. At tt, code 3 and Vtune
       0.6 V, the clock fell by 2.7 MHz from 20 ns to 400 ns after en, and by 26 MHz with the
       reference rising with en. At slow with the cold reference it fell by 18 MHz, more than
       the least band overlap there. The varactor gates sat behind 100 kohm on a 4 uA diode, and
       clk_ghz was averaged from the first full-swing cycle while the buffers still settled.
     - high
     - Varactor gate resistors of 5 kohm on a diode 32 times as strong, a smaller tuning decap,
       off-node lines passed by an nfet, and the kicked benches measured 30 ns after a kick from
       the operating point with en high.
     - Rows ``settled_after_enable`` and ``settled_after_enable_cold`` (clock 230 to 250 ns
       after en within 0.05% of 500 to 520 ns after en), ``kicked_clock`` and ``kicked_tank``
       (a kicked run within 0.02% of the settled clock), at every corner. The ``band_step``
       bench and row ``band_change_settling`` give the wait after a band change.
   * - 26
     - With en low the IP drew 13.7 to 16.6 uA from vbuf, three copies of the replica current.
     - medium
     - The copies are switched off with en, and their nodes start from 0 V at every enable.
     - Rows ``disabled_current_core`` and ``disabled_current_buffer`` (at most 1 uA from each
       rail with en low) at every corner, with the start-up and settling rows.
   * - 27
     - Supply pushing is as large as Kvco over much of the plane, and the datasheet gave it from
       the model at two Vtune values, with no requirement on the core rail.
     - medium
     - Pushing measured on transistors at codes 0, 3 and 7 and Vtune 0.1, 0.6 and 1.1 V at
       every corner, set beside Kvco in the datasheet with the core rail's ripple and noise
       requirement. Pushing at half the Kvco is a goal that one attempt did not reach
       (``doc/failures.rst``).
     - The ``model`` bench prints the transistors' pushing at the nine points at every corner.
   * - 28
     - The model's pushing was one straight line in Vtune shared by every code, and the
       agreement row could not see it (within 0.3% with its sign flipped).
     - medium
     - The tank's capacitance change per volt of vdd, taken straight between four knots in
       Vtune that runs at both supply ends fit, with every code's pushing following from its
       own tank capacitance. The runs sit at Vtune values that the comparison never uses.
     - Row ``model_pushing``: the model's change between vdd 0.5 and 0.6 V within 20% of the
       transistors', or 0.5 MHz, at the nine points, at every corner.
   * - 29
     - The drawn core was not mirrored where the README said it was: the straps over the pair
       ran src_p, src_n, tank_p, tank_n, the bank switches had three strips on one side and two
       on the other, and the guard rings reached vss only through the substrate.
     - medium
     - Straps and risers mirrored, symmetric bank switches, guard rings tied to vss in metal.
     - ``layout/balance.py`` reports the extracted capacitance of each mirrored pair of nets in
       ``doc/core_balance.rst``. Rows ``duty_cycle_n`` and ``duty_cycle_n_mismatch`` hold clk_n
       as the duty rows hold clk_p.
   * - 30
     - ``make test`` stopped where python3 is the distribution's own, because pip refuses to
       install into it.
     - low
     - ``make test`` and ``make plots`` install what they import into a virtual environment
       under ``build/``.
     - ``make test PYTHON3=/usr/bin/python3`` in a clean clone, where that python3 refuses
       ``pip install pytest`` as externally managed: 167 tests passed.
   * - 31
     - Nothing held the bank's direction, and only clk_p's duty cycle was held.
     - low
     - Rows on both.
     - Row ``bank_direction`` (the frequency at Vtune 0.6 V falls at each of the seven steps of
       the code, ``tune`` bench) and the clk_n duty rows of finding 29.
   * - 32
     - A clean-clone CI took 2263 s on 8 cores and about 165 CPU minutes, while a later machine
       may have 2 cores.
     - medium
     - Kicked runs start settled, the start-up samples end at 150 ns, the tuning plane runs as
       three parallel runs, and the model is fitted from fewer runs.
     - ``.ci/run`` prints its wall and CPU time: 1825 s and 144 CPU minutes for a clean clone
       on 8 cores with the rows of findings 25 to 31 added, above the aim of 110 CPU minutes
       and under the 180-minute ceiling.
   * - 33
     - An hd flip-flop cannot be the synthesizer's first divider at slow.
     - medium
     - A transistor-level prescaler, ``alcora_prescaler``, whose first stage is a differential
       master-slave clocked by clk_p and clk_n.
     - Rows ``prescaler_division`` (every corner, 2.0 to 3.32 GHz) and
       ``prescaler_frequency_mismatch`` (20 samples at slow, 3.460 to 3.670 GHz against
       3.077), the crossings run, and the planted fault ``prescaler_slave_phase``.
   * - 34
     - Measuring every figure 250 ns after en would make each kicked run about 270 ns, and a
       kicked run from the en-low operating point starts with every bias node at 0 V once the
       copies are off while disabled.
     - medium
     - Kicked benches start from the operating point with en high and measure 30 ns after the
       kick. Only the start-up and settling benches start at en.
     - Rows ``kicked_clock`` and ``kicked_tank`` at every corner.
   * - 35
     - Counting the synthesizer's divider output resolves 4 MHz only over 19 us a code, counting
       half the VCO exceeds the hd cells' ceiling at slow, and nothing measured the wait after a
       band change.
     - high
     - The prescaler gives fb at the VCO over 16; both edges are counted, 2 MHz in a 4 us fine
       window after three 0.5 us coarse ones; the flow clocks fb_clk at 4.778 ns; the
       ``band_step`` bench steps the code.
     - Rows ``band_select_setup`` (0.494 ns) and ``band_select_search`` (longest search
       6.92 us), the ``band_step`` bench's band-change wait.
   * - 36
     - The single core's frequency spread over 20 samples (sigma 0.116%) makes two cores differ
       by about 0.16%, which at Q 10 and a coupling ratio of 0.25 is of the order of 4 degrees
       sigma of quadrature error, and a 2 degree limit on the worst of 20 samples would need a
       coupling near 1, which breaks the power, phase-noise and band rows.
     - high
     - A hand analysis first (``doc/quadrature.rst``), the row at 3 degrees over 20 samples with
       1 degree as the goal, met by a coupling ratio of 0.44 paid for by one tank bias for both
       cores.
     - Row ``qvco_phase_samples``: 88.90 to 92.18 degrees at the clock pins at slow. The goal
       row ``qvco_phase_samples_goal`` is not reached (16 of 20 within 1 degree).
   * - 37
     - A phase figure from the tanks passes while the mixers see four independently mismatched
       buffers, a prescaler on I alone skews I against Q, and a mutual inductance k between the
       two transformers moves about kQ of tank loss from one tank to the other, while no row
       says which k it uses.
     - high
     - Rows at the four clock pins with every clock loaded alike (an hd clock pin and a
       prescaler, or its input load, on I and on Q), at k = 0.002, the largest the datasheet
       allows with the transformers' centres 400 um apart, and a run over k.
     - Rows ``qvco_phase`` (89.58 to 89.99 degrees) and ``qvco_amplitude``, ``make qvco-k``.
       Over the samples the buffers add more error than the tanks (sigma 0.90 against 0.53
       degrees).
   * - 38
     - The order for the search had no derate, a reset test of done and band only, no fault in
       the logic, and tables committed from an earlier fit.
     - high
     - The ``model`` bench runs the search on its own fit at each corner, the reset test counts
       every unknown output bit in Icarus, the flow times with a 5% derate at the slow and fast
       Liberty corners, and a logic fault is planted.
     - Rows ``band_select_search``, ``band_select_reset``, ``band_select_setup``,
       ``band_select_hold``, ``band_select_routing`` and the planted fault
       ``band_select_window_late``.
   * - 39
     - The bias lines set the phase noise and the printed figure could not see them. At tt, code
       3, the varactor control carried 98.7 nV/rtHz at 1 MHz, mostly the copy's and the mirror
       input's current noise multiplied by the 1:32 mirror, and with its -78 MHz/V it gave about
       -105 dBc/Hz against the -120.7 dBc/Hz Leeson figure.
     - high
     - The ``noise`` bench adds every line's share to the tank's Leeson figure at codes 3 and 0,
       each line's noise from ``.noise`` at the bias point and its sensitivity from kicked runs
       with a small bench current on the line. The varactor gate bias is filtered to a few
       hertz and buffered onto vvar, and four copies feed the mirror.
     - Row ``phase_noise_total``, at most -115 dBc/Hz: -117.3, -117.7 and -116.5 dBc/Hz at tt,
       slow and fast, worst at code 0. The goal of -120 dBc/Hz and the lines 6 dB under the tank
       (stretch rows) are not met: the lines stand 0.7 to 0.9 dB under it, set by the buffer's
       input pair and the 5 kohm varactor gate resistors.
   * - 40
     - The wait after en held at code 3 only. At slow, code 0, the clock reached 0.05% 205.6 ns
       after en because voff and the off nodes charged slowly through nfet passes with little
       overdrive, and the band-step reference 180 to 200 ns after a change was itself 0.023%
       short of its settled value.
     - medium
     - Twice the off-node current, lvt off-node passes and faster mirror gates. The settling
       rows take the worse of codes 3 and 0. ``make band-step-long`` holds each code for 1 us.
     - Row ``settle_wait`` at most 150 ns: 113.9, 127.8 and 102.5 ns at tt, slow and fast (the
       goal of 100 ns is missed at every corner). ``make band-step-long`` puts the bench's
       reference within 0.0034% of the clock 800 ns later, and the longest wait against it at
       91.1 ns.
   * - 41
     - vbuf and iref moved the frequency through the 1:32 mirror into vvar, and the datasheet
       gave no requirement for either.
     - medium
     - The varactor gate bias is filtered, so the reference and vbuf reach it only below a few
       hertz. The datasheet gives the ripple for a -60 dBc spur and the noise density 6 dB under
       the VCO's total at 1 MHz for vdd, vbuf, iref and vtune, from kicked runs and the lines'
       transfer at every corner.
     - ``noise`` bench, figures ``*_offset_mhz_v``, ``*_ripple_uv`` and ``*_noise_nv`` (iref in
       MHz/uA, nA and pA): iref 0.08 to 0.10 MHz/uA at 1 MHz against 0.31 to 0.38 at dc.
   * - 42
     - An on bank switch holds vbuf across its oxide plus its unit node's dip below ground,
       2.018 V at fast, 0 C, vbuf 1.98 V.
     - low
     - No change. The stress is stated in the datasheet with its reason.
     - ``tune`` bench, figure ``oxide_on_max_v`` at every corner: 2.02 V at fast and 2.03 V at
       fast and 0 C.
   * - 43
     - The crossings, the code-3 sweep, the step study and the lead study were run on an earlier
       tank bias.
     - low
     - Rerun on this design.
     - ``make crossings`` (``doc/crossings.rst``, loop gain 2.11 at ``slow_hot``), ``make
       sweep``, ``make startup-step``, ``make lead-effect``, recorded in the README.
   * - 44
     - CI took 150.0 CPU minutes, leaving too little room for the band-select search and the
       quadrature pair.
     - medium
     - Settling runs at an 8 ps step, shown unmoved by ``make settle-step``, the
       reference-rising and band-change rows at slow, start-up runs ending at 102 ns, and the
       code-3 sweep in a make target only.
     - ``.ci/run`` prints its wall and CPU time: 1199 s and 105.4 CPU minutes for a clean clone
       on 8 cores.
   * - 45
     - The model testbench failed 14 tests with the distribution's Icarus 12.0 and Verilator
       5.032.
     - medium
     - Lines read into a vector, a static measuring task, the first-edge timeout in whole
       picoseconds.
     - ``make test`` passes with ``/usr/bin`` first on the path, which gives those versions.
   * - 46
     - A target at either edge of an overlap of two bands picks a band that cannot reach it.
     - medium
     - Boundaries at the middle of the range that both bands reach at all three corners.
     - ``logic`` bench, both edges of every overlap of the tt, slow, fast and uneven tables:
       no miss.
   * - 47
     - Two bands that only touch (an overlap of zero) leave no room for a boundary.
     - low
     - The same ratios; the boundary lands on the shared edge within the counts' resolution.
     - ``logic`` bench, zero-overlap table: no miss.
   * - 48
     - Bands shifted to slow or fast, or unevenly spaced, move the boundaries away from fixed
       ratios.
     - medium
     - Ratios taken where they hold at tt, slow and fast together.
     - ``logic`` bench, slow, fast and uneven tables: no miss; ``model`` bench at each corner.
   * - 49
     - A target beyond an end of the plane, or in a gap between two bands, has no band that
       reaches it.
     - low
     - out_of_range at the nearer end code; inside a gap one of the two bands beside it.
     - ``logic`` bench: both ends flagged at every table. The gap table's two edges beside the
       gap miss and stay listed; this design's plane has no gap.
   * - 50
     - fb_clk stopped during a search would leave the search waiting for ever.
     - medium
     - A time-out on the acknowledge reads the count as zero, so the search ends with done and
       out_of_range.
     - ``logic`` bench, fb_clk stopped through two searches.
   * - 51
     - A start or a reset during a search can leave done twice, a stale band or an unknown
       output.
     - medium
     - A start restarts the state machine, and a reset sets every output.
     - Rows ``band_select_restart`` (16 restarts), ``band_select_reset`` and, on the routed
       netlist, ``band_select_gates_restart`` and ``band_select_gates_reset``.
   * - 52
     - A slip in the logic (a counting window one cycle late) passes unnoticed.
     - medium
     - A planted fault as a patch to the RTL.
     - Row ``band_select_nominal`` fails with it (81 misses).
   * - 53
     - The search picks a band on the model that the transistor VCO would not.
     - medium
     - The search run through d_cosim around the whole circuit on the extracted core, fb_clk
       from the prescaler's transistors.
     - Row ``band_select_closed_loop`` at tt; ``make closed-loop`` at slow and fast.
   * - 54
     - The pair's phase error per 0.1% of tank mismatch is not known before the coupling is
       sized.
     - high
     - Hand estimate Q d / (m cos(48)), 1.0 degree per 0.1%, against 1.6 degrees in a run with
       the Q tank detuned, and the coupling sized from such runs against the power row.
     - ``doc/quadrature.rst`` and row ``qvco_phase_samples``.
   * - 55
     - Capacitors into the gates, like a parallel coupling pair without a phase shift, let the
       pair lock with Q leading as readily as with I leading, depending on how it starts.
     - high
     - A 415 ohm resistor in series with each coupling capacitor lags the coupled signal by
       about 48 degrees, so only the sense with I leading has the coupling add to the cores'
       gain.
     - Row ``qvco_rotation`` (kicks of either sign from en at slow, both end at +90 degrees) and
       the planted fault ``coupling_crossed_wrong``, caught by ``qcore_phase_typical``.
   * - 56
     - The transformers' mutual coupling is not extracted by Magic and is missed by every
       extracted row.
     - medium
     - A lumped coupling k between facing primary halves in ``alcora_xfmr_pair``, at the largest
       value the datasheet allows in every row.
     - ``make qvco-k`` from k = -0.02 to 0.02 at tt.
   * - 57
     - With en high while vbuf rises, the timer trips early and the clock stays about 1% off.
     - medium
     - en held low until vbuf is within its range.
     - None; stated in the pins tables and the waits.
