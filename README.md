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

The IP is the set of transistor-level SPICE subcircuits under `spice/`. The transformer is a
lumped model with series loss, substrate and oxide capacitance, coupling and leads, at a Q of 10
at 2.44 GHz. The core is not drawn yet, so every figure below comes from the schematic.

## Block diagram

```
 iref, en --> alcora_bias --vgate--+
                                   |            +----------------------------+
 vdd --- primary centre tap        +----------->|        alcora_core         |
        +---------------+   tank_p, tank_n      |  pair, coupling C, gate R  |
        |  alcora_xfmr  |<--------------------->|  alcora_tank:              |
        |  (lumped, Q10)|   src_p, src_n        |   varactors <-- vtune      |
        +---------------+<--------------------->|   3-bit bank <-- band[2:0] |
 vss --- secondary centre tap                   +-------------+--------------+
                                         tank_p |             | tank_n
                                    alcora_buffer              alcora_buffer   (vbuf, en)
                                         | clk_p               | clk_n
                          flip-flop clock pin          flip-flop clock pin   (testbench load)
```

| Block | File | Contents |
|---|---|---|
| alcora_xfmr | `spice/alcora_xfmr.spice` | lumped transformer: split windings with series loss, oxide and substrate networks, interwinding capacitance, coupling, 50 pH leads |
| alcora_core | `spice/alcora_core.spice` | nfet_01v8_lvt pair (20 fingers of 5 um, L 0.25 um), cap_mim_m3_1 gate coupling, res_high_po gate resistors, one alcora_tank |
| alcora_tank | `spice/alcora_tank.spice` | fixed MIM, nfet_01v8 varactors with their threshold-tracking gate bias, decoupled tuning node, 3-bit binary bank with its switches and bias inverters |
| alcora_bias | `spice/alcora_bias.spice` | replica finger and its 22 pF bypass, enable logic, switch from the replica to the gate resistors |
| alcora_buffer | `spice/alcora_buffer.spice` | MIM coupling, inverter self-biased through res_high_po, second inverter, enable |
| alcora_vco | `spice/alcora_vco.spice` | top level, included by the testbenches |
| wire loads | `spice/alcora_core_wires.spice` | estimated wiring of the core's ports, named in the configuration's `spice.include` |

## Ports of alcora_vco

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 0.5 to 0.6 V | core rail, primary centre tap |
| vbuf | supply | 1.62 to 1.98 V | buffer rail, bank logic, varactor and enable bias |
| vss | ground | | secondary centre tap, substrate |
| en | input | 1.8 V CMOS | enable, active high; low grounds the gate resistors and holds clk_p and clk_n low |
| band0, band1, band2 | input | 1.8 V CMOS | bank code, 0 gives the highest band |
| vtune | input | 0.1 to 1.1 V | varactor control; frequency rises with it |
| iref | input | 50 uA | bias reference, sunk by the replica |
| clk_p, clk_n | output | 1.8 V CMOS | clocks, each to one sky130_fd_sc_hd__dfxtp_1 clock pin |

## Results

Every figure below comes from the schematic netlists (`spice/`, with the estimated wire loads)
in ngspice through `signoff run signoff/alcora.toml`, the run that CI makes. tt is 0.55 V,
1.8 V and 27 C; slow is ss, 0.5 V, 1.62 V and 0 C with high poly resistance and MIM
capacitance; fast is ff, 0.6 V, 1.98 V and 70 C with both low. Nothing here comes from an
extracted layout or from the model, which are not built yet.

