#!/usr/bin/env python3
"""Settling benches at band codes 3 and 0 in parallel runs: the wait after en is longest at the code
whose off nodes all charge from the off-node bias, and code 3 is the reference state."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice_run  # noqa: E402

CODES = (3, 0)
MEASURES = {"settle": measure.bench_settle, "settle_cold": measure.bench_settle_cold}


def bench(name, folder, header, netlist, root):
    with open(os.path.join(root, "benches", f"{name}.sp")) as handle:
        template = handle.read()
    tasks = [(os.path.join(folder, f"code{code}"), spice_run.corner_deck(template, header, netlist, root, code))
             for code in CODES]
    spice_run.run_all(tasks, len(tasks))
    return measure.worst_of_codes({code: MEASURES[name](os.path.join(folder, f"code{code}")) for code in CODES})


def main(argv):
    if len(argv) != 1 or argv[0] not in MEASURES:
        print(f"usage: settle.py {{{','.join(MEASURES)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    return spice_run.command_main(name, lambda *where: bench(name, *where), measure.FAILING[name])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
