#!/usr/bin/env python3
"""Real-number model bench of the quadrature pair: parameters fitted from the pair's own kicked
runs at one corner, the model run in Icarus and Verilator, and its frequency compared with
runs of the pair that the fit did not use."""

import concurrent.futures
import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model  # noqa: E402
from qmeasure import differential  # noqa: E402
import qvco_run  # noqa: E402
import spice_run  # noqa: E402
from measure import MeasureError  # noqa: E402

# states as (code, vtune), all at the corner's vdd
FITTED = ((0, 0.0), (0, 1.2), (7, 0.3), (7, 0.9), (3, 0.6))
ALONE = (3, 0.6)
COMPARED = ((5, 0.1), (2, 1.1))
REFERENCE_CODE = 3
JOBS = 2

# the q tank held while the i core runs alone, and left free in the pair's own runs
HELD_OHM = 1
FREE_OHM = 1e12

# a held q tank swings a few millivolts against the i core's volt and more
HELD_SWING = 0.05
# i and q of one locked pair read the same frequency to the resolution of the record
LOCK_TOLERANCE = 1e-4

# the start-up budget of the pair, which the model waits from en; this bench runs no start-up
T_START = 250e-9


def state_name(kind, state):
    code, vtune = state
    return f"{kind}_{code}_{vtune:.3f}"


# transistor runs

