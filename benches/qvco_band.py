#!/usr/bin/env python3
"""The pair's band at Vtune 0.1 and 1.1 V (band) or over the tuning plane (plane), its states
split over parallel ngspice runs."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import qmeasure  # noqa: E402
import qvco_run  # noqa: E402
import spice_run  # noqa: E402

ALL_CODES = "foreach code 0 1 2 3 4 5 6 7"
BAND_VTUNE = "foreach vt 0.1 1.1"
GROUPS = {"band": ((0, 1, 2, 3), (4, 5, 6, 7)), "plane": ((0, 1, 2), (3, 4, 5), (6, 7))}
JOBS = 2


def bench_of(mode):
    def bench(folder, header, netlist, root):
        template = qvco_run.pair_deck(qvco_run.read_deck(root, "qvco_band.sp"), header, netlist, root)
        template = qvco_run.inner_nets(template, qvco_run.qcore_cell(netlist))
        vtunes = " ".join(f"{vtune:g}" for vtune in qmeasure.BAND_VTUNE[mode])
        template = qvco_run.replace_once(template, BAND_VTUNE, "foreach vt " + vtunes)
        tasks = []
        for index, codes in enumerate(GROUPS[mode]):
            deck = qvco_run.replace_once(template, ALL_CODES, "foreach code " + " ".join(map(str, codes)))
            tasks.append((os.path.join(folder, f"codes{index}"), qvco_run.into(deck, folder)))
        spice_run.run_all(tasks, JOBS)
        return qmeasure.BENCHES[mode](folder)
    return bench


def main(argv):
    mode = argv[0] if argv else ""
    if mode not in GROUPS:
        print("usage: qvco_band.py {band,plane}", file=sys.stderr)
        return 2
    return spice_run.command_main(f"qvco_{mode}", bench_of(mode), qmeasure.FAILING[mode])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
