#!/usr/bin/env python3
"""Figures of the quadrature pair's benches from the tables that their decks write."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (FAIL_HIGH, FAIL_LOW, KICK_START, OFFSET, TANK_CYCLES, MeasureError, average, bands,  # noqa: E402
                     clock, column, crossings, enable_time, frequency_between, impedance, interpolate, leeson,
                     mean, mean_peak, peaks, post_main, read_table, resonance, runs, startup, stress, tank_leeson,
                     worst)

CLOCKS = ("clk_i_p", "clk_i_n", "clk_q_p", "clk_q_n")
TANKS = ("i", "q")
PHASE_CYCLES = 20
# the mismatch bench stops once the phase has settled, so it reads fewer cycles than the clock's 50
SAMPLE_START = 30e-9
SAMPLE_CYCLES = 16
# the band bench reads the tanks from 16 ns, when the frequency lies within 40 ppm of its value
# from 32 to 46 ns, and prints how far the second half of that window lies from the first
BAND_START = 16e-9
DRIFT_CYCLES = 12
# the rotation runs read the phase over their last 10 ns
ROTATION_TAIL = 10e-9
ROTATION_RUNS = ("behind", "ahead")
# the bench's columns of each core, as measure.stress names them
CORE_COLUMNS = ("pair_gate_p", "pair_gate_n", "src_p", "src_n", "tank_p", "tank_n", "varactor_gate_p",
                "varactor_gate_n", "varactor_tune", "switch0_a", "switch0_b", "switch0_gate", "switch3_a",
                "switch3_b", "switch3_gate")
# coupling capacitors as (top plate, bottom plate): each core's gates from the other core's drains
COUPLING = (("q_tank_p", "couple_ip"), ("q_tank_n", "couple_in"), ("i_tank_n", "couple_qp"),
            ("i_tank_p", "couple_qn"))
BAND_CODES = tuple(range(8))
BAND_VTUNE = {"band": (0.1, 1.1), "plane": (0.1, 0.6, 1.1)}
K_VALUES = (0.0, 0.002, -0.002, 0.004, -0.004, 0.006, -0.006, 0.01, -0.01, 0.02, -0.02)
LOCKED_TANKS_DB = 10 * math.log10(2)


# waveforms

def differential(table, positive, negative):
    return [p - n for p, n in zip(column(table, positive), column(table, negative))]


def signed_phase(time, lead, lag, start, stop, least=PHASE_CYCLES):
    """Phase in degrees by which lead runs ahead of lag, from their rising zero crossings between
    start and stop, and the frequency of lead.

    Each whole cycle of lead gives the delay to the next rising crossing of lag as a fraction of
    that cycle. The cycles are averaged as angles, so a phase near 180 degrees does not average
    to zero, and the result lies in (-180, 180].
    """
    rises = [t for t in crossings(time, lead, 0.0, True) if start <= t <= stop]
    others = [t for t in crossings(time, lag, 0.0, True) if start <= t]
    if len(rises) < least + 1:
        raise MeasureError(f"{max(len(rises) - 1, 0)} cycles from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, "
                           f"need {least}")
    sines, cosines, count = 0.0, 0.0, 0
    for begin, end in zip(rises, rises[1:]):
        following = next((t for t in others if t >= begin), None)
        if following is None or following > end + (end - begin) / 2:
            continue
        angle = 2 * math.pi * (following - begin) / (end - begin)
        sines += math.sin(angle)
        cosines += math.cos(angle)
        count += 1
    if count < least:
        raise MeasureError(f"{count} cycles with a crossing of the lagging signal, need {least}")
    phase = math.degrees(math.atan2(sines, cosines))
    if phase <= -180:
        phase += 360
    return phase, (len(rises) - 1) / (rises[-1] - rises[0])


def imbalance(time, first, second, start, stop):
    """Mean peak amplitude of first over that of second, less one, in %, and both amplitudes."""
    one = mean_peak(peaks(time, first), start, stop)
    other = mean_peak(peaks(time, second), start, stop)
    if other <= 0:
        raise MeasureError("no amplitude")
    return 100 * (one / other - 1), one, other


def pair_figures(table, start, least=PHASE_CYCLES):
    """Phase of I against Q at the clocks and at the tanks, their amplitude imbalance and the
    frequency, from start to the end of the record."""
    time = column(table, "time")
    stop = time[-1]
    tank_i, tank_q = differential(table, "i_tank_p", "i_tank_n"), differential(table, "q_tank_p", "q_tank_n")
    clock_i, clock_q = differential(table, "clk_i_p", "clk_i_n"), differential(table, "clk_q_p", "clk_q_n")
    phase, frequency = signed_phase(time, clock_i, clock_q, start, stop, least)
    tank_phase, tank_frequency = signed_phase(time, tank_i, tank_q, start, stop, least)
    percent, amp_i, amp_q = imbalance(time, tank_i, tank_q, start, stop)
    return {"phase_deg": phase, "tank_phase_deg": tank_phase, "amp_imbalance_pct": percent,
            "amp_i_v": amp_i, "amp_q_v": amp_q, "clk_ghz": frequency * 1e-9, "tank_ghz": tank_frequency * 1e-9}


# benches

def bench_qvco(folder):
    table = read_table(os.path.join(folder, "qvco.dat"))
    time = column(table, "time")
    vbuf = mean(column(table, "vbuf"))
    figures = pair_figures(table, KICK_START)
    _, _, first, last = clock(time, column(table, "clk_i_p"), vbuf, KICK_START)
    duties = {}
    for name in CLOCKS:
        duties[name] = clock(time, column(table, name), vbuf, KICK_START)[1]
        figures[f"duty_{name[4:]}_pct"] = duties[name]
    figures["duty_min_pct"] = min(duties.values())
    figures["duty_max_pct"] = max(duties.values())

    # halves of the window, to show that the phase has settled
    middle = (KICK_START + time[-1]) / 2
    early = signed_phase(time, differential(table, "clk_i_p", "clk_i_n"),
                         differential(table, "clk_q_p", "clk_q_n"), KICK_START, middle)[0]
    figures["phase_drift_deg"] = figures["phase_deg"] - early

    figures["power_mw"] = average(time, column(table, "power"), first, last) * 1e3
    figures["i_core_ma"] = average(time, column(table, "i_vdd"), first, last) * 1e3
    figures["i_vbuf_ma"] = average(time, column(table, "i_vbuf"), first, last) * 1e3
    return figures


def bench_mismatch(folder):
    return pair_figures(read_table(os.path.join(folder, "qvco.dat")), SAMPLE_START, SAMPLE_CYCLES)


def core_stress(table, core, start=BAND_START):
    """measure.stress of one core, from the columns that carry its prefix."""
    own = {"time": column(table, "time")}
    for name in CORE_COLUMNS:
        own[name] = column(table, f"{core}_{name}")
    return stress(own, start)


def coupling_stress(table, start=BAND_START):
    time = column(table, "time")
    largest = 0.0
    for top, bottom in COUPLING:
        across = [abs(a - b) for t, a, b in zip(time, column(table, top), column(table, bottom)) if t >= start]
        if not across:
            raise MeasureError("no record after the kick")
        largest = max(largest, max(across))
    return {"coupling_max_v": largest}


def state(table, name, start=BAND_START):
    """Frequency, least tank amplitude, lowest source voltage, tank phase and the frequency's drift
    in ppm from the first half of the window to the second, of one kicked state."""
    time = column(table, "time")
    tank_i, tank_q = differential(table, "i_tank_p", "i_tank_n"), differential(table, "q_tank_p", "q_tank_n")
    rises = crossings(time, tank_i, 0.0, True)
    middle = (start + time[-1]) / 2
    try:
        frequency = frequency_between(rises, start, time[-1], TANK_CYCLES)
        drift = frequency_between(rises, middle, time[-1], DRIFT_CYCLES) \
            / frequency_between(rises, start, middle, DRIFT_CYCLES) - 1
        phase, _ = signed_phase(time, tank_i, tank_q, start, time[-1], TANK_CYCLES)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}")
    amplitude = min(mean_peak(peaks(time, tank), start, time[-1]) for tank in (tank_i, tank_q))
    lowest = min(min(v for t, v in zip(time, column(table, f"{core}_{side}")) if t >= start)
                 for core in TANKS for side in ("src_p", "src_n"))
    return frequency * 1e-9, amplitude, lowest, phase, drift * 1e6


def bench_band(folder, vtunes=BAND_VTUNE["band"]):
    return band_states(folder, vtunes)[0]


def band_states(folder, vtunes):
    """The band's figures and each state's (frequency in GHz, amplitude, lowest source)."""
    results, phases, drifts, stresses = {}, [], [], []
    for (code, vtune), (name, table) in runs(folder, "band").items():
        frequency, amplitude, lowest, phase, drift = state(table, name)
        results[(int(code), vtune)] = (frequency, amplitude, lowest)
        phases.append(phase)
        drifts.append(drift)
        stresses.extend(core_stress(table, core) for core in TANKS)
        stresses.append(coupling_stress(table))
    expected = {(code, vtune) for code in BAND_CODES for vtune in vtunes}
    if set(results) != expected:
        raise MeasureError(f"{len(results)} band runs found, need codes 0 to 7 at Vtune "
                           + ", ".join(f"{v:g}" for v in vtunes) + " V")
    figures = bands(results)
    figures["tank_phase_min_deg"] = min(phases)
    figures["tank_phase_max_deg"] = max(phases)
    figures["drift_max_ppm"] = max(drifts, key=abs)
    figures.update(worst(stresses))
    return figures, results


def bench_plane(folder):
    figures, results = band_states(folder, BAND_VTUNE["plane"])
    for (code, vtune), (frequency, _, _) in sorted(results.items()):
        figures[f"f_code{code}_vt{round(vtune * 10):02d}_ghz"] = frequency
    return figures


def rotation_run(table):
    """Signed tank phase over the record's last ROTATION_TAIL, and the start-up time of each tank."""
    time = column(table, "time")
    vbuf = mean(column(table, "vbuf"))
    t_enable = enable_time(time, column(table, "en"), vbuf)
    tank_i, tank_q = differential(table, "i_tank_p", "i_tank_n"), differential(table, "q_tank_p", "q_tank_n")
    phase, _ = signed_phase(time, tank_i, tank_q, time[-1] - ROTATION_TAIL, time[-1])
    clock_phase, _ = signed_phase(time, differential(table, "clk_i_p", "clk_i_n"),
                                  differential(table, "clk_q_p", "clk_q_n"), time[-1] - ROTATION_TAIL, time[-1])
    t90 = max(startup(time, tank, t_enable)["t90_ns"] for tank in (tank_i, tank_q))
    return phase, clock_phase, t90


