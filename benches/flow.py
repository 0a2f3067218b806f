#!/usr/bin/env python3
"""Flow bench of the band-select search, timed one Liberty corner at a time."""

import os
import re
import resource
import signal
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "alcora_band_select"
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
WRAPPER = os.path.join(ROOT, "flow", "routed_wrapper.sv")
TESTBENCH = os.path.join(ROOT, "rtl", "tb", logic.TOP + ".sv")
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd")
LIBERTY = os.path.join(CELLS, "lib")
CELL_MODELS = tuple(os.path.join(CELLS, "verilog", name) for name in ("primitives.v", "sky130_fd_sc_hd.v"))

# flops switch 0.1 ns after their clock and gates at once; a whole nanosecond would land a flop's
# change on the testbench's own check 1 ns after reset
GATE_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#0.1")
GATE_FIGURES = ("nominal_misses", "case_misses", "restart_failures", "reset_unknowns")
CORNERS = (("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib"), ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib"))

FLOW_SECONDS = 480
STA_SECONDS = 120

ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")
ELECTRICAL_HEADINGS = {"max slew": "max_slew", "max capacitance": "max_capacitance", "max fanout": "max_fanout"}
VIOLATIONS = ("routing_drc", "antenna", *ELECTRICAL)
FAILING = {
    "setup_slack_ns": -1e3,
    "hold_slack_ns": -1e3,
    "violations": 1e6,
    **{f"{name}_violations": 1e6 for name in VIOLATIONS},
    "unconstrained_pins": 1e6,
    **{f"gate_{name}": logic.FAIL for name in GATE_FIGURES},
}

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}

set ::clock_tree_built 1
source {sdc}
read_spef {spef}

puts "setup checks"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -no_input_delay -loops -generated_clocks
puts "end of setup checks"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "electrical checks"
report_check_types -max_slew -max_capacitance -max_fanout -violators -verbose
puts "end of electrical checks"

set area 0.0
set count 0
foreach cell [get_cells -hierarchical *] {{
    set master [get_lib_cells -quiet -of_objects $cell]
    if {{$master eq ""}} continue
    set area [expr {{$area + [get_property $master area]}}]
    incr count
}}
puts "cells $count"
puts "area [format %.3f $area]"

report_checks -path_delay min_max -group_path_count 3 -digits 3
puts "end of timing"
"""

STA_PATTERNS = {
    "setup_slack_ns": r"^worst slack max (\S+)$",
    "hold_slack_ns": r"^worst slack min (\S+)$",
    "cells": r"^cells (\d+)$",
    "area_um2": r"^area (\S+)$",
}


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} reads {text!r}") from None
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"{what} reads {text!r}")
    return value


def only_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines match {pattern!r}")
    return found[0]


def parse_electrical(text):
    """Violators of each kind in OpenSTA's verbose check report, which prints a kind only where it
    has violators."""
    found = re.findall(r"^electrical checks$(.*?)^end of electrical checks$", text, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise FlowError("the timing log has no whole electrical check report")
    counts = dict.fromkeys(ELECTRICAL, 0)
    kind = None
    for line in found[0].splitlines():
        line = line.strip()
        if not line:
            continue
        heading = ELECTRICAL_HEADINGS.get(line)
        if heading:
            kind = heading
        elif line.startswith("Slack"):
            if kind is None or not line.endswith("(VIOLATED)"):
                raise FlowError(f"electrical check report: cannot place {line!r}")
            counts[kind] += 1
        elif not re.match(r"^(Pin |Net |max |min |slew |fanout |capacitance |-+$)", line):
            raise FlowError(f"electrical check report: unknown line {line!r}")
    return counts


def parse_setup_checks(text):
    """Pins and ports that check_setup finds unclocked, unconstrained or in a loop."""
    found = re.findall(r"^setup checks$(.*?)^end of setup checks$", text, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise FlowError("the timing log has no whole setup check report")
    count = 0
    for line in found[0].splitlines():
        if line.startswith("Warning:"):
            match = re.match(r"Warning: There (?:is|are) (\d+) ", line)
            if not match:
                raise FlowError(f"setup check report: unknown warning {line!r}")
            count += int(match.group(1))
    return count


def parse_sta(text):
    """Figures of one corner's timing log; an unconstrained design reads INF and fails."""
    if not re.search(r"^end of timing$", text, re.MULTILINE):
        raise FlowError("the timing run stopped before its end")
    figures = {name: number(only_match(pattern, text, name), name) for name, pattern in STA_PATTERNS.items()}
    figures.update(parse_electrical(text))
    figures["unconstrained_pins"] = parse_setup_checks(text)
    return figures


def parse_route_log(text):
    """Routing DRC and antenna violations: the last count that the detailed router and the antenna
    checker printed, after their repairs."""
    routing = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not routing or not antenna or not pins:
        raise FlowError("the routing log has no final violation counts")
    return {"routing_drc": int(routing[-1]), "antenna": max(int(antenna[-1]), int(pins[-1]))}


