#!/usr/bin/env python3
"""Figures of the oscillator benches from the tables that their decks write."""

import bisect
import math
import os
import sys

BOLTZMANN = 1.380649e-23
FAIL_HIGH = 999.0
FAIL_LOW = -999.0
SWITCH_ON_V = 0.9
SEED_LEAD = 150e-12
MIN_CYCLES = 50
# the tank benches' kicked runs end at 46 ns, 14 ns after KICK_START, which holds 29 cycles at
# 2.1 GHz and still resolves the frequency to a few parts in a million
TANK_CYCLES = 25
TANK_END = 46e-9
DISABLED_WINDOW = 1.5e-9
EDGE_GUARD = 0.2e-9
# kicked runs start from the operating point with en high, the seed at 2 ns, and are measured
# from 30 ns after it
KICK_START = 32e-9
SETTLE_BAND = 5e-4
SETTLE_CYCLES = 20
WINDOW_CYCLES = 40
EARLY_WINDOW = (230e-9, 250e-9)
LATE_WINDOW = (500e-9, 520e-9)
STEP_FINAL = 20e-9
# the band-step bench's reference after each change, judged by a longer record
REFERENCE_WINDOW = (180e-9, 200e-9)
# the clock 20 ns either side of the varactor filter's bypass opening
BYPASS_WINDOW = 20e-9
BYPASS_CYCLES = 35
# phase noise: offset, the lines into the tank, their steps' least and largest movement, the
# synthesizer's lines as (column, bench source, is a current) and the spur that sets their ripple
OFFSET = 1e6
NOISE_CODES = (3, 0)
SUPPLY_CODE = 0
LINES = ("varactor", "gate", "offnode")
STEP_LEAST_V = 2e-3
STEP_MOST_V = 50e-3
SUPPLY_LINES = {"vdd": ("vdd", "vvdd", False), "vbuf": ("vbuf", "vvbuf", False),
                "iref": ("i_ref", "istep_iref", True), "vtune": ("vtune", "vvtune", False)}
TRANSFER_LOW = 1e-3
SUPPLY_STEP_LEAST_V = 1e-3
SUPPLY_STEP_LEAST_A = 0.2e-6
SPUR_DBC = -60


class MeasureError(Exception):
    pass


# tables

def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing table {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"empty table {path}")
        columns = [[] for _ in header]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 3:
        raise MeasureError(f"{path}: too few rows")
    time = columns[0]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not rise")
    return dict(zip(header, columns))


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


# waveforms

def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    found = []
    for i in range(1, len(time)):
        before, after = value[i - 1] - level, value[i] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            fraction = before / (before - after)
            found.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return found


def window(time, value, start, stop):
    return [v for t, v in zip(time, value) if start <= t <= stop]


def clock(time, value, vbuf, start, min_cycles=MIN_CYCLES):
    """Frequency and duty cycle of the last run of full-swing cycles after start.

    A cycle runs from one rising crossing of vbuf/2 to the next and counts only if it passes
    below 10% and above 90% of vbuf. The figures average the unbroken run of counted cycles
    that ends with the record, less its first cycle, whose starting edge can belong to a
    partial swing. At least min_cycles must remain.
    """
    half = vbuf / 2
    rises = [t for t in crossings(time, value, half, True) if t >= start]
    falls = crossings(time, value, half, False)
    cycles = []
    for begin, end in zip(rises, rises[1:]):
        span = window(time, value, begin, end)
        full = min(span) < 0.1 * vbuf and max(span) > 0.9 * vbuf
        fall = [t for t in falls if begin < t < end]
        if full and len(fall) == 1:
            cycles.append((begin, fall[0], end))
        else:
            cycles = []
    cycles = cycles[1:]
    if len(cycles) < min_cycles:
        raise MeasureError(f"{len(cycles)} full-swing cycles at the end, need {min_cycles}")
    period = (cycles[-1][2] - cycles[0][0]) / len(cycles)
    high = sum(fall - begin for begin, fall, _ in cycles) / len(cycles)
    return 1.0 / period, 100.0 * high / period, cycles[0][0], cycles[-1][2]


def peaks(time, value):
    """Largest |value| of each whole half cycle, refined by a parabola through three samples."""
    bounds = [i for i in range(1, len(value)) if (value[i] >= 0) != (value[i - 1] >= 0)]
    found = []
    for begin, end in zip(bounds, bounds[1:]):
        top = max(range(begin, end), key=lambda k: abs(value[k]))
        if 0 < top < len(value) - 1:
            left, middle, right = (abs(v) for v in value[top - 1:top + 2])
            bend = left - 2 * middle + right
            shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
            height = middle - 0.25 * (left - right) * shift
            step = 0.5 * (time[top + 1] - time[top - 1])
            found.append((time[top] + shift * step, height))
    return found


def projection(time, value, reference, start, stop):
    """Signed ratio of value to reference: their product over the reference squared, averaged."""
    product = average(time, [a * b for a, b in zip(value, reference)], start, stop)
    power = average(time, [b * b for b in reference], start, stop)
    if power <= 0:
        raise MeasureError("no reference signal")
    return product / power


def mean(values):
    values = list(values)
    if not values:
        raise MeasureError("nothing to average")
    return sum(values) / len(values)


def mean_peak(envelope, start, stop, empty=None):
    heights = [height for t, height in envelope if start <= t <= stop]
    if not heights and empty is not None:
        return empty
    return mean(heights)


def average(time, value, start, stop):
    """Time average of value between start and stop by the trapezoid rule."""
    return Integral(time, value).average(start, stop)


