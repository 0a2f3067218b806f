#!/usr/bin/env python3
"""Phase noise of the pair against the single core: the pair's decks and the single core's in two
parallel ngspice runs at the corner."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import qmeasure  # noqa: E402
import qvco_run  # noqa: E402
import spice_run  # noqa: E402


def bench(folder, header, netlist, root):
    pair = qvco_run.pair_deck(qvco_run.read_deck(root, "qvco_noise.sp"), header, netlist, root)
    single = spice_run.corner_netlist(qvco_run.read_deck(root, "qvco_single_noise.sp"), header, netlist, root)
    spice_run.run_all([(os.path.join(folder, "pair"), pair), (os.path.join(folder, "single"), single)], 2)
    return qmeasure.bench_noise(folder)


def main():
    return spice_run.command_main("qvco_noise", bench, qmeasure.FAILING["noise"])


if __name__ == "__main__":
    sys.exit(main())