def parse_drc_report(text):
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def violations(timed, route_log, drc_report):
    """Each kind of violation and their sum, from the worse corner's electrical checks and the
    router's own reports."""
    counts = parse_route_log(route_log)
    counts["routing_drc"] = max(counts["routing_drc"], parse_drc_report(drc_report))
    counts.update({name: timed[name] for name in ELECTRICAL})
    figures = {f"{name}_violations": counts[name] for name in VIOLATIONS}
    figures["violations"] = sum(figures.values())
    return figures


def worst(corners):
    """Least slack and most violations over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        figures[name] = min(figures_at[name] for figures_at in corners.values())
    for name in (*ELECTRICAL, "unconstrained_pins"):
        figures[name] = max(figures_at[name] for figures_at in corners.values())
    first = next(iter(corners.values()))
    figures["cells"], figures["area_um2"] = first["cells"], first["area_um2"]
    return figures


def run(command, log, seconds):
    """Run a command in its own process group, so that a time-out also stops the tools that make
    started."""
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=handle,
                                       stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise FlowError(f"{command[0]} cannot run: {error}") from None
        try:
            status = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran past {seconds} s, see {log}") from None
    if status != 0:
        raise FlowError(f"{' '.join(command[:2])} exited with {status}, see {log}")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def flow(folder):
    work = os.path.join(folder, "work")
    run(["make", "--no-print-directory", "flow", f"FLOW_WORK={work}"], os.path.join(folder, "flow.log"),
        FLOW_SECONDS)
    return (os.path.join(work, "results", "sky130hd", DESIGN, "base"),
            os.path.join(work, "logs", "sky130hd", DESIGN, "base"),
            os.path.join(work, "reports", "sky130hd", DESIGN, "base"))


def timing(folder, results):
    netlist, spef = os.path.join(results, "6_final.v"), os.path.join(results, "6_final.spef")
    for path in (netlist, spef):
        if not os.path.isfile(path):
            raise FlowError(f"the flow wrote no {path}")
    corners = {}
    for corner, liberty in CORNERS:
        script = os.path.join(folder, f"sta_{corner}.tcl")
        log = os.path.join(folder, f"sta_{corner}.log")
        with open(script, "w") as handle:
            handle.write(STA_SCRIPT.format(liberty=os.path.join(LIBERTY, liberty), netlist=netlist,
                                           design=DESIGN, sdc=SDC, spef=spef))
        run(["sta", "-no_init", "-no_splash", "-exit", script], log, STA_SECONDS)
        corners[corner] = parse_sta(read(log))
    return corners


def routed_module(text):
    """The routed netlist with its module renamed, so that the wrapper can take the search's name
    and its parameters."""
    text, count = re.subn(rf"^module {DESIGN} ?\(", f"module {DESIGN}_routed (", text, flags=re.MULTILINE)
    if count != 1:
        raise FlowError(f"the routed netlist holds {count} modules named {DESIGN}")
    return text


def gate_level(folder, netlist):
    """The logic bench's searches, restarts and reset test on the routed netlist."""
    gates = os.path.join(folder, "gates")
    os.makedirs(gates, exist_ok=True)
    routed = os.path.join(gates, "routed.v")
    with open(routed, "w") as handle:
        handle.write(routed_module(read(netlist)))

    tables = logic.read_tables()
    cases = logic.all_cases(tables, os.path.join(logic.TABLES, "targets.csv"))
    commands, expected = logic.plan(tables, cases)
    plan_path = os.path.join(gates, "plan.txt")
    results_path = os.path.join(gates, "results.txt")
    with open(plan_path, "w") as handle:
        handle.writelines(command + "\n" for command in commands)
    if os.path.exists(results_path):
        os.remove(results_path)

    image = os.path.join(gates, "routed.vvp")
    logic.call(["iverilog", "-g2012", "-Wall", "-Wno-timescale", *GATE_DEFINES, "-s", logic.TOP, "-o", image,
                TESTBENCH, WRAPPER, routed, *CELL_MODELS], gates, "compile.log")
    logic.call(["vvp", "-n", image, f"+plan={plan_path}", f"+results={results_path}"], gates, "run.log")
    figures, listed = logic.figures_from(tables, expected, logic.read_results(results_path, expected))
    for line in listed:
        print(f"gate {line}", file=sys.stderr)
    return {f"gate_{name}": figures[name] for name in GATE_FIGURES}


def bench(folder):
    results, logs, reports = flow(folder)
    corners = timing(folder, results)
    timed = worst(corners)
    figures = {name: timed[name] for name in ("setup_slack_ns", "hold_slack_ns", "unconstrained_pins",
                                              "cells", "area_um2")}
    for corner, at in corners.items():
        figures[f"setup_slack_{corner}_ns"] = at["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = at["hold_slack_ns"]
    figures.update(violations(timed, read(os.path.join(logs, "5_2_route.log")),
                              read(os.path.join(reports, "5_route_drc.rpt"))))

    figures.update(gate_level(folder, os.path.join(results, "6_final.v")))
    return figures


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")))
    os.makedirs(folder, exist_ok=True)
    try:
        figures, status = bench(folder), 0
    except Exception as error:
        print(f"flow: {type(error).__name__}: {error}", file=sys.stderr)
        figures, status = dict(FAILING), 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