DECK_CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save xq.i_tank_p xq.i_tank_n xq.q_tank_p xq.q_tank_n clk_i_p clk_i_n clk_q_p clk_q_n
"""

# a 16 ps step reads the pair's clock 0.035% below the phase bench's 4 ps at tt, far inside the
# 1% row, and the fit and the compared runs share it
DECK_RUN = """
alterparam code = {code}
alterparam vt = {vtune}
alterparam hold_ohm = {hold_ohm:g}
alterparam kick_q = {kick_q}
reset
tran 16p 46n 0 16p
let i_tank_p = v(xq.i_tank_p)
let i_tank_n = v(xq.i_tank_n)
let q_tank_p = v(xq.q_tank_p)
let q_tank_n = v(xq.q_tank_n)
wrdata {name}.dat i_tank_p i_tank_n q_tank_p q_tank_n clk_i_p clk_i_n clk_q_p clk_q_n
destroy all
"""


def runs():
    """Every transistor run as (name, code, vtune, alone)."""
    listed = [(state_name("pair", state), *state, False) for state in FITTED + COMPARED]
    listed.append((state_name("alone", ALONE), *ALONE, True))
    return listed


def deck(template, chosen, header, netlist, root):
    text = qvco_run.pair_deck(template, header, netlist, root) + DECK_CONTROL
    for name, code, vtune, alone in chosen:
        text += DECK_RUN.format(code=code, vtune=vtune, name=name, hold_ohm=HELD_OHM if alone else FREE_OHM,
                                kick_q=0 if alone else 1)
    return text + ".endc\n.end\n"


# figures of one run

def tank(time, value, name, start=measure.KICK_START):
    """Frequency and mean peak amplitude of a tank from start to the end of the record."""
    rises = [t for t in measure.crossings(time, value, 0.0, True) if t >= start]
    if len(rises) < measure.TANK_CYCLES + 1:
        raise MeasureError(f"{name}: {max(len(rises) - 1, 0)} cycles, need {measure.TANK_CYCLES}")
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    return frequency, measure.mean_peak(measure.peaks(time, value), rises[0], rises[-1])


def lag(time, leading, lagging, level, frequency, start):
    """Mean delay of each rising crossing of lagging after the one of leading before it, in
    degrees of the period."""
    first = [t for t in measure.crossings(time, leading, level, True) if t >= start]
    second = measure.crossings(time, lagging, level, True)
    delays = []
    for edge in first:
        following = [t for t in second if t > edge]
        if following:
            delays.append(following[0] - edge)
    if len(delays) < measure.TANK_CYCLES:
        raise MeasureError(f"{len(delays)} clock edges after {start * 1e9:g} ns, need {measure.TANK_CYCLES}")
    return 360 * frequency * measure.mean(delays)


def pair_run(table, name, vbuf):
    """Frequency, mean tank amplitude and the lag of Q's clocks behind I's of one run of the pair."""
    time = measure.column(table, "time")
    i_hz, i_amplitude = tank(time, differential(table, "i_tank_p", "i_tank_n"), name)
    q_hz, q_amplitude = tank(time, differential(table, "q_tank_p", "q_tank_n"), name)
    if abs(q_hz / i_hz - 1) > LOCK_TOLERANCE:
        raise MeasureError(f"{name}: i at {i_hz * 1e-9:.6f} GHz and q at {q_hz * 1e-9:.6f} GHz are not locked")
    phases = [lag(time, measure.column(table, f"clk_i_{side}"), measure.column(table, f"clk_q_{side}"),
                  vbuf / 2, i_hz, measure.KICK_START) for side in ("p", "n")]
    phase = measure.mean(phases)
    if not 0 < phase < 180:
        raise MeasureError(f"{name}: q's clocks lag i's by {phase:.1f} degrees, so q leads")
    return i_hz, (i_amplitude + q_amplitude) / 2, phase


def alone_run(table, name):
    """Frequency of the i core with the q tank held."""
    time = measure.column(table, "time")
    i_hz, i_amplitude = tank(time, differential(table, "i_tank_p", "i_tank_n"), name)
    q_swing = max(abs(v) for v in measure.window(time, differential(table, "q_tank_p", "q_tank_n"),
                                                  measure.KICK_START, time[-1]))
    if q_swing > HELD_SWING * i_amplitude:
        raise MeasureError(f"{name}: the held q tank swings {q_swing:.3f} V")
    return i_hz


# the model's frequency, as model/alcora_qvco.sv computes it

def frequency(parameters, code, vtune):
    return (1 + parameters["F_offset"]) / (2 * math.pi * math.sqrt(parameters["L_diff"]
                                                                   * model.capacitance(parameters, code, vtune)))


# fitting

def fit(pair, alone_hz, inductance):
    """Every model parameter from {(code, vtune): (frequency, amplitude, clock phase)} of the
    pair's fitting runs, the i core's frequency alone and the transformer's inductance.

    The offset is the pair's frequency over the i core's alone at the same state. The tank
    capacitances are then fitted to the pair's frequencies brought down by it, so the tanks'
    resonance is that of the single's equation with the pair's own loads.
    """
    missing = [state for state in FITTED if state not in pair]
    if missing:
        raise MeasureError(f"no fitting run at {missing[0]}")
    for state in FITTED:
        if not all(math.isfinite(value) for value in pair[state]) or min(pair[state][:2]) <= 0:
            raise MeasureError(f"fitting run at {state} gave {pair[state]}")
    if alone_hz is None or not (math.isfinite(alone_hz) and alone_hz > 0):
        raise MeasureError(f"the i core alone gave {alone_hz}")

    offset = pair[ALONE][0] / alone_hz - 1
    capacitances = {state: model.tank_capacitance(inductance, pair[state][0] / (1 + offset)) for state in FITTED}
    basis = [(1.0, code - REFERENCE_CODE) for code, _ in FITTED]
    amplitude, per_code = model.least_squares(basis, [pair[state][1] for state in FITTED], [1.0] * len(FITTED))

    parameters = {"L_diff": inductance, "F_offset": offset,
                  "Phase_error": measure.mean(pair[state][2] for state in FITTED) - 90,
                  "Amp_fit": amplitude, "Amp_per_code": per_code, "T_start": T_START,
                  "VDD_min": model.VDD_MIN, "VBUF_min": model.VBUF_MIN}
    parameters.update(model.fit_capacitance(capacitances))
    return parameters


def worst_phase(transistor, modelled):
    """Largest |model - transistor| clock phase over {state: degrees}, and its state."""
    model.checked_pair(transistor, modelled)
    errors = {state: abs(modelled[state] - transistor[state]) for state in transistor}
    state = max(sorted(errors), key=lambda key: errors[key])
    return errors[state], state


# bench

def bench(folder, header, netlist, root, vdd, vbuf):
    sys.path.insert(0, os.path.join(root, "model"))
    import simulate

    if set(FITTED) & set(COMPARED) or ALONE in COMPARED:
        raise MeasureError("a compared state is also fitted")
    with open(os.path.join(root, "benches", "qmodel.sp")) as handle:
        template = handle.read()

    listed = runs()
    chunks = [listed[k::JOBS] for k in range(JOBS)]
    tasks = [(os.path.join(folder, f"worker{k}"), deck(template, chunk, header, netlist, root))
             for k, chunk in enumerate(chunks)]
    tasks.append((os.path.join(folder, "transformer"), model.transformer_deck(header, netlist, root)))
    spice_run.run_all(tasks, JOBS)

    pair, alone_hz = {}, None
    for k, chunk in enumerate(chunks):
        for name, code, vtune, alone in chunk:
            table = measure.read_table(os.path.join(folder, f"worker{k}", name + ".dat"))
            if alone:
                alone_hz = alone_run(table, name)
            else:
                pair[(code, vtune)] = pair_run(table, name, vbuf)
    rows = [("fit" if state in FITTED else "compare", *state, vdd, *pair[state]) for state in FITTED + COMPARED]
    rows.append(("alone", *ALONE, vdd, alone_hz, math.nan, math.nan))
    model.write_csv(os.path.join(folder, "transistor.csv"),
                    ("use", "code", "vtune", "vdd", "freq_hz", "amp_v", "phase_deg"), rows)

    transformer = measure.bench_xfmr(os.path.join(folder, "transformer"))
    parameters = fit(pair, alone_hz, transformer["l_primary_nh"] * 1e-9)
    model.write_csv(os.path.join(folder, "parameters.csv"), ("name", "value"), sorted(parameters.items()))

    # the model at the compared states, in both simulators
    inputs = [(code, vtune, vdd, vbuf) for code, vtune in COMPARED]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(simulate.run, name, parameters, inputs, os.path.join(folder, name), simulate.PAIR)
                for name in ("icarus", "verilator")}
        outputs = {name: job.result() for name, job in jobs.items()}
    figures, frequencies, phases = {}, {}, {}
    for name, results in outputs.items():
        model.write_csv(os.path.join(folder, f"model_{name}.csv"), ("code", "vtune", "vdd", "freq_hz", "phase_clk_deg"),
                        [(row["band"], row["vtune"], row["vdd"], row["freq_hz"], row["phase_clk_deg"])
                         for row in results])
        frequencies[name] = {state: row["freq_hz"] for state, row in zip(COMPARED, results)}
        phases[name] = {state: row["phase_clk_deg"] for state, row in zip(COMPARED, results)}
        figures[f"clock_edges_{name}_pct"] = max(abs(row["freq_clk_hz"] / row["freq_hz"] - 1) * 100
                                                 for row in results)

    # frequency
    transistor = {state: pair[state][0] for state in COMPARED}
    errors = {name: model.worst_error(transistor, modelled) for name, modelled in frequencies.items()}
    name = max(sorted(errors), key=lambda key: abs(errors[key][0]))
    error, (code, vtune) = errors[name]
    figures["freq_err_pct"] = abs(error)
    figures["freq_err_signed_pct"] = error
    figures["worst_code"] = code
    figures["worst_vtune_v"] = vtune
    figures["simulator_diff_pct"] = max(abs(frequencies["icarus"][state] / frequencies["verilator"][state] - 1) * 100
                                        for state in COMPARED)
    fitted = {state: frequency(parameters, *state) for state in FITTED}
    figures["fit_err_pct"] = abs(model.worst_error({state: pair[state][0] for state in FITTED}, fitted)[0])

    # phase at the clock pins
    measured = {state: pair[state][2] for state in COMPARED}
    figures["phase_model_err_deg"] = max(worst_phase(measured, modelled)[0] for modelled in phases.values())
    figures["phase_clk_min_deg"] = min(values[2] for values in pair.values())
    figures["phase_clk_max_deg"] = max(values[2] for values in pair.values())

    figures.update({
        "f_pair_ghz": pair[ALONE][0] * 1e-9,
        "f_alone_ghz": alone_hz * 1e-9,
        "f_offset_pct": parameters["F_offset"] * 100,
        "phase_error_deg": parameters["Phase_error"],
        "l_diff_nh": parameters["L_diff"] * 1e9,
        "c_fixed_pf": parameters["C_fixed"] * 1e12,
        "c_unit_ff": parameters["C_unit"] * 1e15,
        "c_var_half_ff": parameters["C_var_half"] * 1e15,
        "v_var_mid_v": parameters["V_var_mid"],
        "v_var_width_v": parameters["V_var_width"],
        "amp_fit_v": parameters["Amp_fit"],
        "amp_per_code_mv": parameters["Amp_per_code"] * 1e3,
        "transistor_runs": len(listed),
    })
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vbuf = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VBUF"])
    except (KeyError, ValueError) as error:
        print(f"qmodel: no corner to run at ({error})", file=sys.stderr)
        print(f"freq_err_pct = {measure.FAIL_HIGH:g}")
        return 1
    try:
        figures = bench(folder, header, netlist, os.getcwd(), vdd, vbuf)
    except Exception as error:
        print(f"qmodel: {type(error).__name__}: {error}", file=sys.stderr)
        print(f"freq_err_pct = {measure.FAIL_HIGH:g}")
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
