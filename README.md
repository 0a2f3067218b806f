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

The IP is the set of transistor-level SPICE subcircuits under `spice/` and the layout script of
the core under `layout/`. The transformer is a lumped model with series loss, substrate and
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
| alcora_tank_bias | `spice/alcora_tank_bias.spice` | tuning node filter, varactor gate bias and off-node bias from a copy of the replica current, bank drivers |
| alcora_bias | `spice/alcora_bias.spice` | replica finger and its 22 pF bypass, precharge of the bypass at start-up, enable logic, switch from the replica to the gate resistors |
| alcora_buffer | `spice/alcora_buffer.spice` | MIM coupling, inverter self-biased through res_high_po, second inverter, enable |
| alcora_vco | `spice/alcora_vco.spice` | top level, included by the testbenches |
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

The cell measures 59.9 x 135.6 um, 8119 um2 (`signoff run signoff/alcora_core.toml`), against a
budget of 20000 um2 that a goal in that configuration holds. Measured from the generator cells'
bounding boxes in the GDS that `make layout` writes, the area divides as follows.

| Part | Area (um2) | Share (%) |
|---|---|---|
| bank off-node resistors, fourteen of 200 um | 2898 | 35.7 |
| MIM capacitors, twenty | 1923 | 23.7 |
| pair with its dummies | 275 | 3.4 |
| switches, varactors, gate and varactor bias resistors | 453 | 5.6 |
| wiring and spacing | 2570 | 31.7 |

The wiring capacitance of each mirrored pair of nets below comes from the extracted layout.
`signoff extract signoff/alcora_core.toml alcora_core` wrote the extraction, and
`python3 layout/balance.py build/extracted/alcora_core.spice doc/core_balance.rst` took the
figures from it. Device capacitance is not included, the imbalance is the second figure less
the first over their mean, and `doc/core_balance.rst` lists every coupling between the pairs.

| Nets | Total, p (fF) | Total, n (fF) | Between them (fF) | Imbalance (%) |
|---|---|---|---|---|
| tank_p, tank_n | 142.30 | 142.29 | 20.92 | 0.0 |
| src_p, src_n | 39.52 | 39.62 | 5.30 | +0.2 |
| gate_p, gate_n | 50.50 | 50.56 | 3.62 | +0.1 |
| var_p, var_n | 39.70 | 39.85 | 0.00 | +0.4 |

| Coupling | (fF) | Mirror image | (fF) | Imbalance (%) |
|---|---|---|---|---|
| tank_p to src_p | 20.03 | tank_n to src_n | 20.06 | +0.2 |
| tank_p to src_n | 4.03 | tank_n to src_p | 4.00 | -0.7 |
| tank_p to gate_n | 20.78 | tank_n to gate_p | 20.72 | -0.3 |
| tank_p to gate_p | 4.80 | tank_n to gate_n | 4.85 | +1.1 |

## Ports of alcora_vco

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 0.5 to 0.6 V | core rail, primary centre tap |
| vbuf | supply | 1.62 to 1.98 V | buffer rail, bank logic, varactor and enable bias |
| vss | ground | | secondary centre tap, substrate |
| en | input | 1.8 V CMOS | enable, active high; low grounds the gate resistors and holds clk_p and clk_n low |
| band0, band1, band2 | input | 1.8 V CMOS | bank code, 0 gives the highest band |
| vtune | input | 0.1 to 1.1 V | varactor control; frequency rises with it |
| iref | input | 50 uA | bias reference, sunk by the replica; may rise with en |
| clk_p, clk_n | output | 1.8 V CMOS | clocks, each to one sky130_fd_sc_hd__dfxtp_1 clock pin |

## Results

The figures below come from one run of `signoff run signoff/alcora.toml -j 5`, the run that CI
makes, on the extracted core (capacitance only) with the other blocks from their schematics.
The `xfmr` and `buffer` benches hold no core, so their figures come from the schematics alone.
The drawn core's own clock row comes from `signoff run signoff/alcora_core.toml`. The `bank`
and `model` rows come from the later run that `.ci/run` makes without `-j 5`, and `make
model-fit` gave the same model figures. tt is
0.55 V, 1.8 V and 27 C; slow is ss, 0.5 V, 1.62 V and 0 C with high poly resistance and MIM
capacitance; fast is ff, 0.6 V, 1.98 V and 70 C with both low. Five crossings of these ranges
are recorded in `doc/crossings.rst`. Only the model's own agreement row compares the
real-number model, and `doc/datasheet.rst` gives the rest of its figures.