class Integral:
    """Running trapezoid integral of a sampled waveform, for many averages over one record."""

    def __init__(self, time, value):
        self.time, self.value = time, value
        self.total = [0.0]
        for i in range(1, len(time)):
            self.total.append(self.total[-1] + 0.5 * (value[i] + value[i - 1]) * (time[i] - time[i - 1]))

    def at(self, t):
        time = self.time
        if t < time[0] or t > time[-1]:
            raise MeasureError("averaging window outside the record")
        i = bisect.bisect_right(time, t) - 1
        if i >= len(time) - 1:
            return self.total[-1]
        fraction = (t - time[i]) / (time[i + 1] - time[i])
        here = self.value[i] + fraction * (self.value[i + 1] - self.value[i])
        return self.total[i] + 0.5 * (self.value[i] + here) * (t - time[i])

    def average(self, start, stop):
        if stop <= start:
            raise MeasureError("empty averaging window")
        return (self.at(stop) - self.at(start)) / (stop - start)


def first_lobe(time, value, start, floor=1e-6):
    """Largest |value| over the first half cycle after start that rises above floor volts."""
    begin = next((i for i, t in enumerate(time) if t >= start and abs(value[i]) > floor), None)
    if begin is None:
        raise MeasureError("no seed above the floor")
    end = begin
    while end < len(value) and (value[end] >= 0) == (value[begin] >= 0):
        end += 1
    return max(abs(v) for v in value[begin:end])


def startup(time, differential, t_enable, settle=20e-9, drift=0.02, least=0.5):
    """Start-up figures of a record of the differential tank voltage.

    The final amplitude is the mean peak over the last settle seconds. t90 counts only where that
    amplitude is at least least volts and within drift of the mean over the settle seconds before,
    because a run that never starts would otherwise reach 90% of its own ring-down at once.
    """
    envelope = [(t, h) for t, h in peaks(time, differential) if t > t_enable]
    if not envelope:
        raise MeasureError("no peak after enable")
    end = time[-1]

    # a ring-down that reaches the solver's floor leaves no peaks, which is an amplitude of zero
    final = mean_peak(envelope, end - settle, end, empty=0.0)
    before = mean_peak(envelope, end - 2 * settle, end - settle, empty=0.0)
    settled = final >= least and abs(final - before) <= drift * final
    first = first_lobe(time, differential, t_enable - SEED_LEAD)
    reach = next((t for t, h in envelope if h >= 0.9 * final), None)
    rising = [(t, h) for t, h in envelope if reach is None or t <= reach]
    lowest = min(rising, key=lambda point: point[1])
    return {
        "t90_ns": (reach - t_enable) * 1e9 if settled and reach is not None else FAIL_HIGH,
        "amp_final_v": final,
        "amp_drift_pct": 100.0 * (final - before) / final if final > 0 else FAIL_HIGH,
        "first_peak_mv": first * 1e3,
        "seed_min_uv": lowest[1] * 1e6,
        "seed_min_ns": (lowest[0] - t_enable) * 1e9,
    }


def loop_gain(frequency, z_off, z_on):
    """Small-signal loop gain at the resonance of the enabled tank.

    z_off and z_on are the differential impedances of the tank with the pair off and at its
    bias point. The pair's admittance is the difference of the two, and the gain is its negative
    conductance over the conductance of the rest, where the imaginary part of the enabled
    admittance rises through zero.
    """
    y_on = [1 / z for z in z_on]
    f0 = resonant_frequency(frequency, y_on)
    loss = interpolate(frequency, [(1 / z).real for z in z_off], f0)
    if loss <= 0:
        raise MeasureError("the disabled tank has no loss")
    return 1 - interpolate(frequency, [y.real for y in y_on], f0) / loss, f0


def resonant_frequency(frequency, admittance):
    """First frequency where the susceptance rises through zero."""
    found = crossings(frequency, [y.imag for y in admittance], 0.0, True)
    if not found:
        raise MeasureError("no resonance in the sweep")
    return found[0]


def resonance(frequency, z):
    """Resonance, conductance and loaded Q of a parallel tank from its impedance sweep."""
    y = [1 / value for value in z]
    f0 = resonant_frequency(frequency, y)
    conductance = interpolate(frequency, [value.real for value in y], f0)
    if conductance <= 0:
        raise MeasureError("the tank has no loss")
    i = next(k for k in range(1, len(frequency)) if frequency[k] >= f0)
    low, high = max(i - 2, 0), min(i + 1, len(frequency) - 1)
    slope = (y[high].imag - y[low].imag) / (frequency[high] - frequency[low])
    return f0, conductance, f0 * slope / (2 * conductance)


def interpolate(x, y, at):
    for i in range(1, len(x)):
        if x[i - 1] <= at <= x[i]:
            return y[i - 1] + (at - x[i - 1]) / (x[i] - x[i - 1]) * (y[i] - y[i - 1])
    raise MeasureError(f"{at:g} outside the sweep")


def leeson(noise_current, conductance, amplitude, q, f0, offset, kelvin):
    """Leeson's estimate, L = 2 F k T / Ps (1 + (f0 / (2 Q offset))^2), in dBc/Hz.

    The noise factor F is the noise current density across the tank over that of its loss
    alone, and Ps the power that the loss takes at the peak differential amplitude.
    """
    thermal = 4 * BOLTZMANN * kelvin * conductance
    factor = noise_current ** 2 / thermal
    power = amplitude ** 2 / 2 * conductance
    ratio = 2 * factor * BOLTZMANN * kelvin / power * (1 + (f0 / (2 * q * offset)) ** 2)
    return 10 * math.log10(ratio), factor, power


def impedance(table):
    return [complex(r, i) for r, i in zip(column(table, "zr"), column(table, "zi"))]


