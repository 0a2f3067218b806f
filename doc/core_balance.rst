.. written by layout/balance.py, run as: python3 layout/balance.py build/extracted/alcora_core.spice doc/core_balance.rst

Core balance
============

Wiring capacitance of the mirrored nets of alcora_core, read from the extracted layout in build/extracted/alcora_core.spice.
Device capacitance is not included. The imbalance is the second figure less the first, over their mean.

======  ======  ==========  ===========  ============  =============
first   second  first (fF)  second (fF)  between (fF)  imbalance (%)
======  ======  ==========  ===========  ============  =============
tank_p  tank_n  142.29      142.29       20.92         +0.0
src_p   src_n   39.52       39.62        5.30          +0.2
gate_p  gate_n  50.43       50.49        3.62          +0.1
var_p   var_n   39.70       39.85        0.00          +0.4
======  ======  ==========  ===========  ============  =============

================  ================  =============  ===========  =============
coupling          mirror            coupling (fF)  mirror (fF)  imbalance (%)
================  ================  =============  ===========  =============
tank_p to src_p   tank_n to src_n   20.03          20.06        +0.2
tank_p to src_n   tank_n to src_p   4.03           4.00         -0.7
tank_p to gate_p  tank_n to gate_n  4.80           4.85         +1.1
tank_p to gate_n  tank_n to gate_p  20.78          20.72        -0.3
tank_p to var_p   tank_n to var_n   25.18          25.18        +0.0
src_p to gate_p   src_n to gate_n   5.69           5.69         +0.0
src_p to gate_n   src_n to gate_p   0.78           0.78         +0.4
gate_p to var_n   gate_n to var_p   0.77           0.77         +0.0
================  ================  =============  ===========  =============

Largest imbalance of a total: var_p against var_n, +0.4%.
Largest difference of a coupling: tank_p to gate_n against tank_n to gate_p, -0.06 fF (-0.3%).