| Figure | Limit | tt | slow | fast | Testbench |
|---|---|---|---|---|---|
| clock at code 3, Vtune 0.6 V (GHz) | 2.40 to 2.48 at tt, 2.20 to 2.68 | 2.436 | 2.322 | 2.561 | vco |
| duty cycle at the clock pin (%) | 45 to 55 | 49.9 | 51.1 | 49.1 | vco |
| core, bias and buffers (mW) | at most 5 at tt | 2.68 | 2.21 | 3.38 | vco |
| core current in oscillation (mA) | | 3.92 | 3.62 | 4.21 | vco |
| lowest frequency of the plane (GHz) | at most 2.40 | 2.243 | 2.131 | 2.364 | tune |
| highest frequency of the plane (GHz) | at least 2.48 | 2.637 | 2.522 | 2.760 | tune |
| least band overlap (MHz) | at least 0 | 13.4 | 9.5 | 17.8 | tune |
| least differential tank amplitude (V peak) | at least 0.5 at slow | 1.45 | 1.33 | 1.54 | tune |
| lowest source voltage (V) | at least -0.3 at fast | -0.226 | -0.207 | -0.235 | tune |
| least small-signal loop gain of 24 states | at least 2 | 2.98 | 3.19 | 2.62 | tune |
| largest oxide voltage, pair, varactors, off switches (V) | at most 1.8 | 1.74 | 1.74 | 1.75 | tune |
| start-up to 90%, 20 mismatch samples (ns) | at most 250 at slow | | 12.2 to 15.5 | | startup |
| start-up at 0.45 V, stretch (ns) | at most 250 | 12.3 | 13.9 | 12.1 | startup |
| buffer bias settling (ns) | at most 250 | 33 | 37 | 26 | buffer |
| buffer self-bias phase margin (deg) | at least 60 | 92 | 73 | 96 | buffer |
| transformer Q, primary and secondary | 9.5 to 10.5 at tt | 9.99, 10.00 | 11.09, 11.14 | 8.63, 8.61 | xfmr |
| signed secondary to primary ratio | 0.2 to 0.3 | 0.248 | 0.248 | 0.247 | xfmr |
| static pair current over the replica's copy | 0.8 to 1.2 | 0.953 | 0.951 | 0.957 | bias |
| phase noise at 1 MHz, Leeson estimate from .noise (dBc/Hz) | stretch, -110 | -120.9 | -121.5 | -120.0 | noise |

The phase noise is an estimate: ngspice has no periodic noise analysis, so the noise factor is
taken from `.noise` at the bias point, referred to a current across the tank, and combined with
the loaded tank's Q and its power in Leeson's formula. Rows still open are listed in
`signoff/pending`, which CI prints.

The start-up testbench seeds the tank with a 20 ps differential current pulse at en, from the
en-low operating point, and the first half cycle after it peaks at 1.01 mV at slow. In the
nominal run at 0.45 V the envelope stops falling 3.7 ns after en with 111 uV left. In the 20
mismatch samples the envelope minimum lies between 2.2 and 6.1 ns after en and between 0.8 and
106 uV, because the mismatch of the enable edge gives a differential kick of its own, which can
cancel the seed for a moment. Every sample still reaches 90% within 12.2 to 15.5 ns. At each
corner the tune testbench prints the code-0 amplitude at Vtune 1.1 V and the code-7 amplitude at
0.1 V. The fast code-0 amplitude (1.64 V) is 1.23 times the slow code-7 amplitude (1.33 V).

Two further runs were recorded once. `make startup-step` gave t90 of 14.785 and 15.493 ns at a
4 ps maximum step and 14.782 and 15.490 ns at 2 ps, for the same two samples at slow.
`make lead-effect` gave 2.4363 GHz at tt with the transformer's leads and 2.4554 GHz with them
shorted, so the leads lower the clock by 0.8%. `make sweep` runs code 3 from Vtune 0.1 to 1.1 V in
0.1 V steps at the three corners. At tt it gave 2.409 to 2.472 GHz, rising at every step, with
a slope of 29 to 80 MHz/V and 63 MHz/V on average.

## Use

The project needs ngspice (45 is used here), the SKY130A PDK under `PDK_ROOT`, Python 3 with
pytest, GNU make, and `signoff`, the project's sign-off tool. Only a run whose last line reads
SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failure is on the
pending list.

On a fresh machine with those installed, the whole circuit at typical, every testbench and its
figures, runs with

    make typical

and the tests with

    make test

`bash .ci/run` installs what is missing, runs the tests and then `signoff run` on each
configuration in `signoff/`, as CI does.

## Repository

| Path | Contents |
|---|---|
| `spice/` | the blocks |
| `benches/` | ngspice testbenches and `measure.py`, which takes the figures from their tables |
| `signoff/` | the configuration, the copied limits and the pending list |
| `tests/` | tests of the measurements, the start-up check on an unbiased copy, planted faults |
| `doc/` | the review table and the design failures met |
