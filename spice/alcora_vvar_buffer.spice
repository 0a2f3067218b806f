* unity-gain buffer of the filtered varactor gate bias, which drives vvar from a node that nothing loads
.subckt alcora_vvar_buffer in fb out vbias en enb vbuf vss

* tail, a copy of the replica
xtail tail vbias tail_switch vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 190 uA at tt; longer than the replica for its output resistance
xtail_switch tail_switch en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ off while disabled

* input pair, wide for its thermal noise and large against its flicker noise
* fb is tied to out where the buffer is placed, so the output follows the input at unity gain.
xinput mirror in tail vss sky130_fd_pr__nfet_01v8 w=192 l=2 nf=16 ad=27.84 as=31.32 pd=195.48 ps=222.36 $ about 1.7 mS at tt
xfeedback out fb tail vss sky130_fd_pr__nfet_01v8 w=192 l=2 nf=16 ad=27.84 as=31.32 pd=195.48 ps=222.36

* load mirror, lvt, so the input pair's drain stays 0.25 V above the tail at 1.62 V
xload_in mirror mirror vbuf vbuf sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_out out mirror vbuf vbuf sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output load sets the dominant pole, and the output starts every enable from 0 V
xout_cap out vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF
xout_clear out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