| Figure | Limit | tt | slow | fast | Testbench | Source |
|---|---|---|---|---|---|---|
| clock at code 3, Vtune 0.6 V (GHz) | 2.40 to 2.48 at tt, 2.20 to 2.68 | 2.447 | 2.348 | 2.550 | vco | extracted core |
| drawn core with the transformer, code 3, Vtune 0.6 V (GHz) | 2.40 to 2.48 at tt | 2.450 | | | core | extracted core |
| duty cycle at the clock pin (%) | 45 to 55 | 50.0 | 50.7 | 48.9 | vco | extracted core |
| duty cycle, 20 mismatch samples (%) | 45 to 55 | | 49.9 to 51.3 | | vco | extracted core |
| core, bias and buffers (mW) | at most 5 at tt | 2.66 | 2.19 | 3.37 | vco | extracted core |
| core current in oscillation (mA) | | 3.83 | 3.51 | 4.15 | vco | extracted core |
| static pair current, en asserted, no oscillation (mA) | | 1.95 | 1.90 | 2.01 | bias | extracted core |
| static pair current over the replica's copy | 0.8 to 1.2 | 0.953 | 0.931 | 0.978 | bias | extracted core |
| disabled current from vdd (uA) | | 0.0001 | 0.00003 | 0.002 | vco | extracted core |
| disabled current from vbuf (uA) | | 14.9 | 13.7 | 16.6 | vco | extracted core |
| lowest frequency of the plane (GHz) | at most 2.40 | 2.238 | 2.135 | 2.346 | tune | extracted core |
| highest frequency of the plane (GHz) | at least 2.48 | 2.664 | 2.567 | 2.763 | tune | extracted core |
| least band overlap (MHz) | at least 0 | 21.8 | 16.6 | 27.3 | tune | extracted core |
| least differential tank amplitude (V peak) | at least 0.5 at slow | 1.43 | 1.31 | 1.51 | tune | extracted core |
| lowest source voltage (V) | at least -0.3 at fast | -0.242 | -0.222 | -0.250 | tune | extracted core |
| least small-signal loop gain of 24 states | at least 2 | 2.88 | 3.04 | 2.54 | tune | extracted core |
| largest oxide voltage, pair, varactors, off switches (V) | at most 1.8 | 1.65 | 1.64 | 1.64 | tune | extracted core |
| tuning node ripple, peak to peak (mV) | | 52.9 | 44.5 | 58.0 | vco | extracted core |
| start-up to 90%, 20 mismatch samples (ns) | at most 250 at slow | | 13.4 to 17.1 | | startup | extracted core |
| start-up to 90%, iref rising with en (ns) | at most 250 at slow | | 15.1 | | startup_cold | extracted core |
| start-up at 0.45 V, stretch (ns) | at most 250 | 13.9 | 15.7 | 13.7 | startup | extracted core |
| buffer bias settling (ns) | at most 250 | 33 | 37 | 26 | buffer | schematic |
| buffer self-bias phase margin (deg) | at least 60 | 92 | 73 | 96 | buffer | schematic |
| transformer Q, primary and secondary | 9.5 to 10.5 at tt | 9.99, 10.00 | 11.09, 11.14 | 8.63, 8.61 | xfmr | schematic |
| signed secondary to primary ratio | 0.2 to 0.3 | 0.248 | 0.248 | 0.247 | xfmr | schematic |
| phase noise at 1 MHz, Leeson estimate from .noise (dBc/Hz) | stretch, -110 | -120.8 | -121.3 | -120.0 | noise | extracted core |
| bank carry step, code 3 to 4 over code 2 to 3 | 0.5 to 1.5 | 0.932 | 0.929 | 0.936 | bank | extracted core |
| model frequency error, 24 points and codes 0 and 7 at 0.5 and 0.6 V (%) | at most 1 | 0.072 | 0.049 | 0.099 | model | model against extracted core |
| model in Icarus against Verilator (%) | | 0 | 0 | 0 | model | model |
| core area (um2) | at most 20000 | 8184 | | | | drawn core |

The replica sets a static pair current of about 1.95 mA at tt. In oscillation the tail-less
pair draws 3.5 to 4.2 mA from vdd, because each device conducts hard near its peak gate drive.
With en low the pair and buffers are off, and vdd draws under 0.003 uA. vbuf still draws 14 to
17 uA, mostly in the three copies of the replica current (about 4 uA each) that hold the
varactor and off-node bias, so that the tank's bias points stand ready at en. The figures are
averaged over the transient before en, apart from the testbench's own reference.

