.subckt alcora_tank tank_p tank_n vtune band0 band1 band2 vbuf vss

* fixed capacitance across the tank, about 0.69 pF a side, brings code 3 at vtune 0.6 V to about 2.46 GHz
xfixed tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* tuning node filter
xfilter vtune tune vss sky130_fd_pr__res_high_po w=0.35 l=2 $ about 3 kohm, with the decap it filters the loop-filter line
xtune_cap tune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF, under 20 mV of ripple on the tuning node

* varactors
xcouple_p tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 460 fF, near 3x the varactor cmax to keep the span
xcouple_n tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 460 fF
xvar_p tune gate_p tune vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ 165 fF cmax, 80 fF span through the coupling cap
xvar_n tune gate_n tune vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ 165 fF cmax
xgate_res_p vvar gate_p vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm, far above the tank reactance
xgate_res_n vvar gate_n vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm

* varactor gate bias
xvar_res vbuf vvar vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm, 3 uA into the stack
xvar_top vvar vvar var_mid vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 $ varactor length, wide for about 0.6 V at 3 uA
xvar_bottom var_mid var_mid vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 $ same device as the top diode
xvar_cap vvar vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* half-rail bias for off switches
xhalf_top vbuf vhalf vss sky130_fd_pr__res_high_po w=0.35 l=250 $ about 250 kohm each, 3.6 uA
xhalf_bottom vhalf vss vss sky130_fd_pr__res_high_po w=0.35 l=250 $ equal to the top for half the rail
xhalf_cap vhalf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* bit 0
xinv0_n gate_bar0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xinv0_p gate_bar0 band0 vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for mobility
xdrive0_n gate0 gate_bar0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an off gate against the drain coupling
xdrive0_p gate0 gate_bar0 vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xbias0_n bias0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unloaded output
xbias0_p bias0 band0 vhalf vhalf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unloaded output

xunit0_cp tank_p unit0_a sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ 67 fF, a 55 fF step after the off capacitance
xunit0_sw unit0_a gate0 unit0_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.5 as=5.2 pd=25.2 ps=37.7 $ about 30 ohm on (unit q 66), 13 fF off per side
xunit0_cn unit0_b tank_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ 67 fF
xunit0_ra unit0_a bias0 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm, light load on the off node
xunit0_rb unit0_b bias0 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm

* bit 1
xinv1_n gate_bar1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xinv1_p gate_bar1 band1 vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for mobility
xdrive1_n gate1 gate_bar1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
xdrive1_p gate1 gate_bar1 vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xbias1_n bias1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unloaded output
xbias1_p bias1 band1 vhalf vhalf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unloaded output

xunit1_cp tank_p unit1_a sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ as unit 0
xunit1_sw unit1_a gate1 unit1_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.5 as=5.2 pd=25.2 ps=37.7 $ as unit 0
xunit1_cn unit1_b tank_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ as unit 0
xunit1_ra unit1_a bias1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ as unit 0
xunit1_rb unit1_b bias1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ as unit 0

xunit2_cp tank_p unit2_a sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ as unit 0
xunit2_sw unit2_a gate1 unit2_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.5 as=5.2 pd=25.2 ps=37.7 $ as unit 0
xunit2_cn unit2_b tank_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ as unit 0
xunit2_ra unit2_a bias1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ as unit 0
xunit2_rb unit2_b bias1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ as unit 0

* bit 2
xinv2_n gate_bar2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xinv2_p gate_bar2 band2 vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for mobility
xdrive2_n gate2 gate_bar2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
xdrive2_p gate2 gate_bar2 vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xbias2_n bias2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unloaded output
xbias2_p bias2 band2 vhalf vhalf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unloaded output

xunit3_cp tank_p unit3_a sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ as unit 0
xunit3_sw unit3_a gate2 unit3_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.5 as=5.2 pd=25.2 ps=37.7 $ as unit 0
xunit3_cn unit3_b tank_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ as unit 0
xunit3_ra unit3_a bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ as unit 0
xunit3_rb unit3_b bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ as unit 0

xunit4_cp tank_p unit4_a sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ as unit 0
xunit4_sw unit4_a gate2 unit4_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.5 as=5.2 pd=25.2 ps=37.7 $ as unit 0
xunit4_cn unit4_b tank_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ as unit 0
xunit4_ra unit4_a bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ as unit 0
xunit4_rb unit4_b bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ as unit 0

xunit5_cp tank_p unit5_a sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ as unit 0
xunit5_sw unit5_a gate2 unit5_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.5 as=5.2 pd=25.2 ps=37.7 $ as unit 0
xunit5_cn unit5_b tank_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ as unit 0
xunit5_ra unit5_a bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ as unit 0
xunit5_rb unit5_b bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ as unit 0

xunit6_cp tank_p unit6_a sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ as unit 0
xunit6_sw unit6_a gate2 unit6_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.5 as=5.2 pd=25.2 ps=37.7 $ as unit 0
xunit6_cn unit6_b tank_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ as unit 0
xunit6_ra unit6_a bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ as unit 0
xunit6_rb unit6_b bias2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ as unit 0

.ends