def bands(results):
    """Plane figures from {(code, vtune): (f_ghz, amp_v, vs_min_v)}; code 0 is the highest band."""
    codes = sorted({code for code, _ in results})
    if len(codes) < 2:
        raise MeasureError("need at least two band codes")
    top = {c: max(f for (k, _), (f, _, _) in results.items() if k == c) for c in codes}
    bottom = {c: min(f for (k, _), (f, _, _) in results.items() if k == c) for c in codes}
    overlap = min(top[c + 1] - bottom[c] for c in codes[:-1] if c + 1 in top)
    values = results.values()
    return {
        "f_low_ghz": min(f for f, _, _ in values),
        "f_high_ghz": max(f for f, _, _ in values),
        "overlap_min_mhz": overlap * 1e3,
        "amp_min_v": min(a for _, a, _ in values),
        "vs_min_v": min(v for _, _, v in values),
    }


def frequency_between(rises, start, stop, least=WINDOW_CYCLES):
    """Mean frequency of the whole cycles between the first and the last rising crossing that lie
    between start and stop."""
    inside = [t for t in rises if start <= t <= stop]
    if len(inside) < least + 1:
        raise MeasureError(f"{max(len(inside) - 1, 0)} cycles from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, need {least}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def settled_after(rises, final, start, stop, band=SETTLE_BAND, cycles=SETTLE_CYCLES):
    """Time from start until the mean frequency of every run of cycles consecutive cycles up to
    stop stays within band (a fraction) of final."""
    edges = [t for t in rises if start <= t <= stop]
    if len(edges) <= cycles:
        raise MeasureError(f"{len(edges)} rising edges after {start * 1e9:.1f} ns, need more than {cycles}")
    late = start
    for first, last in zip(edges, edges[cycles:]):
        if abs(cycles / (last - first) / final - 1) > band:
            late = last
    return late - start


def bank_fall(results, vtune=0.6):
    """Least fall of the frequency from each band code to the next at vtune, in MHz, from
    {(code, vtune): (f_ghz, ...)}; negative where a step rises."""
    codes = sorted(code for code, level in results if abs(level - vtune) < 1e-6)
    if codes != list(range(8)):
        raise MeasureError(f"codes {codes} at Vtune {vtune} V, need 0 to 7")
    at = {code: results[(code, level)][0] for code, level in results if abs(level - vtune) < 1e-6}
    return min(at[code] - at[code + 1] for code in codes[:-1]) * 1e3


# benches

def enable_time(time, en, vbuf):
    rises = crossings(time, en, vbuf / 2, True)
    if not rises:
        raise MeasureError("en never rises")
    return rises[0]


def bench_vco(folder):
    table = read_table(os.path.join(folder, "vco.dat"))
    time = column(table, "time")
    vbuf = mean(column(table, "vbuf"))
    figures = {}
    frequency, duty, first, last = clock(time, column(table, "clk_p"), vbuf, KICK_START)
    figures["clk_ghz"] = frequency * 1e-9
    figures["duty_pct"] = duty
    _, duty_n, _, _ = clock(time, column(table, "clk_n"), vbuf, KICK_START)
    figures["duty_n_pct"] = duty_n
    power = average(time, column(table, "power"), first, last)
    figures["power_mw"] = power * 1e3
    figures["i_core_ma"] = average(time, column(table, "i_vdd"), first, last) * 1e3
    differential = [p - n for p, n in zip(column(table, "tank_p"), column(table, "tank_n"))]
    envelope = peaks(time, differential)
    figures["amp_v"] = mean_peak(envelope, first, last)
    sources = [p - n for p, n in zip(column(table, "src_p"), column(table, "src_n"))]
    figures["src_ratio"] = projection(time, sources, differential, first, last)
    figures["vs_min_v"] = min(window(time, column(table, "src_p"), first, last)
                              + window(time, column(table, "src_n"), first, last))
    ripple = window(time, column(table, "vtune_int"), first, last)
    figures["vtune_ripple_mv"] = (max(ripple) - min(ripple)) * 1e3
    return figures


def bench_core(folder):
    frequency, amplitude, lowest = oscillation(read_table(os.path.join(folder, "core.dat")), "core")
    return {"f_ghz": frequency, "amp_v": amplitude, "vs_min_v": lowest}


def bench_startup(folder):
    table = read_table(os.path.join(folder, "startup.dat"))
    time = column(table, "time")
    vbuf = mean(column(table, "vbuf"))
    t_enable = enable_time(time, column(table, "en"), vbuf)
    differential = [p - n for p, n in zip(column(table, "tank_p"), column(table, "tank_n"))]
    return startup(time, differential, t_enable)


def oscillation(table, name, start=KICK_START):
    """Frequency, mean peak amplitude and lowest source voltage of a kicked run, from start to the
    end of the run."""
    time = column(table, "time")
    differential = [p - n for p, n in zip(column(table, "tank_p"), column(table, "tank_n"))]
    rises = [t for t in crossings(time, differential, 0.0, True) if t >= start]
    if len(rises) < TANK_CYCLES + 1:
        raise MeasureError(f"{name}: {max(len(rises) - 1, 0)} cycles, need {TANK_CYCLES}")
    frequency = (len(rises) - 1) / (rises[-1] - rises[0]) * 1e-9
    amplitude = mean_peak(peaks(time, differential), rises[0], rises[-1])
    sources = window(time, column(table, "src_p"), rises[0], rises[-1]) \
        + window(time, column(table, "src_n"), rises[0], rises[-1])
    return frequency, amplitude, min(sources)


# (device, gate, source, drain); the varactor's source and drain are both on its tuning node
TERMINALS = {
    "pair": [("pair_gate_p", "src_p", "tank_p"), ("pair_gate_n", "src_n", "tank_n")],
    "varactor": [("varactor_gate_p", "varactor_tune", "varactor_tune"),
                 ("varactor_gate_n", "varactor_tune", "varactor_tune")],
    "switch": [("switch0_gate", "switch0_a", "switch0_b"), ("switch3_gate", "switch3_a", "switch3_b")],
}


def stress(table, start=KICK_START):
    """Largest |Vgs| and |Vgd| of each kind of device, and the lowest switch node voltage, of a
    kicked run from start.

    The record before start holds the bench's kick, a 36 mA pulse that no state of the circuit
    makes, so it is left out as it is for the frequency. A bank switch whose gate sits high is on,
    with the buffer rail across its oxide by design, so on and off switches are reported apart.
    """
    time = column(table, "time")
    steady = {name: window(time, values, start, time[-1]) for name, values in table.items()}
    figures = {}
    for kind, devices in TERMINALS.items():
        for gate, source, drain in devices:
            g, s, d = column(steady, gate), column(steady, source), column(steady, drain)
            name = kind
            if kind == "switch":
                name = "switch_on" if sum(g) / len(g) > SWITCH_ON_V else "switch_off"
            gate_source = max(abs(a - b) for a, b in zip(g, s))
            gate_drain = max(abs(a - b) for a, b in zip(g, d))
            for suffix, value in (("vgs", gate_source), ("vgd", gate_drain)):
                key = f"{name}_{suffix}_max_v"
                figures[key] = max(figures.get(key, 0.0), value)
    figures["switch_node_min_v"] = min(min(column(steady, name)) for name in
                                       ("switch0_a", "switch0_b", "switch3_a", "switch3_b"))
    return figures


def worst(stresses):
    """Worst of each stress figure over several runs, and the largest oxide voltage that the
    tank's swing sets (on switches carry the rail by design and are left out of it)."""
    figures = {}
    for name in sorted({name for each in stresses for name in each}):
        pick = min if name.endswith("_min_v") else max
        figures[name] = pick(each[name] for each in stresses if name in each)
    figures["oxide_max_v"] = max(value for name, value in figures.items()
                                 if name.endswith("_max_v") and not name.startswith("switch_on"))
    on = [value for name, value in figures.items() if name.startswith("switch_on") and name.endswith("_max_v")]
    if on:
        figures["oxide_on_max_v"] = max(on)
    return figures


def runs(folder, prefix):
    """Tables named PREFIX_A_B.dat in folder, by (A, B)."""
    if not os.path.isdir(folder):
        raise MeasureError(f"no folder {folder}")
    found = {}
    for name in sorted(os.listdir(folder)):
        if name.startswith(prefix + "_") and name.endswith(".dat"):
            try:
                key = tuple(float(part) for part in name[len(prefix) + 1:-4].split("_"))
            except ValueError:
                raise MeasureError(f"{name}: not a table of numbered runs")
            found[key] = (name, read_table(os.path.join(folder, name)))
    return found


def bench_tune(folder):
    results, stresses = {}, []
    for (code, vtune), (name, table) in runs(folder, "tune").items():
        results[(int(code), vtune)] = oscillation(table, name)
        stresses.append(stress(table))
    if len(results) != 24:
        raise MeasureError(f"{len(results)} tuning runs found, need 24")
    figures = bands(results)
    figures["fall_min_mhz"] = bank_fall(results)
    figures["amp_code0_high_v"] = results[(0, 1.1)][1]
    figures["amp_code7_low_v"] = results[(7, 0.1)][1]
    figures.update(worst(stresses))
    off, on = runs(folder, "admittance_off"), runs(folder, "admittance_on")
    if set(off) != set(on) or len(on) != 24:
        raise MeasureError(f"{len(off)} and {len(on)} admittance sweeps found, need 24 of each")
    figures["loop_gain_min"] = min(
        loop_gain(column(on[key][1], "frequency"), impedance(off[key][1]), impedance(on[key][1]))[0]
        for key in on)
    return figures


def tank_leeson(folder, table):
    """Leeson figure at 1 MHz of one state's tank, from its admittance and noise tables and the
    amplitude of its plain kicked run, table."""
    off = read_table(os.path.join(folder, "admittance_off.dat"))
    f0, conductance, q = resonance(column(off, "frequency"), impedance(off))
    noise = read_table(os.path.join(folder, "noise.dat"))
    current = interpolate(column(noise, "frequency"), column(noise, "in"), f0)
    time = column(table, "time")
    amplitude = mean_peak(peaks(time, column(table, "tank_d")), KICK_START, time[-1])
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    estimate, factor, power = leeson(current, conductance, amplitude, q, f0, OFFSET, kelvin)
    return {"pn_1mhz_dbc": estimate, "noise_factor": factor, "tank_q": q,
            "tank_power_uw": power * 1e6, "tank_r_ohm": 1 / conductance, "amp_v": amplitude}


def kicked(table, lines):
    """Tank frequency of a kicked run from KICK_START, and the mean of each line, given as
    {name: column}, over the same whole cycles."""
    time = column(table, "time")
    rises = [t for t in crossings(time, column(table, "tank_d"), 0.0, True) if t >= KICK_START]
    if len(rises) < TANK_CYCLES + 1:
        raise MeasureError(f"{max(len(rises) - 1, 0)} tank cycles in a kicked run, need {TANK_CYCLES}")
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    return frequency, {line: average(time, column(table, name), rises[0], rises[-1])
                       for line, name in lines.items()}


def solve(matrix, vector, relative=1e-9):
    """x of matrix x = vector, by elimination with partial pivoting. A pivot at or under relative
    times the largest entry makes the system singular."""
    size = len(vector)
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, vector)]
    scale = max(abs(value) for row in matrix for value in row)
    for k in range(size):
        pivot = max(range(k, size), key=lambda i: abs(rows[i][k]))
        if scale == 0 or abs(rows[pivot][k]) <= relative * scale:
            raise MeasureError("singular system")
        rows[k], rows[pivot] = rows[pivot], rows[k]
        for i in range(k + 1, size):
            factor = rows[i][k] / rows[k][k]
            rows[i] = [a - factor * b for a, b in zip(rows[i], rows[k])]
    found = [0.0] * size
    for k in reversed(range(size)):
        found[k] = (rows[k][size] - sum(rows[k][j] * found[j] for j in range(k + 1, size))) / rows[k][k]
    return found