def bench_rotation(folder):
    figures = {}
    for run in ROTATION_RUNS:
        phase, clock_phase, t90 = rotation_run(read_table(os.path.join(folder, f"rotation_{run}.dat")))
        figures[f"phase_{run}_deg"] = phase
        figures[f"clock_phase_{run}_deg"] = clock_phase
        figures[f"t90_{run}_ns"] = t90
    phases = [figures[f"phase_{run}_deg"] for run in ROTATION_RUNS]
    figures["phase_min_deg"] = min(phases)
    figures["wrong_sense"] = sum(1 for phase in phases if phase < 0)
    figures["t90_ns"] = max(figures[f"t90_{run}_ns"] for run in ROTATION_RUNS)
    return figures


def effective_q(q, f_pair, f_resonance):
    """Tank Q seen by a pair running off its tanks' own resonance: Q cos^2(phi), with
    tan(phi) = 2 Q (f_pair - f_res) / f_res."""
    angle = math.atan(2 * q * (f_pair - f_resonance) / f_resonance)
    return q * math.cos(angle) ** 2, math.degrees(angle)


def pair_leeson(folder, table, tank, f_resonance):
    """Leeson figure at 1 MHz of one of the pair's tanks at the pair's frequency, with the tank's
    effective Q there, less 3 dB for the two tanks locked together.

    The tank's Q and loss come from its admittance with the pair off, and its own resonance from
    the run of one core alone, because the admittance of a tank whose devices do not swing
    resonates several percent away from where the swinging tank does.
    """
    off = read_table(os.path.join(folder, f"admittance_off_{tank}.dat"))
    f_small, conductance, q = resonance(column(off, "frequency"), impedance(off))
    time = column(table, "time")
    tank_d = differential(table, f"{tank}_tank_p", f"{tank}_tank_n")
    rises = crossings(time, tank_d, 0.0, True)
    f_pair = frequency_between(rises, KICK_START, time[-1], TANK_CYCLES)
    q_effective, angle = effective_q(q, f_pair, f_resonance)
    noise = read_table(os.path.join(folder, f"noise_{tank}.dat"))
    current = interpolate(column(noise, "frequency"), column(noise, "in"), f_pair)
    amplitude = mean_peak(peaks(time, tank_d), KICK_START, time[-1])
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    estimate, factor, _ = leeson(current, conductance, amplitude, q_effective, f_pair, OFFSET, kelvin)
    return {"pn_1mhz_dbc": estimate - LOCKED_TANKS_DB, "tank_q": q, "q_eff": q_effective, "offset_deg": angle,
            "f_res_ghz": f_resonance * 1e-9, "f_small_ghz": f_small * 1e-9, "f_pair_ghz": f_pair * 1e-9,
            "noise_factor": factor, "amp_v": amplitude}


