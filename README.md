# Alcora

Alcora is a 2.44 GHz LC voltage-controlled oscillator for the frequency synthesizer of a wireless
microcontroller, built on SKY130. Its core runs from a 0.5 to 0.6 V rail by transformer
feedback. A cross-coupled nfet_01v8_lvt pair has its drains on the primary of a transformer,
centre-tapped to the core rail, and its sources on a coupled secondary, centre-tapped to ground.
There is no current source. When a drain falls, the source of the same device falls below ground
with it, so the pair swings the tank beyond its rail. The gates are coupled to the opposite
drains through MIM capacitors and biased from a diode-connected replica fed by a 50 uA reference.
The tank holds MOS varactors tuned from 0.1 to 1.1 V and a 3-bit switched MIM bank. Two
AC-coupled, self-biased inverter buffers on the 1.8 V rail drive the synthesizer's flip-flops.
A transistor-level prescaler divides the clock pins by 2 for the synthesizer and by 16 for a
band-select search, synthesisable SystemVerilog that picks the band code for a target while the
loop filter holds Vtune at 0.6 V.

A quadrature pair, `alcora_qvco`, puts two of these cores side by side, coupled at their gates
so that the I clocks lead the Q clocks by 90 degrees, for a radio's mixers.

The IP is the set of transistor-level SPICE subcircuits under `spice/` and the layout scripts of
the core and of the pair under `layout/`. The transformer is a lumped model with series loss, substrate and
oxide capacitance, coupling and leads, at a Q of 10 at 2.44 GHz. The core (pair, coupling
capacitors, gate resistors, fixed capacitance, varactors and bank with its switches) is drawn by
`layout/alcora_core.tcl` from the kit's device generators in Magic, and every simulation of the
whole circuit reads its extraction. The transformer, the bias, the tank's slow bias networks
and the buffers are schematics.

## Block diagram

```
 iref, en --> alcora_bias --vgate--+
                                   |            +----------------------------+
 vdd --- primary centre tap        +----------->|   alcora_core (drawn)      |
        +---------------+   tank_p, tank_n      |  pair, coupling C, gate R, |
        |  alcora_xfmr  |<--------------------->|  fixed C, varactors,       |
        |  (lumped, Q10)|   src_p, src_n        |  3-bit bank and switches   |
        +---------------+<--------------------->|                            |
 vss --- secondary centre tap                   +-------------+--------------+
                                                              ^ tune, vvar, drive, bias
                     vtune, band[2:0] --> alcora_tank_bias ---+
                                         tank_p |             | tank_n
                                    alcora_buffer              alcora_buffer   (vbuf, en)
                                         | clk_p               | clk_n
                          flip-flop clock pin          flip-flop clock pin   (testbench load)
```

| Block | File | Contents |
|---|---|---|
| alcora_xfmr | `spice/alcora_xfmr.spice` | lumped transformer: split windings with series loss, oxide and substrate networks, interwinding capacitance, coupling, 50 pH leads |
| alcora_core | `spice/alcora_core.spice`, `layout/alcora_core.tcl` | nfet_01v8_lvt pair (20 fingers of 5 um, L 0.25 um) in a common centroid with dummies, cap_mim_m3_1 gate coupling, res_high_po gate resistors, fixed MIM, MIM-coupled nfet_01v8 varactors, 3-bit binary bank of seven MIM units with their switches and off-node resistors |
| alcora_tank_bias | `spice/alcora_tank_bias.spice` | tuning node filter, varactor gate bias and its filter with the bypass timer, off-node bias, from copies of the replica current, bank drivers |
| alcora_vvar_buffer | `spice/alcora_vvar_buffer.spice` | unity-gain amplifier that drives vvar from the filtered varactor gate bias |
| alcora_bias | `spice/alcora_bias.spice` | replica finger and its 22 pF bypass, precharge of the bypass at start-up, enable logic, switch from the replica to the gate resistors |
| alcora_buffer | `spice/alcora_buffer.spice` | MIM coupling, inverter self-biased through res_high_po, second inverter, enable |
| alcora_vco | `spice/alcora_vco.spice` | top level, included by the testbenches |
| alcora_prescaler | `spice/alcora_prescaler.spice` | differential master-slave of clocked CMOS latches on clk_p and clk_n (div_p, div_n at half the VCO), three clocked-inverter divide-by-two stages (fb at the VCO over 16), enable |
| alcora_band_select | `rtl/*.sv` | band-select search: fb_clk edge counters, two-flop crossings, binary search over the codes with a fine count, boundary ratios; laid out by `make flow` on sky130_fd_sc_hd |
| wire loads | `spice/alcora_core_wires.spice` | estimated wiring from the drawn core's edge to the transformer's leads and the buffers, named in the configuration's `spice.include` |