def sensitivities(base, steps, lines):
    """Frequency change per volt of each line, holding the others, from a plain kicked run and one
    run with each line stepped: {line: (frequency, {line: mean})} for the steps."""
    f0, level = base
    for line in lines:
        moved = abs(steps[line][1][line] - level[line])
        if not STEP_LEAST_V <= moved <= STEP_MOST_V:
            raise MeasureError(f"the {line} step moved its line by {moved * 1e3:.2f} mV, "
                               f"outside {STEP_LEAST_V * 1e3:g} to {STEP_MOST_V * 1e3:g} mV")
    matrix = [[steps[run][1][line] - level[line] for line in lines] for run in lines]
    vector = [steps[run][0] - f0 for run in lines]
    try:
        return dict(zip(lines, solve(matrix, vector)))
    except MeasureError:
        raise MeasureError("the line steps do not separate the lines")


def line_share(sensitivity, density, offset=OFFSET):
    """Phase noise in dBc/Hz at offset of a line carrying density V/rtHz there, (K v / fm)^2 / 2."""
    ratio = (sensitivity * density / offset) ** 2 / 2
    return 10 * math.log10(ratio) if ratio > 0 else FAIL_LOW


def power_sum(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def density_at(folder, line, offset=OFFSET):
    """Output noise density of a line's .noise table at offset, interpolated in log frequency."""
    table = read_table(os.path.join(folder, f"line_{line}.dat"))
    frequency = [math.log10(f) for f in column(table, "frequency")]
    return interpolate(frequency, column(table, line), math.log10(offset))


def noise_state(folder):
    """Tank and line figures of one band code."""
    plain = read_table(os.path.join(folder, "kicked_base.dat"))
    figures = tank_leeson(folder, plain)
    probes = {line: f"{line}_line" for line in LINES}
    base = kicked(plain, probes)
    steps = {line: kicked(read_table(os.path.join(folder, f"kicked_{line}.dat")), probes) for line in LINES}
    shares = []
    found = sensitivities(base, steps, LINES)
    for line, sensitivity in found.items():
        density = density_at(folder, line)
        share = line_share(sensitivity, density)
        figures[f"{line}_nv"] = density * 1e9
        figures[f"{line}_mhz_v"] = sensitivity * 1e-6
        figures[f"{line}_dbc"] = share
        shares.append(share)
    figures["lines_dbc"] = power_sum(shares)
    figures["total_dbc"] = power_sum([figures["pn_1mhz_dbc"], figures["lines_dbc"]])
    figures["clk_ghz"] = base[0] * 1e-9
    return figures, found


def transfer(table, lines, frequency):
    """Complex response of each line per unit of the driven source at frequency, from an .ac table
    with columns LINE_re and LINE_im."""
    axis = [math.log10(f) for f in column(table, "frequency")]
    at = math.log10(frequency)
    return {line: complex(interpolate(axis, column(table, f"{line}_re"), at),
                          interpolate(axis, column(table, f"{line}_im"), at)) for line in lines}


def supply_requirements(folder, total_dbc, tank_lines, offset=OFFSET):
    """Sensitivity of the frequency to each of the synthesizer's lines, stepped one at a time, at
    dc and at offset, the ripple that gives a -60 dBc spur at offset, and the noise density whose
    share stays 6 dB under total_dbc.

    A step moves the frequency directly and through the lines of the tank, whose sensitivities
    are tank_lines. The part through them is their transfer from the source at 1 mHz, under the
    varactor filter's corner, so the rest is direct, and at offset the lines pass on their
    transfer there instead.
    """
    columns = {line: name for line, (name, _, _) in SUPPLY_LINES.items()}
    f0, level = kicked(read_table(os.path.join(folder, "supply_base.dat")), columns)
    allowed = 10 ** ((total_dbc - 6) / 10)
    figures = {}
    for line, (_, source, current) in SUPPLY_LINES.items():
        frequency, moved = kicked(read_table(os.path.join(folder, f"supply_{line}.dat")), columns)
        step = moved[line] - level[line]
        if abs(step) < (SUPPLY_STEP_LEAST_A if current else SUPPLY_STEP_LEAST_V):
            raise MeasureError(f"the {line} step moved it by {step:.3g}")
        sensitivity = (frequency - f0) / step
        table = read_table(os.path.join(folder, f"transfer_{source}.dat"))
        slow, fast = transfer(table, LINES, TRANSFER_LOW), transfer(table, LINES, offset)
        direct = sensitivity - sum(tank_lines[name] * slow[name].real for name in LINES)
        at_offset = abs(direct + sum(tank_lines[name] * fast[name] for name in LINES))
        ripple = 2 * offset * 10 ** (SPUR_DBC / 20) / at_offset
        noise = offset * math.sqrt(2 * allowed) / at_offset
        if current:
            figures.update({f"{line}_mhz_ua": sensitivity * 1e-12, f"{line}_offset_mhz_ua": at_offset * 1e-12,
                            f"{line}_ripple_na": ripple * 1e9, f"{line}_noise_pa": noise * 1e12})
        else:
            figures.update({f"{line}_mhz_v": sensitivity * 1e-6, f"{line}_offset_mhz_v": at_offset * 1e-6,
                            f"{line}_ripple_uv": ripple * 1e6, f"{line}_noise_nv": noise * 1e9})
    return figures


def bench_noise(folder):
    """Both states, the worst total, and the synthesizer's requirements at SUPPLY_CODE against its total."""
    states, found = {}, {}
    for code in NOISE_CODES:
        states[code], found[code] = noise_state(os.path.join(folder, f"code{code}"))
    figures = {"pn_1mhz_dbc": states[3]["pn_1mhz_dbc"]}
    for code, state in states.items():
        figures.update({f"{name}_code{code}": value for name, value in state.items()})
    figures["pn_total_1mhz_dbc"] = max(state["total_dbc"] for state in states.values())
    figures["pn_lines_1mhz_dbc"] = max(state["lines_dbc"] for state in states.values())
    figures["lines_under_tank_db"] = min(state["pn_1mhz_dbc"] - state["lines_dbc"] for state in states.values())
    figures.update(supply_requirements(os.path.join(folder, "supply"), states[SUPPLY_CODE]["total_dbc"],
                                       found[SUPPLY_CODE]))
    return figures


def bench_bias(folder):
    off = read_table(os.path.join(folder, "admittance_off.dat"))
    on = read_table(os.path.join(folder, "admittance_on.dat"))
    gain, frequency = loop_gain(column(on, "frequency"), impedance(off), impedance(on))
    return {"loop_gain": gain, "f_resonance_ghz": frequency * 1e-9}


def settling(time, value, t_enable, period, band):
    """Time from t_enable until the mean over each later period stays within band of the final mean.

    The final mean is taken over the last fifth of the record, which must itself be steady to a
    quarter of the band, so a node still drifting at the end gives no settling time.
    """
    end = time[-1]
    tail = end - (end - t_enable) / 5
    integral = Integral(time, value)
    final = integral.average(tail, end)
    means = []
    start = t_enable
    while start + period <= end:
        means.append((start, integral.average(start, start + period)))
        start += period
    if any(abs(m - final) > band / 4 for t, m in means if t >= tail):
        raise MeasureError("still drifting at the end of the record")
    late = [t for t, m in means if abs(m - final) > band]
    return (late[-1] + period - t_enable) if late else 0.0


def phase_margin(frequency, gain):
    """Phase margin and unity-gain frequency of a loop gain that falls through one."""
    magnitude = [abs(g) for g in gain]
    for i in range(1, len(frequency)):
        if magnitude[i - 1] >= 1 > magnitude[i]:
            fraction = math.log(magnitude[i - 1]) / math.log(magnitude[i - 1] / magnitude[i])
            unity = frequency[i - 1] * (frequency[i] / frequency[i - 1]) ** fraction
            phase = math.degrees(math.atan2(gain[i - 1].imag, gain[i - 1].real))
            after = math.degrees(math.atan2(gain[i].imag, gain[i].real))
            if after - phase > 180:
                after -= 360
            elif phase - after > 180:
                after += 360
            phase += fraction * (after - phase)
            return 180 + phase if phase <= 0 else phase - 180, unity
    raise MeasureError("the loop gain never falls through one")


def loop_figures(folder):
    """Phase margin, unity-gain frequency and dc gain of a loop.dat table."""
    loop = read_table(os.path.join(folder, "loop.dat"))
    gain = [complex(r, i) for r, i in zip(column(loop, "gain_re"), column(loop, "gain_im"))]
    margin, unity = phase_margin(column(loop, "frequency"), gain)
    return {"loop_pm_deg": margin, "loop_ugf_mhz": unity * 1e-6, "loop_dc_db": 20 * math.log10(abs(gain[0]))}


def bench_buffer(folder):
    loop = loop_figures(folder)
    table = read_table(os.path.join(folder, "buffer.dat"))
    time = column(table, "time")
    vbuf = mean(column(table, "vbuf"))
    t_enable = enable_time(time, column(table, "en"), vbuf)
    frequency, duty, first, last = clock(time, column(table, "out"), vbuf, t_enable)
    settle = settling(time, column(table, "gate1"), t_enable, 1 / frequency, 0.02 * vbuf)
    return {
        "settle_ns": settle * 1e9,
        **loop,
        "duty_pct": duty,
        "power_uw": average(time, column(table, "power"), first, last) * 1e6,
        "disabled_out_mv": max(window(time, column(table, "out"), 0.0, t_enable)) * 1e3,
    }


def winding(table, name, frequency):
    """Complex value of the pair of columns NAME_re, NAME_im at frequency."""
    axis = column(table, "frequency")
    return complex(interpolate(axis, column(table, name + "_re"), frequency),
                   interpolate(axis, column(table, name + "_im"), frequency))


def bench_xfmr(folder, carrier=2.44e9):
    table = read_table(os.path.join(folder, "carrier.dat"))
    omega = 2 * math.pi * carrier
    primary, secondary = winding(table, "primary", carrier), winding(table, "secondary", carrier)
    short, lead = winding(table, "short", carrier), winding(table, "lead", carrier)
    if primary.real <= 0 or secondary.real <= 0 or primary.imag <= 0:
        raise MeasureError("a winding is not a lossy inductor at the carrier")
    sweep = read_table(os.path.join(folder, "sweep.dat"))
    # first frequency where the primary's reactance falls through zero
    resonance = next(iter(crossings(column(sweep, "frequency"), column(sweep, "primary_im"), 0.0, False)), None)
    return {
        "q_primary": primary.imag / primary.real,
        "q_secondary": secondary.imag / secondary.real,
        "l_primary_nh": primary.imag / omega * 1e9,
        "l_secondary_nh": secondary.imag / omega * 1e9,
        "ratio_sp": winding(table, "ratio", carrier).real,
        "k_coupling": math.sqrt(1 - short.imag / primary.imag),
        "lead_ph": lead.imag / omega * 1e12,
        "srf_ghz": resonance * 1e-9 if resonance else column(sweep, "frequency")[-1] * 1e-9,
    }


def bench_sweep(folder):
    points = sorted((key[0], oscillation(table, name)[0]) for key, (name, table) in runs(folder, "sweep").items())
    if len(points) != 11:
        raise MeasureError(f"{len(points)} sweep runs found, need 11")
    figures = {f"f_{round(vtune * 10):02d}_ghz": frequency for vtune, frequency in points}
    slopes = [(f2 - f1) / (v2 - v1) * 1e3 for (v1, f1), (v2, f2) in zip(points, points[1:])]
    figures["kvco_min_mhz_v"] = min(slopes)
    figures["kvco_max_mhz_v"] = max(slopes)
    figures["kvco_mean_mhz_v"] = (points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0]) * 1e3
    return figures