The tuning node ripple is 44 to 58 mV peak to peak. An FFT of the last 40 ns of the tt run put
18 mV of it at twice the carrier (4.9 GHz) and under 1.3 mV rms below 1 GHz. The varactors'
source and drain sit on the tuning node while their gates swing in antiphase, so the ripple is
common to both and lies far above any synthesizer loop bandwidth. It moves the average
tuning node by about 5 mV at tt, which the loop absorbs, and the clock figures above are
measured with it present.

The phase noise is an estimate: ngspice has no periodic noise analysis, so the noise factor is
taken from `.noise` at the bias point, referred to a current across the tank, and combined with
the loaded tank's Q and its power in Leeson's formula. Rows still open are listed in
`signoff/pending`, which CI prints.

The start-up testbench seeds the tank with a 20 ps differential current pulse at en, from the
en-low operating point, with the reference flowing from t = 0. The `startup_cold` testbench
raises iref with en at slow. The bias bypass then charges through a precharge pfet from vbuf,
which a scaled replica of the pair turns off 50 to 110 mV below the bias target, and the core
reaches 90% 15.1 ns after en, inside the 13.4 to 17.1 ns of the mismatch samples with the
reference flowing first, so in that run the reference needed no lead time before en. At each corner
the tune testbench prints the code-0 amplitude at Vtune 1.1 V and the code-7 amplitude at 0.1 V.
The fast code-0 amplitude (1.64 V) is 1.25 times the slow code-7 amplitude (1.31 V).

Three further runs were recorded once on the extracted core. `make startup-step` gave t90 of
16.625 and 17.104 ns at a 4 ps maximum step and 16.622 and 17.101 ns at 2 ps, for the same two
samples at slow. `make lead-effect` gave 2.4475 GHz at tt with the transformer's leads and
2.4665 GHz with them shorted, so the leads lower the clock by 0.8%. `make sweep` runs code 3
from Vtune 0.1 to 1.1 V in 0.1 V steps at the three corners. It gave 2.411 to 2.487 GHz at tt,
2.312 to 2.384 GHz at slow and 2.514 to 2.595 GHz at fast, rising at every step, with a slope of
36 to 99 MHz/V and 72 to 81 MHz/V on average.

## Model and datasheet

`model/alcora_vco.sv` is a real-number SystemVerilog model of `alcora_vco` with the IP's own
pins. It gives the frequency from the tank's inductance, fixed capacitance, bank unit and a
tanh curve of the varactors, with a supply pushing term, and the amplitude and the start-up
delay from en, and it drives clk_p and clk_n. The `model` testbench fits its parameters at
each corner from transistor runs on the extracted core at Vtune values and supplies that it
never compares, runs it in Icarus and in Verilator, and compares it with whole-circuit runs at
every code at Vtune 0.1, 0.6 and 1.1 V and at codes 0 and 7 at both supply ends. The datasheet,
`doc/datasheet.rst`, gives the electrical characteristics over the corners with the source and
run of each figure, the fitted parameters, Kvco per band and the area.

## Use

The project needs ngspice (45 is used here), Magic with the SKY130A PDK under `PDK_ROOT`
(default `/opt/pdk`), Icarus Verilog and Verilator for the model, Python 3, GNU make and
patch, and `signoff`, the project's sign-off tool,
which it does not provide. Only a run whose last line reads SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`.

On a fresh machine with those installed, the whole circuit at typical, every testbench and its
figures, runs with

    make typical

and the tests with

    make test

Each command does its own set-up: `make typical` draws the core first, and `make test` installs
pytest when it is missing. `bash .ci/run` installs any missing tool, runs `make layout` and
`make test`, and then `signoff run` on each configuration in `signoff/`, as CI does.
`make crossings`, `make sweep`, `make startup-step` and `make lead-effect` run the longer studies
that CI leaves out, and `make layout-png` redraws the layout plot with KLayout. `make model-fit`
fits the model at the three corners, `make model-sweep` runs it over the whole tuning plane and
supply range with those parameters, and `make plots` redraws the datasheet's plots from both,
after installing matplotlib when it is missing.

## Repository

| Path | Contents |
|---|---|
| `spice/` | the blocks |
| `layout/` | the core's layout script and the script that plots it |
| `benches/` | ngspice testbenches, `measure.py`, which takes the figures from their tables, and the crossings' configuration |
| `signoff/` | the configurations of the whole circuit and of the drawn core, the copied limits and the pending list |
| `tests/` | tests of the measurements, the start-up check on an unbiased copy, planted faults |
| `model/` | the real-number SystemVerilog model, its testbench, the script that runs it in Icarus or Verilator, and its sweeps |
| `doc/` | the datasheet and its plots with the scripts that make them, the review table, the crossings, the design failures met and the layout plot |