def alone_frequency(folder):
    """Frequency of the I core running alone, the Q tank held, from KICK_START to the end."""
    table = read_table(os.path.join(folder, "alone.dat"))
    time = column(table, "time")
    rises = crossings(time, differential(table, "i_tank_p", "i_tank_n"), 0.0, True)
    return frequency_between(rises, KICK_START, time[-1], TANK_CYCLES)


def bench_noise(folder):
    """The pair's estimate, worse of its two tanks, against the single core's tank Leeson figure."""
    pair = os.path.join(folder, "pair")
    kicked = read_table(os.path.join(pair, "kicked.dat"))
    f_resonance = alone_frequency(pair)
    figures = {}
    for tank in TANKS:
        figures.update({f"{name}_{tank}": value for name, value in pair_leeson(pair, kicked, tank, f_resonance).items()})
    single_folder = os.path.join(folder, "single")
    single = tank_leeson(single_folder, read_table(os.path.join(single_folder, "kicked_base.dat")))
    figures.update({f"single_{name}": value for name, value in single.items()})
    figures["pn_pair_1mhz_dbc"] = max(figures[f"pn_1mhz_dbc_{tank}"] for tank in TANKS)
    figures["pn_single_1mhz_dbc"] = single["pn_1mhz_dbc"]
    figures["pn_penalty_db"] = figures["pn_pair_1mhz_dbc"] - single["pn_1mhz_dbc"]
    return figures


