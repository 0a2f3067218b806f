#!/usr/bin/env python3
"""Real-number model bench: parameters fitted from whole-circuit runs at one corner, the model run
in Icarus and Verilator, and its frequency and supply pushing compared with transistor runs at
other points."""

import concurrent.futures
import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice_run  # noqa: E402
from measure import MeasureError  # noqa: E402

CODES = tuple(range(8))
COMPARED_VTUNE = (0.1, 0.6, 1.1)
SUPPLY_ENDS = (0.5, 0.6)
PUSHING_CODES = (0, 3, 7)
TANK_POINTS = ((0, 0.0), (0, 1.2))
PUSHING_POINTS = ((0, 0.05), (3, 0.55), (7, 0.65), (3, 1.15))
PROBE_POINT = (7, 0.0)
KNOTS = len(PUSHING_POINTS)
REFERENCE_CODE = 3
JOBS = 3

# the loop's Vtune range, and the plane's steepest fall with temperature, slow against slow and
# hot and fast at 0 C against fast
VTUNE_ENDS = (0.1, 1.1)
PLANE_FALL_MHZ_PER_C = 0.44

# the pushing row: 20% of the transistors' change, or 0.5 MHz where that is larger
PUSHING_TOLERANCE = 0.2
PUSHING_FLOOR_HZ = 0.5e6


# points, as (code, vtune, vdd)

def compared_points(vdd):
    points = [(code, vtune, vdd) for code in CODES for vtune in COMPARED_VTUNE]
    points += [(code, vtune, supply) for code in PUSHING_CODES for vtune in COMPARED_VTUNE
               for supply in SUPPLY_ENDS]
    return unique(points)


def fitted_points(vdd):
    points = [(code, vtune, vdd) for code, vtune in TANK_POINTS]
    points += [(code, vtune, supply) for code, vtune in PUSHING_POINTS for supply in SUPPLY_ENDS]
    return unique(points)


def normal(point):
    code, vtune, vdd = point
    return int(code), round(vtune, 6), round(vdd, 6)


def unique(points):
    found = []
    for point in map(normal, points):
        if point not in found:
            found.append(point)
    return found


def point_name(point):
    code, vtune, vdd = point
    return f"point_{code}_{vtune:.3f}_{vdd:.3f}"


# transistor runs

DECK_OPENING = """alcora model bench, {title}
.include {header}
.include {netlist}
.include {root}/spice/alcora_vco.spice

* {seed}
.param code={code} vt={vtune} enabled={enabled} seed_ua={seed_ua} cold=0
.include {root}/benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {saves}
"""
KICK = "en held high from the operating point, kicked near full amplitude at 2 ns"
SEED = "1 mV seed at en: 36 uA for 20 ps on about 1.4 pF a side"
TANK_SAVES = "xvco.tank_p xvco.tank_n xvco.src_p xvco.src_n"


def opening(title, header, netlist, root, code, vtune, enabled, seed, seed_ua, saves):
    return DECK_OPENING.format(title=title, header=header, netlist=netlist, root=root, code=code,
                               vtune=vtune, enabled=enabled, seed=seed, seed_ua=seed_ua, saves=saves)


DECK_POINT = """
alterparam code = {code}
alterparam vt = {vtune}
alterparam vdd = {vdd}
reset
tran 4p 46n 0 4p
let tank_p = v(xvco.tank_p)
let tank_n = v(xvco.tank_n)
let src_p = v(xvco.src_p)
let src_n = v(xvco.src_n)
wrdata {name}.dat tank_p tank_n src_p src_n
destroy all
"""


def oscillation_deck(points, header, netlist, root):
    text = opening("whole circuit in oscillation", header, netlist, root, 0, 0.6, 1, KICK, 36000,
                   TANK_SAVES)
    for point in points:
        code, vtune, vdd = point
        text += DECK_POINT.format(code=code, vtune=vtune, vdd=vdd, name=point_name(point))
    return text + ".endc\n.end\n"