## Layout of the core

`make layout` runs the script in batch Magic and writes `build/layout/alcora_core.gds`. The cell
is mirror symmetric about the pair's axis, with tank_p, src_p and gate_p on the left and their
n counterparts on the right. The pair is a common centroid of four 5-finger sections a side
(A B B A, then B A A B) with a dummy at each end and a 1 um gap at the axis. The coupling
capacitors, fixed capacitance, varactors and bank are mirrored about the same axis. tank_p,
tank_n, src_p and src_n are labelled on the edge that faces the transformer. The extraction is
capacitance only.

![Drawn core](doc/alcora_core_layout.png)

Four metal2 straps run over each half of the pair. From the top they carry the half's own
source, the other source, its own drain and the other drain, and below the pair two gate tracks
carry its own gate above the other. Every line trades places with its partner in the axis gap,
where the p line steps across on metal2 and the n line bridges over it on metal3. As a result,
each net has the neighbours of its mirror image. The sources rise on metal3 from the top strap
to the north edge and cross no strap, and the drains rise through vias to the tank's metal4,
which is split at the axis.

Each bank switch has three fingers of 8 um (24 um in all, L 0.15 um), so the a and b sides each
hold one outer and one inner strip, 5.12 um2 of junction a side. Each side's bar rises at its
own outer strip to a comb, and the gate bars are joined on both sides. The seven switches are
separate devices.

The guard rings of the pair's sections and of the dummies abut along the row. The axis gap is
bridged on local interconnect at the bottom of the rings, and a metal4 line down the axis ties
them to the vss pin, so the rings do not reach vss through the substrate alone.

The cell measures 59.9 x 135.6 um, 8117 um2 (`signoff run signoff/alcora_core.toml`), against a
budget of 20000 um2 that a goal in that configuration holds. Measured from the generator cells'
bounding boxes in the GDS that `make layout` writes, the area divides as follows.

| Part | Area (um2) | Share (%) |
|---|---|---|
| bank off-node resistors, fourteen of 200 um | 2898 | 35.7 |
| MIM capacitors, twenty | 1923 | 23.7 |
| pair with its dummies | 275 | 3.4 |
| switches, varactors, gate and varactor bias resistors | 408 | 5.0 |
| wiring and spacing | 2613 | 32.2 |

The wiring capacitance of each mirrored pair of nets below comes from the extracted layout.
`signoff extract signoff/alcora_core.toml alcora_core` wrote the extraction, and
`python3 layout/balance.py build/extracted/alcora_core.spice doc/core_balance.rst` took the
figures from it. Device capacitance is not included, the imbalance is the second figure less
the first over their mean, and `doc/core_balance.rst` lists every coupling between the pairs.

| Nets | Total, p (fF) | Total, n (fF) | Between them (fF) | Imbalance (%) |
|---|---|---|---|---|
| tank_p, tank_n | 142.29 | 142.29 | 20.92 | 0.0 |
| src_p, src_n | 39.52 | 39.62 | 5.30 | +0.2 |
| gate_p, gate_n | 50.43 | 50.49 | 3.62 | +0.1 |
| var_p, var_n | 39.70 | 39.85 | 0.00 | +0.4 |

| Coupling | (fF) | Mirror image | (fF) | Imbalance (%) |
|---|---|---|---|---|
| tank_p to src_p | 20.03 | tank_n to src_n | 20.06 | +0.2 |
| tank_p to src_n | 4.03 | tank_n to src_p | 4.00 | -0.7 |
| tank_p to gate_n | 20.78 | tank_n to gate_p | 20.72 | -0.3 |
| tank_p to gate_p | 4.80 | tank_n to gate_n | 4.85 | +1.1 |

## Layout of the quadrature pair

`layout/alcora_qcore.tcl` places two instances of the drawn core, the Q core mirrored about the
axis between them, and draws the coupling between them with straight wires. Each of the four
paths runs the same way: a metal5 line of about 14 um from a core's drain to the top plate of a
9.2 x 9.2 um MIM capacitor in the strip between the cores, the bottom plate through a 415 ohm
res_high_po to a metal5 gate line that runs across the whole width of the core it drives, at
the same height on the tank_p and tank_n sides. The cross that
makes I lead Q is in which track drops to which gate, so the strip itself is mirror symmetric,
and the lines change sides at two crossovers on the axis, where one line steps down on metal5
and the other passes under it at right angles on metal4. The parent reaches each core's metal4
only through via4 from metal5. The cell measures 24374 um2 (`signoff run
signoff/alcora_qcore.toml`, which also checks DRC, LVS and a planted fault in the coupling's
cross), and every simulation of the pair reads its capacitance-only extraction.

