.. written by layout/balance.py, run as: python3 layout/balance.py --pair build/extracted/alcora_qcore.spice doc/qcore_balance.rst

Pair balance
============

Wiring capacitance of the nets of I against those of Q in alcora_qcore, read from the extracted layout in build/extracted/alcora_qcore.spice.
Device capacitance is not included. The imbalance is the second figure less the first, over their mean.

=========  =========  ======  ======  ============  =============
I          Q          I (fF)  Q (fF)  between (fF)  imbalance (%)
=========  =========  ======  ======  ============  =============
i_tank_p   q_tank_p   161.35  161.35  0.00          +0.0
i_tank_n   q_tank_n   161.19  161.19  0.00          +0.0
i_src_p    q_src_p    39.52   39.52   0.00          +0.0
i_src_n    q_src_n    39.62   39.62   0.00          +0.0
i_gate_p   q_gate_p   70.10   70.15   0.00          +0.1
i_gate_n   q_gate_n   69.99   69.94   0.07          -0.1
couple_ip  couple_qp  12.96   12.96   0.00          +0.0
couple_in  couple_qn  12.95   12.96   0.00          +0.0
i_var_p    q_var_p    39.74   39.74   0.00          +0.0
i_var_n    q_var_n    39.95   39.95   0.00          +0.0
=========  =========  ======  ======  ============  =============

Couplings within I against the same couplings within Q.

=====================  =====================  ======  ======  =============
in I                   in Q                   I (fF)  Q (fF)  imbalance (%)
=====================  =====================  ======  ======  =============
i_tank_p to i_tank_n   q_tank_p to q_tank_n   23.17   23.17   +0.0
i_tank_p to i_src_p    q_tank_p to q_src_p    20.03   20.03   +0.0
i_tank_p to i_src_n    q_tank_p to q_src_n    4.03    4.03    +0.0
i_tank_p to i_gate_p   q_tank_p to q_gate_p   8.42    8.38    -0.5
i_tank_p to i_gate_n   q_tank_p to q_gate_n   24.35   24.38   +0.1
i_tank_p to i_var_p    q_tank_p to q_var_p    25.18   25.18   +0.0
i_tank_n to i_src_p    q_tank_n to q_src_p    4.00    4.00    +0.0
i_tank_n to i_src_n    q_tank_n to q_src_n    20.06   20.06   +0.0
i_tank_n to i_gate_p   q_tank_n to q_gate_p   24.34   24.40   +0.3
i_tank_n to i_gate_n   q_tank_n to q_gate_n   8.51    8.46    -0.6
i_tank_n to i_var_n    q_tank_n to q_var_n    25.27   25.27   +0.0
i_src_p to i_src_n     q_src_p to q_src_n     5.30    5.30    +0.0
i_src_p to i_gate_p    q_src_p to q_gate_p    5.69    5.69    +0.0
i_src_p to i_gate_n    q_src_p to q_gate_n    0.78    0.78    +0.0
i_src_n to i_gate_p    q_src_n to q_gate_p    0.78    0.78    +0.0
i_src_n to i_gate_n    q_src_n to q_gate_n    5.69    5.69    +0.0
i_gate_p to i_gate_n   q_gate_p to q_gate_n   8.14    8.14    +0.0
i_gate_p to couple_ip  q_gate_p to couple_qp  0.17    0.17    +0.0
i_gate_p to i_var_p    q_gate_p to q_var_p    0.00    0.04    +200.0
i_gate_p to i_var_n    q_gate_p to q_var_n    0.78    0.81    +4.6
i_gate_n to couple_in  q_gate_n to couple_qn  0.16    0.16    +0.0
i_gate_n to i_var_p    q_gate_n to q_var_p    0.81    0.78    -4.6
i_gate_n to i_var_n    q_gate_n to q_var_n    0.04    0.00    -200.0
=====================  =====================  ======  ======  =============

Couplings between the cores, each against the coupling that takes its place when the pair turns by a quarter period (I to Q, and Q to I with p and n exchanged).

=====================  =====================  =============  ===========  =============
coupling               quarter turn           coupling (fF)  turned (fF)  imbalance (%)
=====================  =====================  =============  ===========  =============
i_tank_p to couple_qn  q_tank_p to couple_ip  8.35           8.35         +0.0
i_tank_n to couple_qp  q_tank_n to couple_in  8.19           8.19         +0.0
i_tank_n to couple_qn  q_tank_n to couple_ip  0.01           0.01         +0.0
i_gate_p to q_gate_p   q_gate_p to i_gate_n   0.00           0.50         +200.0
i_gate_p to q_gate_n   q_gate_p to i_gate_p   0.50           0.00         -200.0
i_gate_p to couple_qp  q_gate_p to couple_in  0.00           0.06         +200.0
i_gate_p to couple_qn  q_gate_p to couple_ip  0.06           0.00         -200.0
i_gate_n to q_gate_p   q_gate_n to i_gate_n   0.50           0.07         -152.8
i_gate_n to q_gate_n   q_gate_n to i_gate_p   0.07           0.50         +152.8
i_gate_n to couple_qp  q_gate_n to couple_in  0.06           0.00         -200.0
i_gate_n to couple_qn  q_gate_n to couple_ip  0.00           0.06         +200.0
couple_ip to q_tank_p  couple_qp to i_tank_n  8.35           8.19         -1.9
couple_ip to q_tank_n  couple_qp to i_tank_p  0.01           0.00         -200.0
couple_ip to q_gate_p  couple_qp to i_gate_n  0.00           0.06         +200.0
couple_ip to q_gate_n  couple_qp to i_gate_p  0.06           0.00         -200.0
couple_ip to q_var_p   couple_qp to i_var_n   0.00           0.18         +200.0
couple_in to q_tank_p  couple_qn to i_tank_n  0.00           0.01         +200.0
couple_in to q_tank_n  couple_qn to i_tank_p  8.19           8.35         +1.9
couple_in to q_gate_p  couple_qn to i_gate_n  0.06           0.00         -200.0
couple_in to q_gate_n  couple_qn to i_gate_p  0.00           0.06         +200.0
couple_in to q_var_n   couple_qn to i_var_p   0.18           0.00         -200.0
i_var_n to couple_qp   q_var_n to couple_in   0.18           0.18         +0.0
=====================  =====================  =============  ===========  =============

Largest imbalance of a total: i_gate_n against q_gate_n, -0.1% (-0.05 fF).
Largest difference of a coupling: i_gate_p to q_gate_p against q_gate_p to i_gate_n, +0.50 fF.