def transformer_deck(header, netlist, root):
    with open(os.path.join(root, "benches", "xfmr.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    return (f"alcora model bench, transformer alone\n.include {header}\n.include {netlist}\n"
            + body)


# admittance and start-up at the probe point

ADMITTANCE = """alterparam enabled = {enabled}
reset
ac lin 241 1.8g 3.0g
let zr = real(v(xvco.tank_p)-v(xvco.tank_n))
let zi = imag(v(xvco.tank_p)-v(xvco.tank_n))
wrdata admittance_{state}.dat zr zi
destroy all
"""
STARTUP = """
* start-up from en at 2 ns
alterparam enabled = 0
reset
tran 4p 102n 0 4p
let tank_p = v(xvco.tank_p)
let tank_n = v(xvco.tank_n)
wrdata startup.dat en vbuf tank_p tank_n
.endc
.end
"""


def probe_deck(header, netlist, root, code, vtune):
    return opening("tank admittance and start-up", header, netlist, root, code, vtune, 0, SEED, 36,
                   "en vbuf xvco.tank_p xvco.tank_n") \
        + "\n* admittance with the pair off and at its bias point\n" \
        + ADMITTANCE.format(enabled=0, state="off") + ADMITTANCE.format(enabled=1, state="on") + STARTUP


def probe_figures(folder):
    """Loop gain and loaded Q at the bias point, and the start-up time, of the probe run."""
    off = measure.impedance(measure.read_table(os.path.join(folder, "admittance_off.dat")))
    on_table = measure.read_table(os.path.join(folder, "admittance_on.dat"))
    frequency = measure.column(on_table, "frequency")
    gain, _ = measure.loop_gain(frequency, off, measure.impedance(on_table))
    _, _, q = measure.resonance(frequency, off)
    start = measure.bench_startup(folder)
    if start["t90_ns"] >= measure.FAIL_HIGH:
        raise MeasureError("the probe run did not settle")
    return gain, q, start["t90_ns"] * 1e-9


# the model's frequency, as model/alcora_vco.sv computes it

def varactor_shape(parameters, vtune):
    return math.tanh((parameters["V_var_mid"] - vtune) / parameters["V_var_width"])


def capacitance(parameters, code, vtune):
    """Tank capacitance at the fitting supply."""
    varactors = parameters["C_var_half"] * varactor_shape(parameters, vtune)
    return parameters["C_fixed"] + code * parameters["C_unit"] + varactors


def supply_capacitance(parameters, vtune):
    """Change of the tank capacitance per volt of vdd, straight between the fitted knots in vtune
    and along the end segments beyond them."""
    knots = [(parameters[f"V_push_{k}"], parameters[f"C_push_{k}"]) for k in range(KNOTS)]
    segment = 0 if vtune <= knots[1][0] else 1 if vtune <= knots[2][0] else 2
    (v0, c0), (v1, c1) = knots[segment], knots[segment + 1]
    return c0 + (c1 - c0) * (vtune - v0) / (v1 - v0)


def frequency(parameters, code, vtune, vdd):
    tank = (capacitance(parameters, code, vtune)
            + supply_capacitance(parameters, vtune) * (vdd - parameters["VDD_fit"]))
    return 1 / (2 * math.pi * math.sqrt(parameters["L_diff"] * tank))


# fitting

def least_squares(basis, targets, weights):
    """Coefficients minimising sum(w (basis . c - target)^2)."""
    width = len(basis[0])
    normal = [[sum(w * row[i] * row[j] for row, w in zip(basis, weights)) for j in range(width)]
              for i in range(width)]
    right = [sum(w * row[i] * t for row, t, w in zip(basis, targets, weights)) for i in range(width)]
    return measure.solve(normal, right, relative=0.0)


def tank_capacitance(inductance, frequency_hz):
    return 1 / (inductance * (2 * math.pi * frequency_hz) ** 2)


def fit_capacitance(capacitances):
    """C_fixed, C_unit and the varactors' tanh curve from {(code, vtune): tank capacitance}.

    For a given centre and width of the curve the three capacitances are a linear least-squares
    fit, weighted to relative error. The centre and width are found by a grid and then a pattern
    search on the same residual.
    """
    codes = {code for code, _ in capacitances}
    levels = {round(vtune, 6) for _, vtune in capacitances}
    if len(codes) < 2 or len(levels) < 4:
        raise MeasureError(f"{len(codes)} codes and {len(levels)} Vtune values, need 2 and 4")
    if any(not value > 0 for value in capacitances.values()):
        raise MeasureError("a fitting capacitance is not positive")
    keys = sorted(capacitances)
    targets = [capacitances[key] for key in keys]
    weights = [1 / target ** 2 for target in targets]

    def solve_at(middle, width):
        basis = [(1.0, code, math.tanh((middle - vtune) / width)) for code, vtune in keys]
        fixed, unit, half = least_squares(basis, targets, weights)
        residual = sum(w * (fixed + unit * b[1] + half * b[2] - t) ** 2
                       for b, t, w in zip(basis, targets, weights))
        return residual, (fixed, unit, half)

    grid = [(solve_at(0.05 * m, 0.05 * w)[0], 0.05 * m, 0.05 * w) for m in range(25) for w in range(2, 21)]
    best, middle, width = min(grid)
    step = 0.025
    while step > 1e-6:
        moves = [(middle + dm * step, width + dw * step) for dm, dw in ((1, 0), (-1, 0), (0, 1), (0, -1))]
        trials = [(solve_at(m, w)[0], m, w) for m, w in moves if w > 0.01]
        better = min(trials)
        if better[0] < best:
            best, middle, width = better
        else:
            step /= 2
    fixed, unit, half = solve_at(middle, width)[1]
    return {"C_fixed": fixed, "C_unit": unit, "C_var_half": half,
            "V_var_mid": middle, "V_var_width": width}


def fit_pushing(slopes):
    """The knots V_push_k, C_push_k from {(code, vtune): tank capacitance change per volt of vdd},
    one at each fitting Vtune in rising order."""
    levels = sorted({round(vtune, 6) for _, vtune in slopes})
    if len(levels) != KNOTS or len(slopes) != KNOTS:
        raise MeasureError(f"pushing runs at {len(slopes)} points and {len(levels)} Vtune values, need {KNOTS} of each")
    knots = {}
    for k, (key, value) in enumerate(sorted(slopes.items(), key=lambda item: item[0][1])):
        knots[f"V_push_{k}"], knots[f"C_push_{k}"] = key[1], value
    return knots


def supply_line(values, code, vtune, vdd):
    """A value at vdd and its slope per volt, from the runs at both supply ends."""
    low, high = SUPPLY_ENDS
    try:
        at_low, at_high = (values[normal((code, vtune, supply))] for supply in SUPPLY_ENDS)
    except KeyError as missing:
        raise MeasureError(f"no pushing run at {missing}") from None
    slope = (at_high - at_low) / (high - low)
    return at_low + slope * (vdd - low), slope


def fit_amplitude(amplitudes, slopes):
    """Amplitude at the reference code and its slope per code from {(code, vtune): amplitude} at
    the corner's vdd, and its mean slope per volt of vdd."""
    if len({code for code, _ in amplitudes}) < 2:
        raise MeasureError("amplitudes at fewer than two codes")
    keys = sorted(amplitudes)
    offset, per_code = least_squares([(1.0, code - REFERENCE_CODE) for code, _ in keys],
                                     [amplitudes[key] for key in keys], [1.0] * len(keys))
    return {"Amp_fit": offset, "Amp_per_code": per_code, "Amp_per_volt": measure.mean(slopes)}


def fit(results, vdd, inductance, q, gain, t90, probe_point):
    """Every model parameter from {(code, vtune, vdd): (frequency, amplitude)} at the fitting
    points, the transformer's inductance and the probe run's figures."""
    points = fitted_points(vdd)
    missing = [point for point in points if point not in results]
    if missing:
        raise MeasureError(f"no fitting run at {missing[0]}")
    for point in points:
        if not all(math.isfinite(value) and value > 0 for value in results[point]):
            raise MeasureError(f"fitting run at {point} gave {results[point]}")
    capacitances = {point: tank_capacitance(inductance, results[point][0]) for point in points}
    amplitudes = {point: results[point][1] for point in points}

    # tank and amplitude at the corner's vdd, pushing pairs brought to it along their line
    tank = {(code, vtune): capacitances[normal((code, vtune, vdd))] for code, vtune in TANK_POINTS}
    amplitude_at = {(code, vtune): amplitudes[normal((code, vtune, vdd))] for code, vtune in TANK_POINTS}
    slopes, amplitude_slopes = {}, []
    for code, vtune in PUSHING_POINTS:
        tank[(code, vtune)], slopes[(code, vtune)] = supply_line(capacitances, code, vtune, vdd)
        amplitude_at[(code, vtune)], slope = supply_line(amplitudes, code, vtune, vdd)
        amplitude_slopes.append(slope)

    parameters = {"L_diff": inductance, "Q_tank": q, "VDD_fit": vdd, "G_loop": gain,
                  "V_seed": V_SEED, "VDD_min": VDD_MIN, "VBUF_min": VBUF_MIN}
    parameters.update(fit_capacitance(tank))
    parameters.update(fit_pushing(slopes))
    parameters.update(fit_amplitude(amplitude_at, amplitude_slopes))
    code, vtune, supply = probe_point
    parameters["T_enable"] = t90 - growth_time(parameters, code, vtune, supply)
    return parameters


# seed of the start-up runs, and the supplies below which the model holds its clocks low
V_SEED = 1e-3
VDD_MIN = 0.45
VBUF_MIN = 1.5


def amplitude(parameters, code, vdd):
    return (parameters["Amp_fit"] + parameters["Amp_per_code"] * (code - REFERENCE_CODE)
            + parameters["Amp_per_volt"] * (vdd - parameters["VDD_fit"]))


def growth_time(parameters, code, vtune, vdd):
    """Exponential growth from V_seed to 90% of the amplitude at the rate the loop gain sets."""
    rate = (parameters["G_loop"] - 1) * math.pi * frequency(parameters, code, vtune, vdd) / parameters["Q_tank"]
    if rate <= 0:
        raise MeasureError("a loop gain under 1 gives no growth")
    return math.log(0.9 * amplitude(parameters, code, vdd) / parameters["V_seed"]) / rate


# comparison

def checked_pair(transistor, model):
    if not model or set(transistor) != set(model):
        raise MeasureError("the model and the transistor runs cover different points")
    for values in (transistor, model):
        bad = [point for point in sorted(values) if not math.isfinite(values[point])]
        if bad:
            raise MeasureError(f"no number at {bad[0]}: {values[bad[0]]}")


def worst_error(transistor, model):
    """Signed percentage error of the model at the point where it is largest, and that point."""
    checked_pair(transistor, model)
    errors = {point: 100 * (model[point] - transistor[point]) / transistor[point] for point in model}
    point = max(sorted(errors), key=lambda key: abs(errors[key]))
    return errors[point], point


def supply_steps(frequencies, codes=PUSHING_CODES, levels=COMPARED_VTUNE):
    """Frequency change from the low to the high supply end, {(code, vtune): hertz}, from
    {(code, vtune, vdd): frequency}."""
    steps = {}
    for code in codes:
        for vtune in levels:
            try:
                low, high = (frequencies[normal((code, vtune, supply))] for supply in SUPPLY_ENDS)
            except KeyError as missing:
                raise MeasureError(f"no run at {missing} for the supply step") from None
            if not (math.isfinite(low) and math.isfinite(high) and low > 0 and high > 0):
                raise MeasureError(f"no frequency at code {code}, Vtune {vtune}: {low}, {high}")
            steps[(code, round(vtune, 6))] = high - low
    return steps


def pushing_error(transistor, model):
    """Largest |model - transistor| / max(0.2 |transistor|, 0.5 MHz) over the supply steps
    {(code, vtune): hertz}, and the (code, vtune) where it lies."""
    checked_pair(transistor, model)
    ratios = {point: abs(model[point] - transistor[point])
              / max(PUSHING_TOLERANCE * abs(transistor[point]), PUSHING_FLOOR_HZ) for point in model}
    point = max(sorted(ratios), key=lambda key: ratios[key])
    return ratios[point], point


# bench

def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.9g}" if isinstance(value, float) else str(value)
                                  for value in row) + "\n")


