Crossings
=========

The specification's ranges allow corners beyond tt, slow and fast, in which process,
temperature, supply and the passives do not move together. Each block's shortest bench was run
once at five of them, outside CI, on the extracted core (``build/layout/alcora_core.gds``,
capacitance only) with every other block from its schematic. The crossings are defined in
``benches/crossings.toml``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature (C)
     - vdd (V)
     - vbuf (V)
     - Poly and MIM
   * - ``fast_hot_low``
     - ff
     - 70
     - 0.5
     - 1.62
     - low
   * - ``fast_cold_high``
     - ff
     - 0
     - 0.6
     - 1.98
     - low
   * - ``slow_hot``
     - ss
     - 70
     - 0.5
     - 1.62
     - high
   * - ``slow_passives_low``
     - ss
     - 0
     - 0.5
     - 1.62
     - low
   * - ``fast_passives_high``
     - ff
     - 70
     - 0.6
     - 1.98
     - high

The figures below come from one run of ``make crossings``, which runs the ``xfmr``, ``buffer``,
``vvar_buffer``, ``bias``, ``vco``, ``tune`` and ``startup`` benches at the five crossings in one
command, on the design with the filtered and buffered varactor gate bias.

Tuning plane
------------

The ``tune`` bench runs all 24 states (eight codes at Vtune 0.1, 0.6 and 1.1 V). The band must
reach 1% beyond 2.40 and 2.48 GHz (2.376 and 2.505 GHz) and every pair of adjacent codes must
overlap.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lowest (GHz)
     - Highest (GHz)
     - Least overlap (MHz)
     - Least amplitude (V)
     - Lowest source (V)
     - Least loop gain
     - Largest oxide voltage (V)
   * - ``fast_hot_low``
     - 2.344
     - 2.756
     - 29.3
     - 1.22
     - -0.193
     - 2.37
     - 1.40
   * - ``fast_cold_high``
     - 2.372
     - 2.791
     - 24.3
     - 1.69
     - -0.290
     - 3.37
     - 1.60
   * - ``slow_hot``
     - 2.121
     - 2.539
     - 17.1
     - 1.13
     - -0.182
     - 2.11
     - 1.51
   * - ``slow_passives_low``
     - 2.356
     - 2.765
     - 30.6
     - 1.36
     - -0.221
     - 3.12
     - 1.52
   * - ``fast_passives_high``
     - 2.129
     - 2.559
     - 12.6
     - 1.46
     - -0.242
     - 2.28
     - 1.58

Every crossing keeps more than 1% of margin at both ends of the band. The least margins are the
bottom at ``fast_cold_high`` (1.2% below 2.40 GHz) and the top at ``slow_hot`` (2.4% above
2.48 GHz). The least loop gain is 2.11 at ``slow_hot``, against the row's 2, because the pair
has least drive when slow and hot and the varactor gate resistors load the tank. The largest
oxide voltage is on a varactor at ``fast_cold_high``. The on bank switches, which carry the
buffer rail on their gates by design and are not in the oxide row, reach 2.03 V at
``fast_cold_high`` and ``fast_passives_high`` (``oxide_on_max_v``). The lowest source voltage at
``fast_cold_high`` is 10 mV inside the -0.3 V row, which the specification holds at fast.

Whole circuit and blocks
------------------------

The ``vco`` bench runs code 3 at Vtune 0.6 V, and the ``startup`` bench runs code 7 at
Vtune 0.1 V and 0.45 V from en with the reference already flowing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Clock (GHz)
     - Duty (%)
     - Power (mW)
     - Core current (mA)
     - Start-up at 0.45 V (ns)
     - Pair current over copy
     - Buffer phase margin (deg)
     - Buffer settling (ns)
   * - ``fast_hot_low``
     - 2.556
     - 50.0
     - 2.90
     - 3.54
     - 13.7
     - 0.948
     - 93.8
     - 27.1
   * - ``fast_cold_high``
     - 2.586
     - 50.8
     - 4.11
     - 4.18
     - 10.1
     - 0.971
     - 95.7
     - 24.6
   * - ``slow_hot``
     - 2.330
     - 49.7
     - 2.98
     - 3.78
     - 20.9
     - 0.938
     - 80.5
     - 38.1
   * - ``slow_passives_low``
     - 2.567
     - 50.8
     - 2.80
     - 3.40
     - 11.8
     - 0.931
     - 62.9
     - 19.7
   * - ``fast_passives_high``
     - 2.344
     - 50.5
     - 4.56
     - 4.77
     - 18.1
     - 0.978
     - 96.4
     - 43.1

Every figure meets the rows that apply away from tt. The run prints three rows as missed:
``clock_typical``, ``transformer_q_primary`` and ``transformer_q_secondary``. The specification
holds these at tt only, and the run judges them at the crossings because ``--corner`` replaces
each row's corners. The clock stays inside the 2.20 to 2.68 GHz window that holds away from tt,
and the transformer's Q moves with temperature alone (8.63 at 70 C, 11.09 at 0 C), as at slow
and fast. The varactor bias buffer keeps a phase margin of 82.2 to 87.0 degrees and an offset
of -5.7 to 1.8 mV (``vvar_buffer`` bench). The tuning node ripple is 59.9 to 128 mV peak to
peak, largest at ``fast_cold_high``, where the swing is largest. The settling and noise benches
were not run at the crossings.

CI runs one of these crossings. ``fast_cold_high`` is the fast corner at 0 C, and the project
rows ``oxide_stress_cold`` and ``tuning_low_cold`` in ``signoff/alcora.toml`` hold the tuning
plane there, where the swing is largest and the band's bottom end has its least margin.

Prescaler
---------

The ``prescaler_sweep`` bench ran once at the five crossings, outside ``make crossings`` but with
the same configuration (``signoff sim benches/crossings.toml prescaler_sweep``, schematic, 2 ps
step), and ``make crossings`` now runs it with the other benches. The prescaler divided every
output period exactly from 2.0 to 3.32 GHz at all five. Its highest exactly divided frequency
was 3.4745 GHz at ``slow_hot`` and ``slow_passives_low`` and 4.33 GHz or more at the three fast
crossings, where the sweep ended first. The highest plane among the crossings is 2.791 GHz at
``fast_cold_high``, and 1.2 times the plane's top is at most 3.318 GHz at the slow crossings
(``slow_passives_low``) and 3.349 GHz at the fast ones.