def bench_bank(folder):
    found = {key: oscillation(table, name)[0] for key, (name, table) in runs(folder, "bank").items()}
    if set(found) != {(2.0,), (3.0,), (4.0,)}:
        codes = ", ".join(f"{key[0]:g}" for key in sorted(found)) or "none"
        raise MeasureError(f"bank runs at codes {codes}, need 2, 3 and 4")
    f2, f3, f4 = found[(2.0,)], found[(3.0,)], found[(4.0,)]
    if f2 == f3:
        raise MeasureError("no step from code 2 to 3")
    return {
        "f_code2_ghz": f2,
        "f_code3_ghz": f3,
        "f_code4_ghz": f4,
        "carry_step_ratio": (f3 - f4) / (f2 - f3),
    }


def disabled_currents(time, table, t_enable):
    """Supply currents averaged over the record before en, less a guard before its edge."""
    stop = t_enable - EDGE_GUARD
    if stop - time[0] < DISABLED_WINDOW:
        raise MeasureError("the record starts too close to enable for the disabled currents")
    return {"i_vdd_off_ua": average(time, column(table, "i_vdd"), time[0], stop) * 1e6,
            "i_vbuf_off_ua": average(time, column(table, "i_vbuf"), time[0], stop) * 1e6}


def bench_settle_cold(folder):
    """Clock and tank frequency after en in windows near 250 ns and at least 250 ns later, the
    time from en to 0.05% of the later one, the opening of the varactor filter's bypass with the
    clock's step across it, and the disabled currents."""
    table = read_table(os.path.join(folder, "settle.dat"))
    time = column(table, "time")
    vbuf = mean(column(table, "vbuf"))
    t_enable = enable_time(time, column(table, "en"), vbuf)
    if time[-1] < t_enable + LATE_WINDOW[1]:
        raise MeasureError("the record ends before the late window")
    clock_rises = crossings(time, column(table, "clk_p"), vbuf / 2, True)
    tank_rises = crossings(time, column(table, "tank_d"), 0.0, True)
    early = frequency_between(clock_rises, t_enable + EARLY_WINDOW[0], t_enable + EARLY_WINDOW[1])
    late = frequency_between(clock_rises, t_enable + LATE_WINDOW[0], t_enable + LATE_WINDOW[1])
    tank = frequency_between(tank_rises, t_enable + LATE_WINDOW[0], t_enable + LATE_WINDOW[1])
    end = frequency_between(clock_rises, time[-1] - (LATE_WINDOW[1] - LATE_WINDOW[0]), time[-1])
    opening = [t for t in crossings(time, column(table, "bypass"), vbuf / 2, False) if t > t_enable]
    if not opening:
        raise MeasureError("the varactor filter's bypass never opens")
    before = frequency_between(clock_rises, opening[0] - BYPASS_WINDOW, opening[0], BYPASS_CYCLES)
    after = frequency_between(clock_rises, opening[0], opening[0] + BYPASS_WINDOW, BYPASS_CYCLES)
    figures = {
        "settle_err_pct": 100 * abs(early / late - 1),
        "settle_ns": settled_after(clock_rises, late, t_enable, time[-1]) * 1e9,
        "bypass_open_ns": (opening[0] - t_enable) * 1e9,
        "bypass_step_pct": 100 * abs(after / before - 1),
        "clk_early_ghz": early * 1e-9,
        "clk_late_ghz": late * 1e-9,
        "tank_late_ghz": tank * 1e-9,
        "clk_end_ghz": end * 1e-9,
        "end_drift_pct": 100 * (end / late - 1),
    }
    figures.update(disabled_currents(time, table, t_enable))
    return figures


