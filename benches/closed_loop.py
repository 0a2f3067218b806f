#!/usr/bin/env python3
"""The band-select search run through d_cosim in Icarus around the whole circuit, one target a
run, several runs at once."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl"))
import measure  # noqa: E402
import search  # noqa: E402
import spice_run  # noqa: E402
from measure import MeasureError  # noqa: E402

# targets in GHz near each end of 2.400 to 2.480 GHz and near 2.44 GHz, with the code that the
# search's boundaries give on the model fitted at the corner (make model-fit), each target 15 MHz
# or more from a boundary
TARGETS = {
    "tt": ((2.400, 4), (2.445, 3), (2.495, 2)),
    "slow": ((2.400, 2), (2.455, 1), (2.510, 0)),
    "fast": ((2.420, 6), (2.460, 5), (2.503, 4)),
}

# a search costs about 13 CPU minutes, so the row runs the middle target and make closed-loop
# all three
CHOICES = {"middle": slice(1, 2), "all": slice(0, 3)}

# search settings against the product's 32 MHz, 16 and 128 cycle windows (0.5 and 4 us) and
# 5 cycle wait: 0.25 and 1 us windows, which keep each target's decisions clear of the counts'
# resolution, and a 70 ns wait, within which a band change at slow settles to 0.1%
# (make band-step-long)
REFERENCE_HZ = 128e6
WINDOW_COARSE = 32
WINDOW_FINE = 128
SETTLE_CYCLES = 9
ACK_TIMEOUT = 16

# the clock is read from this long after done to the end of the run
SETTLED_AFTER = 150e-9
LEAST_CYCLES = 200

# a search that ends at code 0 or 7 may measure that code once more
RUN = "tran 16p 2600n 0 16p"
LONGER_RUN = "tran 16p 3700n 0 16p"

BAND_LINES = re.compile(r"^vband[012] band[012]_drive 0 pwl\(.*\)$", re.MULTILINE)
FIXTURE = ".include $ROOT/benches/fixture.inc"
SOURCES = ("rtl/alcora_sync.sv", "rtl/alcora_reset_sync.sv", "rtl/alcora_band_counter.sv",
           "rtl/alcora_band_select.sv", "benches/closed_loop_top.sv")
TOP = "alcora_band_select_cosim"

FAILING = {"code_mismatches": measure.FAIL_HIGH}


def target_edges(frequency_hz):
    """fb_clk edges over the fine window, as the synthesizer sets target."""
    return search.target_edges(frequency_hz, REFERENCE_HZ, WINDOW_FINE)


def deck(template, fixture, header, netlist, root):
    """The template with the fixture inlined and its band sources taken out, so that the
    search's bridges drive band0_drive to band2_drive."""
    if template.count(FIXTURE) != 1:
        raise MeasureError("the closed-loop deck no longer includes the fixture once")
    inlined, found = BAND_LINES.subn("", fixture)
    if found != 3:
        raise MeasureError(f"the fixture has {found} band sources, expected 3")
    return spice_run.corner_netlist(template.replace(FIXTURE, inlined), header, netlist, root)


def compile_search(folder, root, target):
    os.makedirs(folder, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", TOP, "-o", os.path.join(folder, "search.vvp")]
    settings = {"TARGET": target, "WINDOW_COARSE": WINDOW_COARSE, "WINDOW_FINE": WINDOW_FINE,
                "SETTLE_CYCLES": SETTLE_CYCLES, "ACK_TIMEOUT": ACK_TIMEOUT}
    command += [f"-P{TOP}.{name}={value}" for name, value in settings.items()]
    command += [os.path.join(root, source) for source in SOURCES]
    with open(os.path.join(folder, "compile.log"), "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed for {folder} (exit {done.returncode})")


def outcome(table, vbuf):
    """Chosen code, out_of_range, time of done and the settled clock after it."""
    time = measure.column(table, "time")
    done = measure.crossings(time, measure.column(table, "done"), vbuf / 2, True)
    if not done:
        raise MeasureError("done never rose")
    at = done[0] + 1e-9
    levels = [measure.interpolate(time, measure.column(table, f"band{bit}"), at) for bit in range(3)]
    code = measure.band_code(levels, vbuf)
    high = measure.interpolate(time, measure.column(table, "out_of_range"), at) > vbuf / 2
    rises = measure.crossings(time, measure.column(table, "clk_p"), vbuf / 2, True)
    frequency = measure.frequency_between(rises, done[0] + SETTLED_AFTER, time[-1], LEAST_CYCLES)
    return code, int(high), done[0], frequency


def figures(results, expected, start_s):
    """Per-target figures and the count of codes that differ from the model's."""
    found = {"code_mismatches": 0}
    for index, (target_ghz, code) in enumerate(expected):
        chosen, high, done_s, frequency = results[index]
        found[f"target{index}_ghz"] = target_ghz
        found[f"code{index}"] = chosen
        found[f"model_code{index}"] = code
        found[f"out_of_range{index}"] = high
        found[f"clock{index}_ghz"] = frequency * 1e-9
        found[f"offset{index}_mhz"] = (frequency - target_ghz * 1e9) * 1e-6
        found[f"search{index}_us"] = (done_s - start_s) * 1e6
        found["code_mismatches"] += int(chosen != code or high)
    found["longest_search_us"] = max(found[f"search{index}_us"] for index in range(len(expected)))
    return found


def bench(folder, header, netlist, root, corner, vbuf, choice):
    if corner not in TARGETS:
        raise MeasureError(f"no targets for corner {corner}")
    expected = TARGETS[corner][CHOICES[choice]]
    with open(os.path.join(root, "benches", "closed_loop.sp")) as handle:
        template = handle.read()
    with open(os.path.join(root, "benches", "fixture.inc")) as handle:
        fixture = handle.read()
    text = deck(template, fixture, header, netlist, root)
    start = re.search(r"t_start=([0-9.]+)n", text)
    if not start:
        raise MeasureError("the closed-loop deck has no t_start")

    if text.count(RUN) != 1:
        raise MeasureError(f"the closed-loop deck no longer runs {RUN!r}")

    tasks = []
    for index, (target_ghz, code) in enumerate(expected):
        where = os.path.join(folder, f"target{index}")
        compile_search(where, root, target_edges(target_ghz * 1e9))
        tasks.append((where, text.replace(RUN, LONGER_RUN) if code in (0, 7) else text))
    spice_run.run_all(tasks, len(tasks))

    results = [outcome(measure.read_table(os.path.join(where, "closed_loop.dat")), vbuf)
               for where, _ in tasks]
    return figures(results, expected, float(start.group(1)) * 1e-9)


def main(argv):
    if len(argv) != 1 or argv[0] not in CHOICES:
        print(f"usage: closed_loop.py {{{','.join(CHOICES)}}}", file=sys.stderr)
        return 2
    try:
        corner, vbuf = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VBUF"])
    except (KeyError, ValueError) as error:
        print(f"closed_loop: no corner to run at ({error})", file=sys.stderr)
        print(f"code_mismatches = {measure.FAIL_HIGH:g}")
        return 1
    return spice_run.command_main(
        "closed_loop", lambda *where: bench(*where, corner, vbuf, argv[0]), FAILING)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