![Drawn pair](doc/alcora_qcore_layout.png)

The extracted wiring capacitance of each net of I against the same net of Q, from `signoff
extract signoff/alcora_qcore.toml alcora_qcore` and `python3 layout/balance.py --pair
build/extracted/alcora_qcore.spice doc/qcore_balance.rst`, which lists every coupling as well,
is below. Device capacitance is not included.

| I | Q | I (fF) | Q (fF) | Between them (fF) | Imbalance (%) |
|---|---|---|---|---|---|
| i_tank_p | q_tank_p | 161.35 | 161.35 | 0.00 | +0.0 |
| i_tank_n | q_tank_n | 161.19 | 161.19 | 0.00 | +0.0 |
| i_src_p | q_src_p | 39.52 | 39.52 | 0.00 | +0.0 |
| i_src_n | q_src_n | 39.62 | 39.62 | 0.00 | +0.0 |
| i_gate_p | q_gate_p | 70.10 | 70.15 | 0.00 | +0.1 |
| i_gate_n | q_gate_n | 69.99 | 69.94 | 0.07 | -0.1 |
| couple_ip | couple_qp | 12.96 | 12.96 | 0.00 | +0.0 |
| couple_in | couple_qn | 12.95 | 12.96 | 0.00 | +0.0 |
| i_var_p | q_var_p | 39.74 | 39.74 | 0.00 | +0.0 |
| i_var_n | q_var_n | 39.95 | 39.95 | 0.00 | +0.0 |

The largest difference between a coupling and the one that takes its place when the pair turns
by a quarter period is 0.50 fF, between the gate lines of the two cores at the crossovers.

## Ports of alcora_vco

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 0.5 to 0.6 V | core rail, primary centre tap |
| vbuf | supply | 1.62 to 1.98 V | buffer rail, bank logic, varactor and enable bias |
| vss | ground | | secondary centre tap, substrate |
| en | input | 1.8 V CMOS | enable, active high; low grounds the gate resistors, switches off the tank bias currents and holds clk_p and clk_n low. Hold low until vbuf is within its range. |
| band0, band1, band2 | input | 1.8 V CMOS | bank code, 0 gives the highest band |
| vtune | input | 0.1 to 1.1 V | varactor control; frequency rises with it |
| iref | input | 50 uA | bias reference, sunk by the replica; may rise with en |
| clk_p, clk_n | output | 1.8 V CMOS | clocks, each to one sky130_fd_sc_hd__dfxtp_1 clock pin |

## Results

