#!/usr/bin/env python3
"""Tuning plane bench: the states of benches/tune.sp split over parallel ngspice runs, so that no
single run holds the whole plane."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice_run  # noqa: E402

GROUPS = ((0, 1, 2), (3, 4, 5), (6, 7))
ALL_CODES = "foreach code 0 1 2 3 4 5 6 7"


def group_deck(template, header, netlist, root, folder, codes):
    """The tune deck with the kit's cells replaced by the corner's header and netlist, only the
    given codes, and its tables written into folder."""
    if template.count(ALL_CODES) != 1:
        raise measure.MeasureError("benches/tune.sp no longer has the loop that the split replaces")
    deck = spice_run.corner_netlist(template, header, netlist, root)
    deck = deck.replace(ALL_CODES, "foreach code " + " ".join(str(code) for code in codes))
    return deck.replace("wrdata ", f"wrdata {folder}/")


def bench(folder, header, netlist, root):
    with open(os.path.join(root, "benches", "tune.sp")) as handle:
        template = handle.read()
    tasks = [(os.path.join(folder, f"codes{index}"), group_deck(template, header, netlist, root, folder, codes))
             for index, codes in enumerate(GROUPS)]
    spice_run.run_all(tasks, len(tasks))
    return measure.bench_tune(folder)


def main():
    return spice_run.command_main("tune", bench, measure.FAILING["tune"])


if __name__ == "__main__":
    sys.exit(main())
