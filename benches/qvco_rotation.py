#!/usr/bin/env python3
"""Start-up of the pair from en with Q seeded a quarter period behind I and a quarter period
ahead of it, in two parallel ngspice runs."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import qmeasure  # noqa: E402
import qvco_run  # noqa: E402
import spice_run  # noqa: E402

AHEAD = {"behind": 0, "ahead": 1}


def bench(folder, header, netlist, root):
    template = qvco_run.pair_deck(qvco_run.read_deck(root, "qvco_rotation.sp"), header, netlist, root)
    tasks = []
    for run in qmeasure.ROTATION_RUNS:
        deck = qvco_run.replace_once(template, ".param ahead=0", f".param ahead={AHEAD[run]}")
        deck = qvco_run.replace_once(deck, "wrdata rotation.dat", f"wrdata {folder}/rotation_{run}.dat")
        tasks.append((os.path.join(folder, run), deck))
    spice_run.run_all(tasks, len(tasks))
    return qmeasure.bench_rotation(folder)


def main():
    return spice_run.command_main("qvco_rotation", bench, qmeasure.FAILING["rotation"])


if __name__ == "__main__":
    sys.exit(main())