def search_figures(parameters, folder, root, vdd, vbuf):
    """The band-select search over the nominal targets on this fit, in both simulators, and how
    far the die may warm or cool after it before Vtune leaves 0.1 to 1.1 V."""
    sys.path.insert(0, os.path.join(root, "rtl"))
    import search

    targets = search.nominal_targets()
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(search.run, parameters, targets, name, os.path.join(folder, name), vdd, vbuf,
                                  frequency=frequency)
                for name in search.SIMULATORS}
        runs = {name: job.result() for name, job in jobs.items()}
    rows = runs["icarus"][0]
    warming = min(frequency(parameters, row["band"], VTUNE_ENDS[1], vdd) - row["target_hz"] for row in rows)
    cooling = min(row["target_hz"] - frequency(parameters, row["band"], VTUNE_ENDS[0], vdd) for row in rows)
    return {
        "search_misses": max(summary["search_misses"] for _, summary in runs.values()),
        "search_simulator_differences": len(search.differences(runs["icarus"][0], runs["verilator"][0])),
        "search_margin_min_v": min(summary["search_margin_min_v"] for _, summary in runs.values()),
        "search_longest_us": max(summary["search_longest_us"] for _, summary in runs.values()),
        "search_out_of_range": max(summary["search_out_of_range"] for _, summary in runs.values()),
        "search_warming_mhz": warming * 1e-6,
        "search_warming_c": warming * 1e-6 / PLANE_FALL_MHZ_PER_C,
        "search_cooling_mhz": cooling * 1e-6,
        "search_cooling_c": cooling * 1e-6 / PLANE_FALL_MHZ_PER_C,
    }