def bench_settle(folder):
    """As bench_settle_cold, and how far a run kicked from the operating point with en high reads
    from the settled frequency, at the clock pin as the vco bench measures it and at the tank."""
    figures = bench_settle_cold(folder)
    table = read_table(os.path.join(folder, "kicked.dat"))
    time = column(table, "time")
    vbuf = mean(column(table, "vbuf"))
    clock_frequency = clock(time, column(table, "clk_p"), vbuf, KICK_START)[0]
    tank_rises = crossings(time, column(table, "tank_d"), 0.0, True)
    tank_frequency = frequency_between(tank_rises, KICK_START, TANK_END, TANK_CYCLES)
    figures["kick_err_pct"] = 100 * abs(clock_frequency / (figures["clk_late_ghz"] * 1e9) - 1)
    figures["kick_tank_err_pct"] = 100 * abs(tank_frequency / (figures["tank_late_ghz"] * 1e9) - 1)
    return figures


# errors, waits and currents of the settling benches, whose worst over the codes is the largest
SETTLE_WORST = ("settle_err_pct", "settle_ns", "kick_err_pct", "kick_tank_err_pct", "i_vdd_off_ua", "i_vbuf_off_ua",
                "bypass_step_pct")


def worst_of_codes(by_code):
    """Each code's figures with a _codeN suffix, then the largest over the codes of each figure
    named in SETTLE_WORST that every code gives."""
    if not by_code:
        raise MeasureError("no code was measured")
    figures = {}
    for code, found in by_code.items():
        figures.update({f"{name}_code{code}": value for name, value in found.items()})
    for name in SETTLE_WORST:
        if all(name in found for found in by_code.values()):
            figures[name] = max(found[name] for found in by_code.values())
    return figures


