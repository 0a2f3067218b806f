#!/usr/bin/env python3
"""Band-select search around the real-number model, in Icarus or Verilator.

usage: search.py [--corner tt,slow,fast] [--simulator icarus,verilator] [--out FOLDER] [--fits PATTERN]
"""

import argparse
import csv
import importlib.util
import math
import os
import sys

FOLDER = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FOLDER)
sys.path.insert(0, os.path.join(ROOT, "model"))
import simulate  # noqa: E402

TOP = "alcora_band_select_tb"
SOURCES = (
    os.path.join(FOLDER, "tb", "alcora_band_select_tb.sv"),
    os.path.join(ROOT, "model", "alcora_vco.sv"),
    os.path.join(FOLDER, "alcora_sync.sv"),
    os.path.join(FOLDER, "alcora_reset_sync.sv"),
    os.path.join(FOLDER, "alcora_band_counter.sv"),
    os.path.join(FOLDER, "alcora_band_select.sv"),
)
SIMULATORS = ("icarus", "verilator")

# testbench settings and their defaults
SETTINGS = {"VDD": 0.55, "VBUF": 1.8, "SEED": 1, "F_REF": 32e6, "WINDOW_COARSE": 16,
            "WINDOW_FINE": 128, "SETTLE_CYCLES": 5, "ACK_TIMEOUT": 8}
INTEGER_SETTINGS = ("SEED", "WINDOW_COARSE", "WINDOW_FINE", "SETTLE_CYCLES", "ACK_TIMEOUT")
DIVIDE = 16
TARGET_BITS = 12

VTUNE_LOW = 0.2
VTUNE_HIGH = 1.0
SOLVE_RANGE = (-1.0, 2.0)
SOLVE_STEPS = 60

# the corners' supplies; vdd must also be the fit's own VDD_fit
CORNERS = {"tt": (0.55, 1.8), "slow": (0.5, 1.62), "fast": (0.6, 1.98)}
FITS = os.path.join(ROOT, "build", "model", "spec", "model", "{corner}", "parameters.csv")

COLUMNS = ("target_hz", "target_edges", "band", "out_of_range", "timed_out", "search_us",
           "low_hz", "high_hz", "vtune_v", "margin_v", "miss")
INTEGER_COLUMNS = ("target_edges", "band", "out_of_range", "timed_out", "miss")

# testbench figures against the same figures from benches/model.py
FREQUENCY_TOLERANCE = 1e-9
VTUNE_TOLERANCE = 1e-6


class SearchError(Exception):
    pass


def nominal_targets():
    """2.400 to 2.480 GHz in 1 MHz steps."""
    return [(2400 + step) * 1e6 for step in range(81)]


