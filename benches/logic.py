#!/usr/bin/env python3
"""Logic bench of the band-select search, on hand-written band tables with a table-driven
oscillator in Icarus."""

import csv
import math
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "rtl"))
import search  # noqa: E402
import simulate  # noqa: E402

TABLES = os.path.join(ROOT, "tests", "cases", "band_tables")
TOP = "alcora_band_logic_tb"
SOURCES = tuple(os.path.join(ROOT, "rtl", name) for name in (
    "tb/alcora_band_logic_tb.sv", "alcora_sync.sv", "alcora_reset_sync.sv",
    "alcora_band_counter.sv", "alcora_band_select.sv"))
FAIL = 999

F_REF = 32e6
WINDOW_FINE = 128
TARGET_BITS = 12
CODES = 8
# tables are written to the kHz
REACH_TOLERANCE_HZ = 1.0

NOMINAL_TABLE = "tt"
NOMINAL_TARGETS_MHZ = tuple(2400 + step for step in range(81))

# a second start or a reset after the first start, on the tt table, from the first start (ns):
# the start's synchroniser, the three coarse counts, the fine count, the last settling, just
# after done and well after it
RESTART_TABLE = "tt"
RESTART_FIRST_MHZ = 2470.0
RESTART_SECOND_MHZ = 2300.0
RESTART_DELAYS_NS = (40.3, 410.7, 1230.1, 2480.9, 3710.4, 6650.2, 6920.6, 9300.5)

UNKNOWN_MODES = (0, 1)
FIGURES = ("nominal_misses", "case_misses", "restart_failures", "reset_unknowns")


class LogicError(Exception):
    pass


# tables and targets

def read_table(path):
    """Per code (f at Vtune 0.6 V, f at 0.2 V, f at 1.0 V) in Hz."""
    if not os.path.isfile(path):
        raise LogicError(f"missing band table {path}")
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or set(rows[0]) != {"code", "f_0v6_mhz", "f_0v2_mhz", "f_1v0_mhz"}:
        raise LogicError(f"{path}: expected columns code, f_0v6_mhz, f_0v2_mhz, f_1v0_mhz")
    table = {}
    for row in rows:
        try:
            code = int(row["code"])
            values = tuple(float(row[name]) * 1e6 for name in ("f_0v6_mhz", "f_0v2_mhz", "f_1v0_mhz"))
        except (TypeError, ValueError):
            raise LogicError(f"{path}: cannot read the row {row}") from None
        if not 0 <= code < CODES or code in table:
            raise LogicError(f"{path}: code {code} outside 0 to 7 or repeated")
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise LogicError(f"{path}: code {code} has a frequency that is not positive")
        middle, low, high = values
        if not low <= middle <= high:
            raise LogicError(f"{path}: code {code} has Vtune 0.6 V outside its reach")
        table[code] = values
    if len(table) != CODES:
        raise LogicError(f"{path}: {len(table)} codes, expected {CODES}")
    return [table[code] for code in range(CODES)]


def read_tables(folder=TABLES):
    names = sorted(name[:-4] for name in os.listdir(folder)
                   if name.endswith(".csv") and name != "targets.csv")
    if NOMINAL_TABLE not in names:
        raise LogicError(f"no {NOMINAL_TABLE} table in {folder}")
    return {name: read_table(os.path.join(folder, name + ".csv")) for name in names}


def parse_bands(text):
    text = text.strip()
    if text in ("reach", "any"):
        return text
    try:
        codes = tuple(sorted({int(word) for word in text.split()}))
    except ValueError:
        raise LogicError(f"bands {text!r} is not reach, any or a list of codes") from None
    if not codes or not all(0 <= code < CODES for code in codes):
        raise LogicError(f"bands {text!r} names no code or one outside 0 to 7")
    return codes


def parse_flag(text):
    text = text.strip()
    if text == "any":
        return text
    if text in ("0", "1"):
        return int(text)
    raise LogicError(f"out_of_range {text!r} is not 0, 1 or any")


def read_targets(path, tables):
    if not os.path.isfile(path):
        raise LogicError(f"missing target list {path}")
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    rows = list(csv.DictReader(lines))
    columns = {"table", "target_mhz", "bands", "out_of_range", "fb_clk", "about"}
    if not rows or set(rows[0]) != columns:
        raise LogicError(f"{path}: expected columns {', '.join(sorted(columns))}")
    cases = []
    for number, row in enumerate(rows, start=1):
        if row["table"] not in tables:
            raise LogicError(f"{path}: row {number} names no table {row['table']!r}")
        if row["fb_clk"] not in ("running", "stopped"):
            raise LogicError(f"{path}: row {number} has fb_clk {row['fb_clk']!r}, not running or stopped")
        try:
            target = float(row["target_mhz"]) * 1e6
        except (TypeError, ValueError):
            raise LogicError(f"{path}: row {number} has no target") from None
        if not math.isfinite(target) or target <= 0:
            raise LogicError(f"{path}: row {number} has target {row['target_mhz']}")
        cases.append(case(row["table"], target, parse_bands(row["bands"]),
                          parse_flag(row["out_of_range"]), row["fb_clk"] == "stopped", row["about"]))
    return cases