The figures below come from one `.ci/run` in a clean clone, which runs `signoff run
signoff/alcora.toml` on the extracted core (capacitance only) with the other blocks from their
schematics. signoff's own table labels every row of that configuration "met on the schematic",
because its kind is models, although each run's `cells.spice` holds the Magic extraction of
alcora_core. The `xfmr`, `buffer` and `vvar_buffer` benches hold no core, so their figures come
from the schematics alone. The drawn core's own clock row comes from `signoff run
signoff/alcora_core.toml` in the same run. tt is 0.55 V, 1.8 V and 27 C; slow is ss, 0.5 V, 1.62
V and 0 C with high poly resistance and MIM capacitance; fast is ff, 0.6 V, 1.98 V and 70 C with
both low. Five crossings of these ranges are recorded in `doc/crossings.rst`. Only the model's
own rows compare the real-number model, and `doc/datasheet.rst` gives the rest of its figures.

| Figure | Limit | tt | slow | fast | Testbench | Source |
|---|---|---|---|---|---|---|
| clock at code 3, Vtune 0.6 V (GHz) | 2.40 to 2.48 at tt, 2.20 to 2.68 | 2.454 | 2.354 | 2.558 | vco | extracted core |
| drawn core with the transformer, code 3, Vtune 0.6 V (GHz) | 2.40 to 2.48 at tt | 2.454 | | | core | extracted core |
| duty cycle at clk_p (%) | 45 to 55 | 50.3 | 50.5 | 50.5 | vco | extracted core |
| duty cycle at clk_n (%) | 45 to 55 | 50.3 | 50.5 | 50.5 | vco | extracted core |
| duty cycle at clk_p, 20 mismatch samples (%) | 45 to 55 | | 49.8 to 50.9 | | vco | extracted core |
| duty cycle at clk_n, 20 mismatch samples (%) | 45 to 55 | | 50.0 to 50.8 | | vco | extracted core |
| core, bias and buffers (mW) | at most 5 at tt | 3.57 | 2.98 | 4.41 | vco | extracted core |
| core current in oscillation (mA) | | 4.03 | 3.71 | 4.35 | vco | extracted core |
| static pair current, en asserted, no oscillation (mA) | | 1.95 | 1.90 | 2.01 | bias | extracted core |
| static pair current over the replica's copy | 0.8 to 1.2 | 0.953 | 0.931 | 0.978 | bias | extracted core |
| current from vdd with en low (uA) | at most 1 | 0.0001 | 0.00003 | 0.002 | settle | extracted core |
| current from vbuf with en low (uA) | at most 1 | 0.004 | 0.0001 | 0.80 | settle | extracted core |
| clock 230 to 250 ns after en against 500 to 520 ns, reference flowing, worse of codes 3 and 0 (%) | at most 0.05 | 0.0037 | 0.0006 | 0.0018 | settle | extracted core |
| the same, reference rising with en (%) | at most 0.05 at slow | | 0.0013 | | settle_cold | extracted core |
| en to a clock within 0.05% of its settled value, reference flowing, worse of codes 3 and 0 (ns) | at most 150 | 113.9 | 127.8 | 102.5 | settle | extracted core |
| the same, reference rising with en (ns) | at most 150 at slow | | 113.8 | | settle_cold | extracted core |
| varactor filter's bypass opening after en (ns) | | 225 | 273 | 189 | settle | extracted core |
| clock step as the bypass opens, worse of codes 3 and 0 (%) | at most 0.05 | 0.0039 | 0.0025 | 0.0051 | settle | extracted core |
| kicked clock against the settled clock, worse of codes 3 and 0 (%) | at most 0.02 | 0.0041 | 0.0075 | 0.0044 | settle | extracted core |
| kicked tank against the settled tank, worse of codes 3 and 0 (%) | at most 0.02 | 0.0052 | 0.0085 | 0.0056 | settle | extracted core |
| longest wait after a band change to 0.05% (ns) | at most 250 at slow | | 88.5 | | band_step | extracted core |
| lowest frequency of the plane (GHz) | at most 2.40 | 2.239 | 2.137 | 2.348 | tune | extracted core |
| highest frequency of the plane (GHz) | at least 2.48 | 2.659 | 2.562 | 2.758 | tune | extracted core |
| least band overlap (MHz) | at least 0 | 20.9 | 15.5 | 27.2 | tune | extracted core |
| least fall from one code to the next at Vtune 0.6 V (MHz) | at least 1 | 41.1 | 41.8 | 40.1 | tune | extracted core |
| least differential tank amplitude (V peak) | at least 0.5 at slow | 1.44 | 1.32 | 1.51 | tune | extracted core |
| lowest source voltage (V) | at least -0.3 at fast | -0.240 | -0.221 | -0.245 | tune | extracted core |
| least small-signal loop gain of 24 states | at least 2 | 2.77 | 2.94 | 2.45 | tune | extracted core |
| largest oxide voltage, pair, varactors, off switches (V) | at most 1.8 | 1.56 | 1.55 | 1.55 | tune | extracted core |
| largest oxide voltage of an on bank switch (V) | stated in the datasheet | 1.84 | 1.66 | 2.02 | tune | extracted core |
| tuning node ripple, peak to peak (mV) | | 92.9 | 79.5 | 100.4 | vco | extracted core |
| start-up to 90%, 20 mismatch samples (ns) | at most 250 at slow | | 13.0 to 18.1 | | startup | extracted core |
| start-up to 90%, iref rising with en (ns) | at most 250 at slow | | 15.1 | | startup_cold | extracted core |
| start-up at 0.45 V, stretch (ns) | at most 250 | 13.5 | 15.6 | 13.3 | startup | extracted core |
| buffer bias settling (ns) | at most 250 | 32 | 34 | 25 | buffer | schematic |
| buffer self-bias phase margin (deg) | at least 60 | 91 | 69 | 96 | buffer | schematic |
| varactor bias buffer phase margin (deg) | at least 60 | 83.5 | 84.5 | 84.3 | vvar_buffer | schematic |
| transformer Q, primary and secondary | 9.5 to 10.5 at tt | 9.99, 10.00 | 11.09, 11.14 | 8.63, 8.61 | xfmr | schematic |
| signed secondary to primary ratio | 0.2 to 0.3 | 0.248 | 0.248 | 0.247 | xfmr | schematic |
| phase noise at 1 MHz, Leeson estimate from .noise, code 3 (dBc/Hz) | stretch, -110 | -120.7 | -121.2 | -119.8 | noise | extracted core |
| phase noise at 1 MHz, tank and every line into it, worse of codes 3 and 0 (dBc/Hz) | at most -115, goal -120 | -117.3 | -117.7 | -116.5 | noise | extracted core |
| the tank's Leeson figure over the lines together, least of codes 3 and 0 (dB) | goal 6 | 0.74 | 0.69 | 0.88 | noise | extracted core |
| bank carry step, code 3 to 4 over code 2 to 3 | 0.5 to 1.5 | 0.932 | 0.929 | 0.936 | bank | extracted core |
| model frequency error, 24 points and codes 0, 3, 7 at both supply ends (%) | at most 1 | 0.106 | 0.077 | 0.073 | model | model against extracted core |
| model pushing error over its tolerance | at most 1 | 0.37 | 0.36 | 0.55 | model | model against extracted core |
| model in Icarus against Verilator (%) | | 0 | 0 | 0 | model | model |
| core area (um2) | at most 20000 | 8117 | | | | drawn core |
| prescaler: output periods not divided exactly, 2.0 to 3.32 GHz | 0 | 0 | 0 | 0 | prescaler_sweep | schematic |
| prescaler: highest input frequency divided exactly (GHz) | at least 3.077 at slow | 4.33 | 3.475 | 4.33 | prescaler_sweep | schematic |
| the same, 20 mismatch samples (GHz) | at least 3.077 at slow | | 3.460 to 3.670 | | prescaler_sweep | schematic |
| prescaler power at 2.44 GHz (mW) | at most 0.3 at tt | 0.244 | 0.171 | 0.325 | prescaler | schematic |
| search: targets 2.400 to 2.480 GHz that the chosen band misses with Vtune 0.2 to 1.0 V | 0 | 0 | 0 | 0 | model | model |
| search: least Vtune margin over those targets (V) | | 0.116 | 0.098 | 0.071 | model | model |
| search: longest, start to done at 32 MHz, 2.400 to 2.480 GHz (us) | at most 20, goal 5 | 6.89 | 6.89 | 6.92 | model | model |
| search: longest over the logic bench, ends of the plane and a stopped fb_clk included (us) | at most 20, goal 5 | 11.1 | | | logic | RTL |
| search: Icarus against Verilator, results that differ | 0 | 0 | 0 | 0 | model | model |
| search: 2.400 to 2.480 GHz on the tt band table, misses | 0 | 0 | | | logic | RTL |
| search: hand-written cases missed, listed | | 2 of 106 | | | logic | RTL |
| search: restarts that fail, and outputs unknown after reset | 0 | 0, 0 | | | logic | RTL |
| routed search: worst setup and hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.494, 0.130 | | | flow | routed |
| routed search: routing, DRC, antenna, slew, capacitance and fanout violations | 0 | 0 | | | flow | routed |
| routed search: cells and cell area (um2) | | 1728, 14604 | | | flow | routed |
| routed netlist in the logic testbench: misses, restarts that fail, unknowns | 0 | 0, 0, 0 | | | flow | routed |
| search around the whole circuit, 2.445 GHz: code chosen (model's code) | the model's | 3 (3) | | | closed_loop | extracted core |

The oxide row also runs at fast and 0 C (1.60 V, row `oxide_stress_cold`), where the bands'
bottom is 2.371 GHz (row `tuning_low_cold`) and an on bank switch holds 2.03 V, which the
datasheet states with its reason.

The vco and buffer benches carry the prescaler on clk_p and clk_n, each of its outputs into
2 fF, on a rail of its own, so the power above counts the buffers' drive of its clock gates
(0.055 mW at tt) and not the prescaler's own 0.244 mW. The other whole-circuit benches leave it
out, because the tank sees the clock pins only through both inverters of each buffer, and the
clock at code 3 moved by at most 0.0004% with it attached.

The replica sets a static pair current of about 1.95 mA at tt. In oscillation the tail-less
pair draws 3.7 to 4.4 mA from vdd, because each device conducts hard near its peak gate drive.
The tank bias draws about 360 uA from vbuf while enabled: about 190 uA in the varactor bias
buffer, 113 uA in the varactor gate diodes, 30 uA in the off-node bias and 19 uA in the copies.
The quiet bias below costs about 0.4 mW of the 3.57 mW at tt. With en low the pair, the buffers
and every bias copy are off: vdd draws at most 0.002 uA and vbuf at most 0.80 uA (fast,
70 C), both averaged over the transient before en, apart from the testbench's own reference.

### Varactor bias and settling

The varactor gates sit behind 5 kohm on vvar, which comes from 32 unit diodes of the varactor's
flavour fed from a mirror of the replica current. The diodes and their current source carry
about 55 nV/rtHz at 1 MHz, and the varactors turn the noise of their gate-to-tune voltage into
phase noise at -78 MHz/V at code 3 and -94 MHz/V at code 0, so vvar is taken from a quiet node
instead. An lvt pfet held off, with its gate and well on the diode node, joins that node to the
diodes as a resistor of gigaohms, and 2 pF on it puts the filter's corner at about 1 Hz at tt
and under 300 Hz at fast. A unity-gain amplifier of 190 uA (`alcora_vvar_buffer`) drives vvar
from the quiet node, because the varactor gates draw about 12 fC when the swing starts and about
30 nA of gate current at fast, which a filtered vvar could not supply. Four copies of the
replica feed the mirror, so the mirror gates slew within about 30 ns and the copies' noise is
multiplied by about 6.

The filter is bypassed from en by an lvt pfet until a timer, charged by a copy of the mirror,
trips 189 to 273 ns after en over the three corners. By then the diodes have settled, and the
clock moves by at most 0.005% as the bypass opens, with a half-size dummy switch taking back
the bypass's channel charge. The bias copies are off while disabled and the timer is cleared,
so vvar, voff and the off nodes start from 0 V at every en. The off-node bias has twice its
former current and lvt passes, so the off nodes no longer lag at slow.

The clock at the pin is then within 0.05% of its settled value 102 to 128 ns after en over the
three corners and band codes 3 and 0, with the reference flowing before en, and 114 ns at slow
with it rising with en. A band change with en held settles to 0.05% within 89 ns (slow, code 7
to 0). A synthesizer should therefore wait 150 ns after en and after each change of the code
before it counts the clock, which rows `settle_wait` and `settle_wait_cold` hold. The waits
hold for en raised once vbuf has settled; with en high while vbuf rises, the timer trips before
the diodes have settled and the clock stays away from its settled value until the filter
recovers (milliseconds to seconds). The goal of
100 ns is not met at any corner (102.5 ns at fast). `make band-step-long` holds each code for 1
us at slow: the bench's reference 180 to 200 ns after each change lies within 0.0034% of the
clock 800 ns later, and the longest wait against that later clock is 91.1 ns. `make
settle-long`, which carries the tt run on to 2 us after en, was last run on the earlier tank
bias and was not repeated.

The benches that kick the tank (vco, tune, bank, noise, sweep, core and the model's runs) start
from the operating point with en held high, kick the tank at 2 ns, and measure from 30 ns after
the kick, the clock over 50 cycles and the tank over the 14 ns up to 46 ns. The settle bench
shows at each corner and at codes 3 and 0 that such a run reads the settled frequency within
0.009%, at the clock pin and at the tank. It runs at an 8 ps step, which lowers the clock by
about 0.1% in both of its runs alike; `make settle-step` runs it at 8 and 4 ps at slow and fast,
and its differences and waits moved by at most 0.003% and 1 ns. The tune bench also runs at
8 ps, to keep CI within its CPU budget: against its 4 ps runs at tt the plane's ends moved by
0.04 and 0.07%, the least overlap by 0.06 MHz, the amplitude by 0.2 mV, the lowest source by
2 mV and the largest oxide voltage by 0.5 mV, and the loop gain not at all. Only the startup, startup_cold,
settle, settle_cold and band_step benches start from en low. The duty cycle measured this way is
the settled one: measured from the first cycles after en, while the buffers' self-bias still
settled, it had read 50.0% at tt, against 47.1% settled, which led to the resizing recorded in
`doc/failures.rst`.

The tuning node ripple is 79 to 100 mV peak to peak, larger than before the decap was reduced
from 1.9 pF. An earlier FFT, with the larger decap, put most of it at twice the carrier, and it
was not repeated. The varactors' source and drain sit on the tuning node while their gates swing
in antiphase, so the ripple is common to both and lies far above any synthesizer loop
bandwidth, and the clock figures above are measured with it present.

The phase noise is an estimate from `.noise` at the bias point: ngspice has no periodic noise
analysis. The tank's own figure takes the noise factor from the noise across the tank and
combines it with the loaded tank's Q and its power in Leeson's formula. A common-mode line into
the tank does not appear across it, so the `noise` bench adds each line's share,
(K v_n / f_m)^2 / 2, at code 3 and at code 0, whose Kvco is largest. Its noise v_n comes from
`.noise` at the bias point and its sensitivity K from kicked runs with a small bench current on
the line, solved so that each K holds the other lines. The lines are the varactor control (the
mean gate-to-tune voltage of the two varactors, which holds vvar, the gate resistors and the
tuning node inside its filter), the pair's gate bias (the mean of the two gates) and the mean of
the bank's off nodes. Their shares are added as powers. The total is -117.3, -117.7 and
-116.5 dBc/Hz at tt, slow and fast, worst at code 0, within the -115 dBc/Hz of row
`phase_noise_total`. Its goal of -120 dBc/Hz is not met: the varactor control still carries 12
to 14 nV/rtHz, about two thirds of its power from the buffer and the rest from the gate resistors
and the tuning node's resistor, so the lines stand within 1 dB of the tank instead of 6 dB
under it. The loop filter's and the reference's own noise are the synthesizer's, so their
testbench resistors are noiseless and the datasheet gives what each line must hold. Rows still
open are listed in `signoff/pending`, which CI prints.

The start-up testbench seeds the tank with a 20 ps differential current pulse at en, from the
en-low operating point, with the reference flowing from t = 0, and runs 100 ns, since the
settling rows cover the tail. The
`startup_cold` testbench raises iref with en at slow. The bias bypass then charges through a
precharge pfet from vbuf, which a scaled replica of the pair turns off 50 to 110 mV below the
bias target, and the core reaches 90% 15.1 ns after en, inside the 13.0 to 18.1 ns of the
mismatch samples with the reference flowing first. The settle_cold row shows that the
frequency settles as fast in that case, so the reference needs no lead time before en.

Four studies were run once on the extracted core with this design. `make startup-step` gave
t90 of 16.919 and 17.602 ns at a 4 ps maximum step and 16.916 and 17.598 ns at 2 ps for the
same two samples at slow. `make lead-effect` gave 2.4537 GHz at tt with the transformer's leads
and 2.4718 GHz with them shorted. `make sweep` gave code 3 from 2.412 to 2.487 GHz at tt,
2.313 to 2.383 GHz at slow and 2.515 to 2.595 GHz at fast over Vtune 0.1 to 1.1 V, rising at
every 0.1 V step by 21 to 99 MHz/V. `make crossings` is recorded in `doc/crossings.rst`.

### Quadrature pair

`signoff run signoff/alcora_qvco.toml` runs the pair's rows on its extraction at the three
corners, at a transformer coupling of k = 0.002, with every clock pin loaded by an hd flip-flop
clock pin and a prescaler on I and on Q (the band bench has a copy of the prescaler's input
load in place of the whole divider). Every row is met. The pair leads Q by 89.58 to 89.99
degrees at the clock pins at the corners and by 88.90 to 92.18 degrees over 20 mismatch samples
at slow (limit 87 to 93), takes 7.74 mW at tt (limit 8, goal 6 not reached), covers 2.105 to
2.497 GHz at slow and 2.308 to 2.683 GHz at fast with at least 17.9 MHz of band overlap, starts
in 56.1 ns at slow with I leading from kicks of either sign, and its Leeson estimate lies
0.72 dB below the single core's. `doc/quadrature.rst` holds the hand analysis and
`doc/datasheet.rst` the figures by corner.

## Model and datasheet

`model/alcora_vco.sv` is a real-number SystemVerilog model of `alcora_vco` with the IP's own
pins. It gives the frequency from the tank's inductance, fixed capacitance, bank unit and a
tanh curve of the varactors, with the tank's capacitance change per volt of vdd taken straight
between four knots in Vtune, and the amplitude and the start-up delay from en, and it drives
clk_p and clk_n. The `model` testbench fits its parameters at each corner from transistor runs
on the extracted core at Vtune values that it never compares, runs it in Icarus and in
Verilator, and compares it with whole-circuit runs at every code at Vtune 0.1, 0.6 and 1.1 V,
and at codes 0, 3 and 7 at those Vtune values at vdd 0.5 and 0.6 V, where it also prints the
transistors' pushing beside the model's. The datasheet, `doc/datasheet.rst`, gives the
electrical characteristics over the corners with the source and run of each figure, the waits
after en and after a band change, the phase noise with every line into the tank, pushing beside
Kvco, what vdd, vbuf, iref and vtune must hold, the fitted parameters, Kvco per band and the
area.

## Use

The project needs ngspice (45 is used here) with its d_cosim bridge to Icarus (`ivlng.so` and
`ivlng.vpi` in ngspice's library folder), Magic with the SKY130A PDK under `PDK_ROOT` (default
`/opt/pdk`), Icarus Verilog (12 or 13) and Verilator (5.032 or 5.046) for the model and the
search, the versions that its tests were run with, OpenROAD-flow-scripts under `FLOW_HOME`
(default `/opt/orfs/flow`) with its yosys, OpenROAD and OpenSTA for the search's flow, Python 3,
GNU make and patch, and `signoff`, the project's sign-off tool, which it does not provide. Only a run whose last line reads SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`.

