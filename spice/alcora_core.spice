* transformer-feedback pair with its tank, drawn as one cell; drains on the primary, sources on the secondary
.subckt alcora_core tank_p tank_n src_p src_n gate_p gate_n vgate tune vvar drive0 drive1 drive2 bias0 bias1 bias2 vss

* pair, 20 fingers of 5 um: about 13 mS at the 1 mA set by the replica when slow and cold,
* for a start-up loop gain near 3 with the loaded 0.8 kohm tank; 0.25 um keeps the copy within 20% at fast
xpair_p tank_p gate_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=20 ad=15.5 as=17.1 pd=6.2 ps=12.4
xpair_n tank_n gate_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=20 ad=15.5 as=17.1 pd=6.2 ps=12.4

* gate coupling to the opposite drain, 14 x 14 um (about 400 fF): a = 0.75 against the 130 fF gate
xcc_p tank_n gate_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcc_n tank_p gate_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* gate bias, about 2 kohm: 1 ns with the coupling and gate capacitance,
* and about 8 kohm of differential load through the coupling capacitor
xrb_p gate_p vgate vss sky130_fd_pr__res_high_po w=0.69 l=3.1
xrb_n gate_n vgate vss sky130_fd_pr__res_high_po w=0.69 l=3.1

* fixed capacitance, two halves with their plates crossed so that both sides see one top and one bottom plate
xfixed_p tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xfixed_n tank_n tank_p sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* varactors, gates coupled to the tank and biased from vvar
xcouple_p tank_p var_p sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 $ 560 fF, near 3x the varactor cmax to keep the span
xcouple_n tank_n var_n sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xvar_p tune var_p tune vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.4 ps=74.0 $ 200 fF cmax, 100 fF span through the coupling cap
xvar_n tune var_n tune vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.4 ps=74.0
xvar_res_p var_p vvar vss sky130_fd_pr__res_high_po w=0.35 l=5 $ about 5 kohm, so the gates return the charge that the swing pulls within 30 ns, for about 5% more tank loss
xvar_res_n var_n vvar vss sky130_fd_pr__res_high_po w=0.35 l=5

* bit 0
* Switches have three fingers of 8 um, so both sides hold one outer and one inner strip.
* Five fingers of 4.8 um would fall in a model bin that ngspice rejects (negative pclm).
xunit0_cp tank_p unit0_a sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ 74 fF, a 60 fF step after the off capacitance
xunit0_sw unit0_a drive0 unit0_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=3 ad=5.12 as=5.12 pd=33.28 ps=33.28 $ 3 x 8 um, about 30 ohm on (unit q 66), 15 fF off per side
xunit0_cn tank_n unit0_b sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xunit0_ra unit0_a bias0 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm, light load on the off node
xunit0_rb unit0_b bias0 vss sky130_fd_pr__res_high_po w=0.35 l=200

* bit 1
xunit1_cp tank_p unit1_a sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xunit1_sw unit1_a drive1 unit1_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=3 ad=5.12 as=5.12 pd=33.28 ps=33.28
xunit1_cn tank_n unit1_b sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xunit1_ra unit1_a bias1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xunit1_rb unit1_b bias1 vss sky130_fd_pr__res_high_po w=0.35 l=200

xunit2_cp tank_p unit2_a sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xunit2_sw unit2_a drive1 unit2_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=3 ad=5.12 as=5.12 pd=33.28 ps=33.28
xunit2_cn tank_n unit2_b sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xunit2_ra unit2_a bias1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xunit2_rb unit2_b bias1 vss sky130_fd_pr__res_high_po w=0.35 l=200

* bit 2
xunit3_cp tank_p unit3_a sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xunit3_sw unit3_a drive2 unit3_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=3 ad=5.12 as=5.12 pd=33.28 ps=33.28
xunit3_cn tank_n unit3_b sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xunit3_ra unit3_a bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xunit3_rb unit3_b bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200

xunit4_cp tank_p unit4_a sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xunit4_sw unit4_a drive2 unit4_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=3 ad=5.12 as=5.12 pd=33.28 ps=33.28
xunit4_cn tank_n unit4_b sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xunit4_ra unit4_a bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xunit4_rb unit4_b bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200

xunit5_cp tank_p unit5_a sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xunit5_sw unit5_a drive2 unit5_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=3 ad=5.12 as=5.12 pd=33.28 ps=33.28
xunit5_cn tank_n unit5_b sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xunit5_ra unit5_a bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xunit5_rb unit5_b bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200

xunit6_cp tank_p unit6_a sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xunit6_sw unit6_a drive2 unit6_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=3 ad=5.12 as=5.12 pd=33.28 ps=33.28
xunit6_cn tank_n unit6_b sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xunit6_ra unit6_a bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xunit6_rb unit6_b bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200

.ends