def case(table, target_hz, bands="reach", out_of_range=0, stopped=False, about=""):
    return {"table": table, "target_hz": target_hz, "bands": bands, "out_of_range": out_of_range,
            "stopped": stopped, "about": about}


def overlap_edges(name, table):
    """Both edges of the overlap of every pair of neighbouring codes: the lower code's bottom and
    the higher code's top. Where the pair leaves a gap, the same two targets lie beside it."""
    cases = []
    for code in range(CODES - 1):
        bottom = table[code][1]
        top = table[code + 1][2]
        where = "in the overlap with" if bottom <= top else "beside the gap to"
        cases.append(case(name, bottom, about=f"bottom of code {code}, {where} code {code + 1}"))
        cases.append(case(name, top, about=f"top of code {code + 1}, {where} code {code}"))
    return cases


def target_edges(target_hz):
    """fb_clk edges over the fine window at the target, rounded half up."""
    edges = search.target_edges(target_hz, F_REF, WINDOW_FINE)
    if not 0 < edges < 2 ** TARGET_BITS:
        raise LogicError(f"target {target_hz:.0f} Hz gives {edges} edges, outside {TARGET_BITS} bits")
    return edges


# judging

def reaches(table, band, target_hz):
    _, low, high = table[band]
    return low - REACH_TOLERANCE_HZ <= target_hz <= high + REACH_TOLERANCE_HZ


def judge_search(expected, result, table):
    """Reasons the search missed its expected outcome, empty when it met it."""
    reasons = []
    if result["timed_out"]:
        reasons.append("no done within the time-out")
    if result["rises"] != 1:
        reasons.append(f"done rose {result['rises']} times")
    band = result["band"]
    if band < 0:
        reasons.append("band unknown")
    elif expected["bands"] == "reach":
        if not reaches(table, band, expected["target_hz"]):
            _, low, high = table[band]
            reasons.append(f"band {band} reaches {low * 1e-6:.3f} to {high * 1e-6:.3f} MHz only")
    elif expected["bands"] != "any" and band not in expected["bands"]:
        reasons.append(f"band {band}, expected {' or '.join(map(str, expected['bands']))}")
    if result["out_of_range"] < 0:
        reasons.append("out_of_range unknown")
    elif expected["out_of_range"] != "any" and result["out_of_range"] != expected["out_of_range"]:
        reasons.append(f"out_of_range {result['out_of_range']}, expected {expected['out_of_range']}")
    if result["hold"] != 0:
        reasons.append(f"hold {result['hold']} after done")
    return reasons


def judge_restart(result, table, target_hz):
    """Reasons a search after a second start or a reset failed: it must end with done risen
    exactly once since its own start, a band that reaches its target, and after a reset every
    output at its reset value."""
    reasons = []
    if result["rises_first"] > 1:
        reasons.append(f"done rose {result['rises_first']} times before the second start")
    if not result["reset_ok"]:
        reasons.append("outputs not at their reset values")
    reasons += judge_search(case("", target_hz), {**result, "rises": result["rises_second"]}, table)
    return reasons


# plan and results

def plan(tables, cases):
    """Testbench commands and what each result line is judged against, in order."""
    commands = []
    expected = []
    for mode in UNKNOWN_MODES:
        commands.append(f"unknowns {mode}")
        expected.append(("unknowns", None))
    loaded = None
    for item in cases:
        if item["table"] != loaded:
            loaded = item["table"]
            commands.append("bands " + " ".join(f"{value[0]!r}" for value in tables[loaded]))
            expected.append(("bands", None))
        commands.append(f"search {target_edges(item['target_hz'])} {int(item['stopped'])}")
        expected.append(("search", item))
    commands.append("bands " + " ".join(f"{value[0]!r}" for value in tables[RESTART_TABLE]))
    expected.append(("bands", None))
    first = target_edges(RESTART_FIRST_MHZ * 1e6)
    second = target_edges(RESTART_SECOND_MHZ * 1e6)
    for kind in ("restart", "reset"):
        for delay in RESTART_DELAYS_NS:
            commands.append(f"{kind} {first} {second} {delay!r}")
            expected.append((kind, delay))
    return commands, expected