def model_frequency():
    """frequency(parameters, code, vtune, vdd) from benches/model.py."""
    loaded = sys.modules.get("model")
    if loaded is not None and hasattr(loaded, "frequency"):
        return loaded.frequency
    path = os.path.join(ROOT, "benches", "model.py")
    spec = importlib.util.spec_from_file_location("alcora_model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.frequency


def read_parameters(path):
    if not os.path.isfile(path):
        raise SearchError(f"no parameters file {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    try:
        parameters = {row["name"]: float(row["value"]) for row in rows}
    except (KeyError, TypeError, ValueError):
        raise SearchError(f"{path}: expected name,value rows of numbers") from None
    missing = sorted(set(simulate.PARAMETERS) - set(parameters))
    if missing:
        raise SearchError(f"{path}: no {', '.join(missing)}")
    return {name: parameters[name] for name in simulate.PARAMETERS}


# compile

def settings_for(parameters, vdd, vbuf, options):
    settings = dict(SETTINGS, VDD=parameters["VDD_fit"] if vdd is None else vdd, VBUF=vbuf)
    for name, value in (options or {}).items():
        if name not in SETTINGS or name in ("VDD", "VBUF"):
            raise SearchError(f"unknown testbench setting {name}")
        settings[name] = value
    values = {}
    for name, value in settings.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise SearchError(f"setting {name} is not a number: {value!r}") from None
        if not math.isfinite(number) or number < 0:
            raise SearchError(f"setting {name} is not a finite positive number: {value!r}")
        if name in INTEGER_SETTINGS:
            if number != int(number):
                raise SearchError(f"setting {name} must be whole: {value!r}")
            values[name] = str(int(number))
        else:
            values[name] = f"{number:.16e}"
    return values


def build(simulator, parameters, folder, vdd=None, vbuf=1.8, options=None):
    """Compile the testbench with its parameters fixed and return the command that runs it."""
    try:
        values = simulate.overrides(parameters)
    except simulate.ModelError as error:
        raise SearchError(str(error)) from None
    values.update(settings_for(parameters, vdd, vbuf, options))
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    if simulator == "icarus":
        image = os.path.join(folder, TOP + ".vvp")
        command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", image]
        command += [f"-P{TOP}.{name}={value}" for name, value in values.items()]
        call(command + list(SOURCES), folder, "compile.log")
        return ["vvp", "-n", image]

    if simulator == "verilator":
        objects = os.path.join(folder, "obj_dir")
        command = ["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ps/1fs",
                   "--top-module", TOP, "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
                   "-Mdir", objects, "-o", "V" + TOP]
        command += [f"-G{name}={value}" for name, value in values.items()]
        call(command + list(SOURCES), folder, "compile.log")
        return [os.path.join(objects, "V" + TOP)]

    raise SearchError(f"unknown simulator {simulator!r}, expected icarus or verilator")


def call(command, folder, log_name):
    try:
        simulate.call(command, folder, log_name)
    except simulate.ModelError as error:
        raise SearchError(str(error)) from None


# run

def run(parameters, targets, simulator, folder, vdd=None, vbuf=1.8, options=None,
        frequency=None):
    """Search for each target (Hz) around the model and return (rows, summary).

    vdd defaults to the fit's VDD_fit. Each row's reach is checked against frequency() from
    benches/model.py, or the one given."""
    targets = checked_targets(targets)
    command = build(simulator, parameters, folder, vdd, vbuf, options)
    folder = os.path.abspath(folder)
    targets_path = os.path.join(folder, "targets.txt")
    results_path = os.path.join(folder, "results.txt")
    with open(targets_path, "w") as handle:
        handle.writelines(f"{target!r}\n" for target in targets)
    if os.path.exists(results_path):
        os.remove(results_path)
    call(command + [f"+targets={targets_path}", f"+results={results_path}"], folder, "run.log")

    settings = settings_for(parameters, vdd, vbuf, options)
    rows = read_results(results_path, targets)
    check_rows(rows, parameters, float(settings["VDD"]), frequency or model_frequency(),
               float(settings["F_REF"]), int(settings["WINDOW_FINE"]))
    return rows, summary(rows)


def checked_targets(targets):
    checked = []
    for target in targets:
        try:
            value = float(target)
        except (TypeError, ValueError):
            raise SearchError(f"target {target!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise SearchError(f"target {target!r} is not a positive frequency")
        checked.append(value)
    if not checked:
        raise SearchError("no targets")
    return checked


def target_edges(target_hz, f_ref=SETTINGS["F_REF"], window=SETTINGS["WINDOW_FINE"]):
    """fb_clk edges over the fine window at the target, rounded half up as the testbench does."""
    return math.floor(2.0 * target_hz * window / (DIVIDE * f_ref) + 0.5)


# results

def read_results(path, targets):
    if not os.path.isfile(path):
        raise SearchError(f"no results file {path}")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1)
                 if line.strip()]
    if len(lines) != len(targets):
        raise SearchError(f"{path} holds {len(lines)} results for {len(targets)} targets")

    rows = []
    for (number, fields), target in zip(lines, targets):
        if len(fields) != len(COLUMNS):
            raise SearchError(f"{path}:{number}: expected {len(COLUMNS)} fields, found {len(fields)}")
        row = {}
        try:
            for name, field in zip(COLUMNS, fields):
                row[name] = int(field) if name in INTEGER_COLUMNS else float(field)
        except ValueError:
            raise SearchError(f"{path}:{number}: cannot parse {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row.values()):
            raise SearchError(f"{path}:{number}: a field is not finite")
        if abs(row["target_hz"] - target) > 0.01:
            raise SearchError(f"{path}:{number}: target {row['target_hz']} Hz does not match {target} Hz")
        if not 0 <= row["band"] <= 7:
            raise SearchError(f"{path}:{number}: band {row['band']} outside 0 to 7")
        for flag in ("out_of_range", "timed_out", "miss"):
            if row[flag] not in (0, 1):
                raise SearchError(f"{path}:{number}: {flag} is {row[flag]}, not 0 or 1")
        rows.append(row)
    return rows


def reach(parameters, band, target_hz, vdd, frequency):
    """The band's frequency at Vtune 0.2 and 1.0 V, the Vtune that reaches the target, and its
    distance to the nearer of 0.2 and 1.0 V, negative outside."""
    low_hz = frequency(parameters, band, VTUNE_LOW, vdd)
    high_hz = frequency(parameters, band, VTUNE_HIGH, vdd)
    low, high = SOLVE_RANGE
    for _ in range(SOLVE_STEPS):
        middle = 0.5 * (low + high)
        if frequency(parameters, band, middle, vdd) < target_hz:
            low = middle
        else:
            high = middle
    vtune = 0.5 * (low + high)
    margin = min(vtune - VTUNE_LOW, VTUNE_HIGH - vtune)
    return low_hz, high_hz, vtune, margin


def check_rows(rows, parameters, vdd, frequency, f_ref, window):
    """Judge each row again from frequency(), and fail where the testbench disagrees."""
    for number, row in enumerate(rows, start=1):
        expected = target_edges(row["target_hz"], f_ref, window)
        if row["target_edges"] != expected:
            raise SearchError(f"result {number}: {row['target_edges']} target edges, expected {expected}")
        low_hz, high_hz, vtune, margin = reach(parameters, row["band"], row["target_hz"], vdd, frequency)
        close = (math.isclose(row["low_hz"], low_hz, rel_tol=FREQUENCY_TOLERANCE, abs_tol=0.01)
                 and math.isclose(row["high_hz"], high_hz, rel_tol=FREQUENCY_TOLERANCE, abs_tol=0.01)
                 and abs(row["vtune_v"] - vtune) <= VTUNE_TOLERANCE
                 and abs(row["margin_v"] - margin) <= VTUNE_TOLERANCE)
        if not close:
            raise SearchError(f"result {number}: the testbench's reach {row['low_hz']:.0f} to "
                              f"{row['high_hz']:.0f} Hz at {row['vtune_v']:.6f} V differs from the "
                              f"model's {low_hz:.0f} to {high_hz:.0f} Hz at {vtune:.6f} V")
        miss = int(bool(row["timed_out"]) or not low_hz <= row["target_hz"] <= high_hz)
        if row["miss"] != miss:
            raise SearchError(f"result {number}: the testbench judged miss {row['miss']}, the model {miss}")


def summary(rows):
    if not rows:
        raise SearchError("no results to summarise")
    least = min(rows, key=lambda row: (row["margin_v"], row["target_hz"]))
    longest = max(rows, key=lambda row: (row["search_us"], -row["target_hz"]))
    return {
        "targets": len(rows),
        "search_misses": sum(row["miss"] for row in rows),
        "search_timeouts": sum(row["timed_out"] for row in rows),
        "search_out_of_range": sum(row["out_of_range"] for row in rows),
        "search_margin_min_v": least["margin_v"],
        "search_margin_worst_mhz": least["target_hz"] * 1e-6,
        "search_longest_us": longest["search_us"],
    }


def differences(first, second):
    """Targets whose band, flags, search time or reach differ between two runs."""
    if len(first) != len(second):
        raise SearchError(f"runs hold {len(first)} and {len(second)} results")
    found = []
    for one, other in zip(first, second):
        same = all(one[name] == other[name] for name in INTEGER_COLUMNS) and all(
            abs(one[name] - other[name]) <= tolerance
            for name, tolerance in (("target_hz", 0.01), ("search_us", 1e-6), ("margin_v", 1e-9)))
        if not same:
            found.append(one["target_hz"])
    return found


# command line

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt,slow,fast")
    parser.add_argument("--simulator", default="icarus,verilator")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "search", "model"))
    parser.add_argument("--fits", default=FITS, help="parameters file, with {corner} for the corner")
    options = parser.parse_args(arguments)

    failed = False
    for corner in options.corner.split(","):
        try:
            if corner not in CORNERS:
                raise SearchError(f"unknown corner {corner}")
            vdd, vbuf = CORNERS[corner]
            parameters = read_parameters(options.fits.format(corner=corner))
            if abs(parameters["VDD_fit"] - vdd) > 1e-9:
                raise SearchError(f"{corner} was fitted at {parameters['VDD_fit']} V, not {vdd} V")
            runs = {}
            for simulator in options.simulator.split(","):
                folder = os.path.join(options.out, corner, simulator)
                rows, figures = run(parameters, nominal_targets(), simulator, folder, vdd, vbuf)
                runs[simulator] = rows
                for name, value in figures.items():
                    print(f"{corner} {simulator} {name} = {value:.6g}")
            names = sorted(runs)
            for other in names[1:]:
                apart = differences(runs[names[0]], runs[other])
                print(f"{corner} {names[0]}_{other}_differences = {len(apart)}")
                failed |= bool(apart)
        except (SearchError, simulate.ModelError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            print(f"{corner} search_misses = 999")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
