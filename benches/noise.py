#!/usr/bin/env python3
"""Phase noise bench: the tank's Leeson figure and the share of every line into the tank, at band
code 3 and at code 0, the code of largest Kvco, with the synthesizer's lines stepped at code 0."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice_run  # noqa: E402

# (folder, deck, code)
RUNS = (("code3", "noise.sp", 3), ("code0", "noise.sp", 0), ("supply", "supply.sp", 0))


def bench(folder, header, netlist, root):
    tasks = []
    for name, source, code in RUNS:
        with open(os.path.join(root, "benches", source)) as handle:
            tasks.append((os.path.join(folder, name), spice_run.corner_deck(handle.read(), header, netlist, root, code)))
    spice_run.run_all(tasks, len(tasks))
    return measure.bench_noise(folder)


def main():
    return spice_run.command_main("noise", bench, measure.FAILING["noise"])


if __name__ == "__main__":
    sys.exit(main())