def read_results(path, expected):
    if not os.path.isfile(path):
        raise LogicError(f"no results file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != len(expected):
        raise LogicError(f"{path} holds {len(lines)} results for {len(expected)} commands")
    results = []
    for number, (fields, (kind, _)) in enumerate(zip(lines, expected), start=1):
        if not fields or fields[0] != kind:
            raise LogicError(f"{path}:{number}: expected a {kind} result, found {' '.join(fields)}")
        results.append(parse_result(fields, f"{path}:{number}"))
    return results


def parse_result(fields, where):
    kind = fields[0]
    sizes = {"bands": 1, "unknowns": 2, "search": 9, "restart": 9, "reset": 9}
    if kind not in sizes or len(fields) != sizes[kind]:
        raise LogicError(f"{where}: cannot parse {' '.join(fields)}")
    try:
        if kind == "bands":
            return {"kind": kind}
        if kind == "unknowns":
            return {"kind": kind, "unknowns": int(fields[1])}
        names = ("band", "out_of_range", "hold", "rises_first", "rises_second")
        result = {"kind": kind, **{name: int(value) for name, value in zip(names, fields[1:6])}}
        result["search_us"] = float(fields[6])
        result["timed_out"] = int(fields[7])
        result["reset_ok"] = int(fields[8])
    except ValueError:
        raise LogicError(f"{where}: cannot parse {' '.join(fields)}") from None
    if not math.isfinite(result["search_us"]) or result["search_us"] < 0:
        raise LogicError(f"{where}: search time {fields[6]}")
    if not -1 <= result["band"] < CODES or result["timed_out"] not in (0, 1) or result["reset_ok"] not in (0, 1):
        raise LogicError(f"{where}: a field is out of its range in {' '.join(fields)}")
    result["rises"] = result["rises_second"]
    return result


def figures_from(tables, expected, results):
    """Figures and the listed misses and failures."""
    if len(expected) != len(results):
        raise LogicError(f"{len(results)} results for {len(expected)} commands")
    figures = {"nominal_misses": 0, "case_misses": 0, "cases": 0, "restart_failures": 0,
               "restart_runs": 0, "reset_unknowns": 0, "longest_search_us": 0.0}
    listed = []
    unknown_runs = 0
    for (kind, item), result in zip(expected, results):
        if kind == "unknowns":
            figures["reset_unknowns"] += result["unknowns"]
            unknown_runs += 1
        elif kind == "search":
            reasons = judge_search(item, result, tables[item["table"]])
            nominal = item["about"] == "nominal"
            figures["cases"] += not nominal
            figures["longest_search_us"] = max(figures["longest_search_us"], result["search_us"])
            if reasons:
                figures["nominal_misses" if nominal else "case_misses"] += 1
                listed.append(f"miss: {item['table']} {item['target_hz'] * 1e-6:.3f} MHz "
                              f"({item['about']}): {', '.join(reasons)}")
        elif kind in ("restart", "reset"):
            figures["restart_runs"] += 1
            reasons = judge_restart(result, tables[RESTART_TABLE], RESTART_SECOND_MHZ * 1e6)
            if reasons:
                figures["restart_failures"] += 1
                listed.append(f"failure: {kind} {item} ns after the first start: {', '.join(reasons)}")
    if unknown_runs != len(UNKNOWN_MODES) or figures["restart_runs"] != 2 * len(RESTART_DELAYS_NS):
        raise LogicError("the reset or restart runs are incomplete")
    return figures, listed


def all_cases(tables, targets_path):
    cases = [case(NOMINAL_TABLE, mhz * 1e6, about="nominal") for mhz in NOMINAL_TARGETS_MHZ]
    for name in sorted(tables):
        cases += overlap_edges(name, tables[name])
    return cases + read_targets(targets_path, tables)


# simulation

def call(command, folder, log_name):
    try:
        simulate.call(command, folder, log_name)
    except simulate.ModelError as error:
        raise LogicError(str(error)) from None
    log_path = os.path.join(folder, log_name)
    with open(log_path) as log:
        text = log.read()
    # icarus exits 0 after some elaboration errors and after $fatal in older releases
    if "error" in text.lower() or "FATAL" in text:
        tail = "".join(text.splitlines(keepends=True)[-10:])
        raise LogicError(f"{command[0]} failed, see {log_path}\n{tail}")


def bench(folder):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    tables = read_tables()
    cases = all_cases(tables, os.path.join(TABLES, "targets.csv"))
    commands, expected = plan(tables, cases)

    plan_path = os.path.join(folder, "plan.txt")
    results_path = os.path.join(folder, "results.txt")
    with open(plan_path, "w") as handle:
        handle.writelines(command + "\n" for command in commands)
    if os.path.exists(results_path):
        os.remove(results_path)

    image = os.path.join(folder, TOP + ".vvp")
    call(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", image, *SOURCES],
         folder, "compile.log")
    call(["vvp", "-n", image, f"+plan={plan_path}", f"+results={results_path}"], folder, "run.log")
    return figures_from(tables, expected, read_results(results_path, expected))


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "search", "logic"))
    try:
        figures, listed = bench(folder)
    except Exception as error:
        print(f"logic: {type(error).__name__}: {error}", file=sys.stderr)
        for name in FIGURES:
            print(f"{name} = {FAIL}")
        return 1
    for line in listed:
        print(line)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