def band_code(levels, vbuf):
    return sum(1 << bit for bit, level in enumerate(levels) if level > vbuf / 2)


def band_changes(table):
    """Times of the band code's changes, each edge group taken once, with the clock's rising edges."""
    time = column(table, "time")
    vbuf = mean(column(table, "vbuf"))
    bits = [column(table, f"band{bit}") for bit in range(3)]
    edges = sorted({t for values in bits for rising in (True, False)
                    for t in crossings(time, values, vbuf / 2, rising)})
    steps = []
    for t in edges:
        if not steps or t - steps[-1] > 1e-9:
            steps.append(t)
    if not steps:
        raise MeasureError("the band code never changes")
    rises = crossings(time, column(table, "clk_p"), vbuf / 2, True)
    spans = []
    for start, stop in zip(steps, steps[1:] + [time[-1]]):
        before = band_code([interpolate(time, values, start - 1e-9) for values in bits], vbuf)
        after = band_code([interpolate(time, values, stop - 1e-9) for values in bits], vbuf)
        spans.append((start, stop, before, after))
    return spans, rises


def bench_band_step(folder):
    """Time from each band change to 0.05% of the frequency over the last 20 ns before the next."""
    spans, rises = band_changes(read_table(os.path.join(folder, "band_step.dat")))
    figures = {}
    for start, stop, before, after in spans:
        final = frequency_between(rises, stop - STEP_FINAL, stop)
        figures[f"step_{before}_{after}_ns"] = settled_after(rises, final, start, stop) * 1e9
        figures[f"f_code{after}_ghz"] = final * 1e-9
    figures["step_max_ns"] = max(value for name, value in figures.items() if name.startswith("step_"))
    return figures