On a fresh machine with those installed, the whole circuit at typical, every testbench and its
figures, runs with

    make typical

and the tests with

    make test

Each command does its own set-up: `make typical` draws the core first, and `make test` makes a
virtual environment under `build/venv` and installs pytest into it when it is missing, because a
distribution's own python3 refuses pip installs (`make test PYTHON3=/usr/bin/python3` picks the
interpreter that the environment is made from). `bash .ci/run` installs any missing tool, runs
`make layout` and `make test`, then `signoff run` on each configuration in `signoff/`, as CI
does, and prints its wall and CPU time; it runs a third of the cores as signoff jobs. The last
clean clone, on an 8-core machine, took 3490 s and 241.0 CPU minutes: over the budget of 180 CPU
minutes, set so that CI finishes within its 120 minutes on 2 cores, and over the 30 minutes of
wall time aimed at; neither is met yet. On a faster 8-core machine, before the solver and job
changes, the configurations took 2305 s and 186.7 CPU minutes, and before the quadrature pair
1563 s and 125.8 CPU minutes (see "CI over its CPU budget with the pair" in `doc/failures.rst`).
`make test` also passes with `/usr/bin` first on the path, which gives the distribution's Icarus 12.0 and Verilator
5.032. `make crossings`, `make sweep`, `make startup-step`, `make settle-step`, `make
band-step-long`, `make lead-effect` and `make settle-long` run the longer studies that CI
leaves out, and
`make layout-png` redraws the layout plot with KLayout. `make flow` lays out the band-select
search with OpenROAD-flow-scripts under `build/flow`, and `make closed-loop` runs the search
around the whole circuit at three targets and the three corners (about 2 CPU hours). `make model-fit` fits the model at the
three corners, `make model-sweep` runs it over the whole tuning plane and supply range with
those parameters, and `make plots` redraws the datasheet's plots from both, after installing
matplotlib into the same environment. For the pair, `make qvco-plane` runs every code at Vtune
0.1, 0.6 and 1.1 V at the three corners, `make qvco-k` runs the phase and amplitude over the
transformers' coupling k, `make qmodel-fit` fits the pair's model at each corner, `make
qvco-search` runs the band-select search on the pair's fitted plane, and `make qvco-mismatch`
runs the 20 samples that `make plots` draws as a histogram. `make spice` writes
`spice/alcora_xfmr_pair.spice` from the single transformer.

