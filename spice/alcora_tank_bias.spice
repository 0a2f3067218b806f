* slow bias of the drawn tank: tuning filter, varactor gate bias, off-node bias and bank drivers
.subckt alcora_tank_bias vtune tune vvar band0 band1 band2 drive0 drive1 drive2 bias0 bias1 bias2 vbias vbuf vss

* tuning node filter
xfilter vtune tune vss sky130_fd_pr__res_high_po w=0.35 l=2 $ about 3 kohm, with the decap it filters the loop-filter line
xtune_cap tune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF

* bias current, a copy of the replica
* The pfets take the copy to vbuf, so that neither bias point below follows the buffer rail.
xcopy mirror vbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.75 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about 4 uA, with six times the area of a 0.42 x 0.25 copy against mismatch
xmirror_in mirror mirror vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so the copies ignore vbuf
xmirror_var vvar mirror vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_off voff mirror vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* varactor gate bias
* A narrow, long diode of the varactor's flavour runs in strong inversion, so vvar tracks the
* varactor threshold by process but neither rises at cold nor moves with the poly corner.
xvvar_diode vvar vvar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1.05 V at 4 uA
xvvar_cap vvar vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* off-node bias of the bank
* This diode sits near its zero temperature coefficient point, so voff holds 0.7 to 0.8 V.
xvoff_diode voff voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA per um
xvoff_cap voff vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* bit 0
xinv0_n bar0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xinv0_p bar0 band0 vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for mobility
xdrive0_n drive0 bar0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an off gate against the drain coupling
xdrive0_p drive0 bar0 vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xbias0_n bias0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unloaded output
xbias0_p bias0 band0 voff voff sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unloaded output

* bit 1
xinv1_n bar1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1_p bar1 band1 vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrive1_n drive1 bar1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive1_p drive1 bar1 vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias1_n bias1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias1_p bias1 band1 voff voff sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2
xinv2_n bar2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2_p bar2 band2 vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrive2_n drive2 bar2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive2_p drive2 bar2 vbuf vbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias2_n bias2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias2_p bias2 band2 voff voff sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
