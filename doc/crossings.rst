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

The runs were made with these commands. ``make crossings`` runs all six benches in one command.

::

    signoff sim benches/crossings.toml tune --corner NAME -j 1 --samples 0
    signoff sim benches/crossings.toml xfmr buffer bias vco startup \
        --corner fast_hot_low,fast_cold_high,slow_hot,slow_passives_low,fast_passives_high \
        --samples 0 -j 3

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
     - 2.341
     - 2.759
     - 30.7
     - 1.22
     - -0.197
     - 2.46
     - 1.50
   * - ``fast_cold_high``
     - 2.369
     - 2.795
     - 25.9
     - 1.70
     - -0.295
     - 3.55
     - 1.69
   * - ``slow_hot``
     - 2.119
     - 2.541
     - 17.1
     - 1.12
     - -0.185
     - 2.16
     - 1.60
   * - ``slow_passives_low``
     - 2.354
     - 2.770
     - 32.1
     - 1.35
     - -0.226
     - 3.28
     - 1.61
   * - ``fast_passives_high``
     - 2.127
     - 2.560
     - 12.9
     - 1.45
     - -0.245
     - 2.34
     - 1.68

Every crossing keeps more than 1% of margin at both ends of the band. The least margins are the
bottom at ``fast_cold_high`` (1.3% below 2.40 GHz) and the top at ``slow_hot`` (2.5% above
2.48 GHz). The largest oxide voltage is on a varactor at ``fast_cold_high``. The on bank
switches, which carry the buffer rail on their gates by design and are not in the oxide row,
reach 2.03 V there. The lowest source voltage at ``fast_cold_high`` is 5 mV inside the -0.3 V
row, which the specification holds at fast.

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
     - 2.548
     - 47.8
     - 2.17
     - 3.37
     - 14.1
     - 0.948
     - 94.4
     - 27.9
   * - ``fast_cold_high``
     - 2.581
     - 50.1
     - 3.11
     - 3.95
     - 10.4
     - 0.971
     - 96.1
     - 25.0
   * - ``slow_hot``
     - 2.323
     - 48.1
     - 2.25
     - 3.61
     - 21.7
     - 0.938
     - 83.7
     - 40.6
   * - ``slow_passives_low``
     - 2.562
     - 47.9
     - 2.04
     - 3.19
     - 11.9
     - 0.931
     - 67.5
     - 21.3
   * - ``fast_passives_high``
     - 2.338
     - 51.5
     - 3.60
     - 4.58
     - 18.6
     - 0.978
     - 96.7
     - 43.9

Every figure meets the rows that apply away from tt. The run prints three rows as missed:
``clock_typical``, ``transformer_q_primary`` and ``transformer_q_secondary``. The specification
holds these at tt only, and the run judges them at the crossings because ``--corner`` replaces
each row's corners. The clock stays inside the 2.20 to 2.68 GHz window that holds away from tt,
and the transformer's Q moves with temperature alone (8.63 at 70 C, 11.09 at 0 C), as at slow
and fast. The disabled current from vbuf is 13.7 to 16.6 uA and from vdd under 0.003 uA. The
tuning node ripple is 31.9 to 73.7 mV peak to peak, largest at ``fast_cold_high``, where the
swing is largest.

CI runs one of these crossings. ``fast_cold_high`` is the fast corner at 0 C, and the project
rows ``oxide_stress_cold`` and ``tuning_low_cold`` in ``signoff/alcora.toml`` hold the tuning
plane there, where the swing is largest and the band's bottom end has its least margin.