## Repository

| Path | Contents |
|---|---|
| `spice/` | the blocks, and `xfmr_pair.py`, which writes the pair's two transformers into one subcircuit |
| `layout/` | the layout scripts of the core and of the quadrature pair, the script that plots them and `balance.py`, which reads the extracted capacitance of the mirrored nets |
| `benches/` | ngspice testbenches, `measure.py`, which takes the figures from their tables, the command benches of the tuning plane, the phase noise, the settling, the model, the search's logic, its flow and its closed loop, the prescaler's measurements, the quadrature pair's benches with `qmeasure.py`, and the configurations of the crossings and the studies |
| `signoff/` | the configurations of the whole circuit, the drawn core, the drawn pair and the quadrature pair, the copied limits and the pending list |
| `tests/` | tests of the measurements, the start-up check on an unbiased copy, planted faults, and the inputs the tests write in `tests/cases/` |
| `model/` | the real-number SystemVerilog models of the VCO and of the quadrature pair, their testbenches, the script that runs them in Icarus or Verilator, the sweeps, and `pair_plane.py`, which puts the pair's fit into the single model's parameters for the search |
| `rtl/` | the band-select search, its testbenches around the model and on band tables (`rtl/tb/`), the script that runs it around the model, and its own README |
| `flow/` | the OpenROAD-flow-scripts configuration of the search, its constraints and hooks |
| `doc/` | the datasheet and its plots with the scripts that make them, the review table, the crossings, the design failures met, the quadrature pair's hand analysis and phase histogram, the layout plots and the core's and pair's balance tables that `layout/balance.py` wrote |
