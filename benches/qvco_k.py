#!/usr/bin/env python3
"""The pair's phase and amplitude figures at each coupling k between its transformers, two
ngspice runs at a time."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import qmeasure  # noqa: E402
import qvco_run  # noqa: E402
import spice_run  # noqa: E402

FIXTURE = ".include $ROOT/benches/qvco_fixture.inc"
INSTANCE = " alcora_qvco\n"
JOBS = 2


def bench(folder, header, netlist, root):
    template = qvco_run.pair_deck(qvco_run.read_deck(root, "qvco.sp"), header, netlist, root)
    with open(os.path.join(root, "benches", "qvco_fixture.inc")) as handle:
        fixture = handle.read()
    tasks = []
    for k in qmeasure.K_VALUES:
        inline = qvco_run.replace_once(fixture, INSTANCE, f" alcora_qvco k={k:g}\n")
        deck = qvco_run.replace_once(template, FIXTURE.replace("$ROOT", root), inline)
        tasks.append((os.path.join(folder, f"k_{qmeasure.k_label(k)}"), deck))
    spice_run.run_all(tasks, JOBS)
    return qmeasure.bench_k(folder)


def main():
    return spice_run.command_main("qvco_k", bench, qmeasure.FAILING["k"])


if __name__ == "__main__":
    sys.exit(main())