def pushing_name(code, vtune, source):
    return f"pushing_code{code}_vtune{round(vtune * 1000)}mv_{source}_mhz_v"


def bench(folder, header, netlist, root, vdd, vbuf):
    sys.path.insert(0, os.path.join(root, "model"))
    import simulate

    fitting, compared = fitted_points(vdd), compared_points(vdd)
    if set(fitting) & set(compared):
        raise MeasureError("a compared point is also fitted")
    probe_point = normal(PROBE_POINT + (vdd,))
    if probe_point in fitting + compared:
        raise MeasureError("the probe point is also an oscillation point")

    points = fitting + compared
    chunks = [points[k::JOBS] for k in range(JOBS)]
    tasks = [(os.path.join(folder, "probe"), probe_deck(header, netlist, root, *probe_point[:2])),
             (os.path.join(folder, "transformer"), transformer_deck(header, netlist, root))]
    tasks += [(os.path.join(folder, f"worker{k}"), oscillation_deck(chunk, header, netlist, root))
              for k, chunk in enumerate(chunks)]
    spice_run.run_all(tasks, JOBS)

    results = {}
    for k, chunk in enumerate(chunks):
        for point in chunk:
            name = point_name(point) + ".dat"
            table = measure.read_table(os.path.join(folder, f"worker{k}", name))
            f_ghz, amplitude_v, _ = measure.oscillation(table, name)
            results[point] = (f_ghz * 1e9, amplitude_v)
    write_csv(os.path.join(folder, "transistor.csv"), ("use", "code", "vtune", "vdd", "freq_hz", "amp_v"),
              [("fit" if point in fitting else "compare", *point, *results[point])
               for point in points])

    transformer = measure.bench_xfmr(os.path.join(folder, "transformer"))
    gain, q, t90 = probe_figures(os.path.join(folder, "probe"))
    parameters = fit({point: results[point] for point in fitting}, vdd, transformer["l_primary_nh"] * 1e-9,
                     q, gain, t90, probe_point)
    write_csv(os.path.join(folder, "parameters.csv"), ("name", "value"), sorted(parameters.items()))

    # the model at the compared points and at the start-up bench's point, in both simulators
    startup_point = (7, 0.1, vdd)
    inputs = [(code, vtune, supply, vbuf) for code, vtune, supply in compared + [startup_point]]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(simulate.run, name, parameters, inputs, os.path.join(folder, name))
                for name in ("icarus", "verilator")}
        outputs = {name: job.result() for name, job in jobs.items()}
    figures = {}
    models = {}
    for name, rows in outputs.items():
        write_csv(os.path.join(folder, f"model_{name}.csv"), ("code", "vtune", "vdd", "freq_hz", "amp_v", "t_start_s"),
                  [(row["band"], row["vtune"], row["vdd"], row["freq_hz"], row["amp_v"], row["t_start_s"])
                   for row in rows])
        models[name] = {point: row["freq_hz"] for point, row in zip(compared, rows)}
        figures[f"clock_edges_{name}_pct"] = max(abs(row["freq_clk_hz"] / row["freq_hz"] - 1) * 100 for row in rows)

    figures.update(search_figures(parameters, os.path.join(folder, "search"), root, vdd, vbuf))

    # frequency
    transistor = {point: results[point][0] for point in compared}
    errors = {name: worst_error(transistor, model) for name, model in models.items()}
    name = max(sorted(errors), key=lambda key: abs(errors[key][0]))
    error, (code, vtune, supply) = errors[name]
    figures["freq_err_pct"] = abs(error)
    figures["freq_err_signed_pct"] = error
    figures["worst_code"] = code
    figures["worst_vtune_v"] = vtune
    figures["worst_vdd_v"] = supply
    figures["simulator_diff_pct"] = max(
        abs(models["icarus"][point] / models["verilator"][point] - 1) * 100 for point in compared)
    fitted = {point: frequency(parameters, *point) for point in fitting}
    figures["fit_err_pct"] = abs(worst_error({point: results[point][0] for point in fitting}, fitted)[0])

    # supply pushing, (f(0.6 V) - f(0.5 V)) / 0.1 V
    span = SUPPLY_ENDS[1] - SUPPLY_ENDS[0]
    transistor_steps = supply_steps(transistor)
    model_steps = {name: supply_steps(model) for name, model in models.items()}
    for code, vtune in sorted(transistor_steps):
        figures[pushing_name(code, vtune, "transistor")] = transistor_steps[(code, vtune)] / span * 1e-6
        figures[pushing_name(code, vtune, "model")] = model_steps["icarus"][(code, vtune)] / span * 1e-6
    ratios = {name: pushing_error(transistor_steps, steps) for name, steps in model_steps.items()}
    ratio, (code, vtune) = ratios[max(sorted(ratios), key=lambda key: ratios[key][0])]
    figures["pushing_error_ratio"] = ratio
    figures["pushing_worst_code"] = code
    figures["pushing_worst_vtune_v"] = vtune

    figures.update({
        "l_diff_nh": parameters["L_diff"] * 1e9,
        "q_tank": parameters["Q_tank"],
        "c_fixed_pf": parameters["C_fixed"] * 1e12,
        "c_unit_ff": parameters["C_unit"] * 1e15,
        "c_var_half_ff": parameters["C_var_half"] * 1e15,
        "v_var_mid_v": parameters["V_var_mid"],
        "v_var_width_v": parameters["V_var_width"],
        **{f"c_push_{k}_ff_v": parameters[f"C_push_{k}"] * 1e15 for k in range(KNOTS)},
        "amp_fit_v": parameters["Amp_fit"],
        "g_loop": parameters["G_loop"],
        "t_enable_ns": parameters["T_enable"] * 1e9,
        "t_start_probe_ns": t90 * 1e9,
        "t_start_code7_ns": outputs["icarus"][-1]["t_start_s"] * 1e9,
        "transistor_runs": len(points) + 1,
    })
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vbuf = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VBUF"])
    except (KeyError, ValueError) as error:
        print(f"model: no corner to run at ({error})", file=sys.stderr)
        print(f"freq_err_pct = {measure.FAIL_HIGH:g}")
        return 1
    try:
        figures = bench(folder, header, netlist, os.getcwd(), vdd, vbuf)
    except Exception as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        print(f"freq_err_pct = {measure.FAIL_HIGH:g}")
        print(f"pushing_error_ratio = {measure.FAIL_HIGH:g}")
        print(f"search_misses = {measure.FAIL_HIGH:g}")
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