def bench_band_step_windows(folder):
    """How far the clock 180 to 200 ns after each band change lies from the clock over the last
    20 ns before the next change, for a record whose changes are far apart."""
    spans, rises = band_changes(read_table(os.path.join(folder, "band_step.dat")))
    figures = {}
    for start, stop, before, after in spans:
        if stop - start < 2 * REFERENCE_WINDOW[1]:
            raise MeasureError("band changes too close together to judge the reference window")
        early = frequency_between(rises, start + REFERENCE_WINDOW[0], start + REFERENCE_WINDOW[1])
        final = frequency_between(rises, stop - STEP_FINAL, stop)
        figures[f"reference_{before}_{after}_pct"] = 100 * (early / final - 1)
    figures["reference_err_max_pct"] = max(abs(value) for value in figures.values())
    return figures


FAILING = {
    "core": {"f_ghz": 0.0},
    "vco": {"clk_ghz": 0.0, "duty_pct": 0.0, "power_mw": FAIL_HIGH},
    "startup": {"t90_ns": FAIL_HIGH},
    "noise": {"pn_1mhz_dbc": FAIL_HIGH, "pn_total_1mhz_dbc": FAIL_HIGH},
    "sweep": {"kvco_min_mhz_v": FAIL_LOW},
    "bank": {"carry_step_ratio": FAIL_LOW},
    "settle": {"settle_err_pct": FAIL_HIGH, "kick_err_pct": FAIL_HIGH, "kick_tank_err_pct": FAIL_HIGH,
               "i_vdd_off_ua": FAIL_HIGH, "i_vbuf_off_ua": FAIL_HIGH},
    "settle_cold": {"settle_err_pct": FAIL_HIGH, "i_vdd_off_ua": FAIL_HIGH, "i_vbuf_off_ua": FAIL_HIGH},
    "band_step": {"step_max_ns": FAIL_HIGH},
    "band_step_windows": {"reference_err_max_pct": FAIL_HIGH},
    "bias": {"loop_gain": 0.0},
    "buffer": {"settle_ns": FAIL_HIGH, "loop_pm_deg": FAIL_LOW, "duty_pct": 0.0},
    "vvar_buffer": {"loop_pm_deg": FAIL_LOW},
    "xfmr": {"q_primary": 0.0, "q_secondary": 0.0, "ratio_sp": 0.0},
    "tune": {"f_low_ghz": FAIL_HIGH, "f_high_ghz": 0.0, "overlap_min_mhz": FAIL_LOW,
             "amp_min_v": 0.0, "vs_min_v": FAIL_LOW, "loop_gain_min": 0.0,
             "oxide_max_v": FAIL_HIGH, "fall_min_mhz": FAIL_LOW},
}
BENCHES = {"core": bench_core, "vco": bench_vco, "startup": bench_startup, "tune": bench_tune, "noise": bench_noise,
           "sweep": bench_sweep, "bias": bench_bias,
           "buffer": bench_buffer, "vvar_buffer": loop_figures, "xfmr": bench_xfmr, "bank": bench_bank,
           "settle": bench_settle, "settle_cold": bench_settle_cold, "band_step": bench_band_step,
           "band_step_windows": bench_band_step_windows}


def post_main(program, argv, benches, failing):
    """Print the figures of the bench that argv names, from its run folder, or its failing figures
    and a non-zero status when they cannot be measured."""
    if not argv or argv[0] not in benches:
        print(f"usage: {program}.py {{{','.join(benches)}}} [--dir DIR]", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = argv[argv.index("--dir") + 1] if "--dir" in argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = benches[bench](folder)
        status = 0
    except MeasureError as error:
        print(f"{program}: {bench}: {error}", file=sys.stderr)
        figures, status = dict(failing[bench]), 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return status


def main(argv):
    return post_main("measure", argv, BENCHES, FAILING)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
