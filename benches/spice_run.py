"""ngspice runs of a command bench, each in a folder of its own, several at once."""

import concurrent.futures
import os
import subprocess
import sys

from measure import MeasureError

CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def corner_netlist(template, header, netlist, root):
    """A bench deck with the kit's cells replaced by the corner's header and netlist, and the
    project's root in place of $ROOT."""
    if template.count(f".include {CELLS}") != 1:
        raise MeasureError("a deck no longer has the kit's cells that its command bench replaces")
    text = template.replace(f".include {CELLS}", f".include {header}\n.include {netlist}")
    return text.replace("$ROOT", root)


def corner_deck(template, header, netlist, root, code):
    """corner_netlist's deck at the band code."""
    if template.count(".param code=") != 1:
        raise MeasureError("a deck no longer has the .param code= line that its command bench replaces")
    text = corner_netlist(template, header, netlist, root)
    start = text.index(".param code=") + len(".param code=")
    end = start
    while end < len(text) and not text[end].isspace():
        end += 1
    return text[:start] + str(code) + text[end:]


def ngspice(folder, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed in {folder} (exit {done.returncode})")


def run_all(tasks, jobs):
    """Run (folder, deck) tasks, at most jobs at a time; the first failure is raised."""
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        for done in [pool.submit(ngspice, where, deck) for where, deck in tasks]:
            done.result()


def command_main(name, bench, failing):
    """Run bench(folder, header, netlist, root) in signoff's run folder and print its figures, or
    the failing figures and a non-zero status when it cannot measure."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        figures, status = bench(folder, header, netlist, os.getcwd()), 0
    except (KeyError, MeasureError) as error:
        print(f"{name}: {type(error).__name__}: {error}", file=sys.stderr)
        figures, status = dict(failing), 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return status
