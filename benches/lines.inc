* lines into the tank, as the tank sees them
* The varactor control is the mean gate-to-tune voltage of the two varactors, so it holds vvar,
* both gate resistors and the tuning node inside its filter. The off-node line is the mean over
* the bank units that the code leaves off.
bvaractor_line varactor_line 0 v=(v(xvco.xcore.var_p)+v(xvco.xcore.var_n))/2-v(xvco.tune)
bgate_line gate_line 0 v=(v(xvco.gate_p)+v(xvco.gate_n))/2
.param off0={1-code+2*floor(code/2)} off1={1-floor(code/2)+2*floor(code/4)} off2={1-floor(code/4)}
boffnode_line offnode_line 0 v=(off0*(v(xvco.xcore.unit0_a)+v(xvco.xcore.unit0_b))
+ +off1*(v(xvco.xcore.unit1_a)+v(xvco.xcore.unit1_b)+v(xvco.xcore.unit2_a)+v(xvco.xcore.unit2_b))
+ +off2*(v(xvco.xcore.unit3_a)+v(xvco.xcore.unit3_b)+v(xvco.xcore.unit4_a)+v(xvco.xcore.unit4_b)
+ +v(xvco.xcore.unit5_a)+v(xvco.xcore.unit5_b)+v(xvco.xcore.unit6_a)+v(xvco.xcore.unit6_b)))
+ /max(2*off0+4*off1+8*off2, 1)

* small bench currents into the line nodes, one at a time, for the sensitivities
istep_varactor 0 xvco.xtank_bias.vvar_diode dc 0
istep_gate 0 xvco.vgate dc 0
istep_offnode 0 xvco.xtank_bias.voff dc 0