def k_label(k):
    return ("m" if k < 0 else "") + f"{abs(k):g}".replace(".", "p")


def bench_k(folder):
    """Phase and amplitude figures of the pair at each coupling k of its transformers."""
    figures = {}
    for k in K_VALUES:
        found = pair_figures(read_table(os.path.join(folder, f"k_{k_label(k)}", "qvco.dat")), KICK_START)
        label = k_label(k)
        figures[f"phase_k{label}_deg"] = found["phase_deg"]
        figures[f"tank_phase_k{label}_deg"] = found["tank_phase_deg"]
        figures[f"amp_imbalance_k{label}_pct"] = found["amp_imbalance_pct"]
        figures[f"clk_k{label}_ghz"] = found["clk_ghz"]
    return figures


FAILING = {
    "qvco": {"phase_deg": FAIL_HIGH, "tank_phase_deg": FAIL_HIGH, "amp_imbalance_pct": FAIL_HIGH,
             "duty_min_pct": 0.0, "duty_max_pct": FAIL_HIGH, "power_mw": FAIL_HIGH},
    "mismatch": {"phase_deg": FAIL_HIGH, "amp_imbalance_pct": FAIL_HIGH},
    "band": {"f_low_ghz": FAIL_HIGH, "f_high_ghz": 0.0, "overlap_min_mhz": FAIL_LOW, "oxide_max_v": FAIL_HIGH},
    "plane": {"f_low_ghz": FAIL_HIGH, "f_high_ghz": 0.0, "overlap_min_mhz": FAIL_LOW, "oxide_max_v": FAIL_HIGH},
    "rotation": {"phase_min_deg": FAIL_LOW, "wrong_sense": FAIL_HIGH, "t90_ns": FAIL_HIGH},
    "noise": {"pn_penalty_db": FAIL_HIGH},
    "k": {"phase_k0p004_deg": FAIL_HIGH},
}
BENCHES = {"qvco": bench_qvco, "mismatch": bench_mismatch, "band": bench_band, "plane": bench_plane,
           "rotation": bench_rotation, "noise": bench_noise, "k": bench_k}


def main(argv):
    return post_main("qmeasure", argv, BENCHES, FAILING)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
