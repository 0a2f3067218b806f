#!/usr/bin/env python3
"""Tuning plane and supply pushing of the model, with one corner's fitted parameters, in Icarus.

usage: sweep.py PARAMETERS_CSV OUT_FOLDER
"""

import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import simulate  # noqa: E402

VBUF = 1.8
TUNING_RANGE = (0.1, 1.1)
PUSHING_VTUNE = (0.1, 0.6, 1.1)


def read_parameters(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    parameters = {row["name"]: float(row["value"]) for row in rows}
    missing = set(simulate.PARAMETERS) - set(parameters)
    if missing:
        raise simulate.ModelError(f"{path}: no {', '.join(sorted(missing))}")
    return {name: parameters[name] for name in simulate.PARAMETERS}


def write(path, rows):
    names = ("band", "vtune", "vdd", "freq_hz", "amp_v", "t_start_s")
    with open(path, "w") as handle:
        handle.write(",".join(names) + "\n")
        for row in rows:
            handle.write(",".join(f"{row[name]:.9g}" for name in names) + "\n")


def summary(tuning, pushing):
    """Band edges, overlap and Kvco over the specified tuning range, and pushing between vdd 0.5
    and 0.6 V at each pushing Vtune."""
    low, high = TUNING_RANGE
    figures = {}
    edges = {}
    for band in range(8):
        curve = sorted((row["vtune"], row["freq_hz"]) for row in tuning
                       if row["band"] == band and low - 1e-9 <= row["vtune"] <= high + 1e-9)
        if len(curve) < 2:
            raise simulate.ModelError(f"band {band} has {len(curve)} points in the tuning range")
        slopes = [(f2 - f1) / (v2 - v1) for (v1, f1), (v2, f2) in zip(curve, curve[1:])]
        edges[band] = (curve[0][1], curve[-1][1])
        figures[f"band{band}_low_ghz"] = curve[0][1] * 1e-9
        figures[f"band{band}_high_ghz"] = curve[-1][1] * 1e-9
        figures[f"band{band}_kvco_min_mhz_v"] = min(slopes) * 1e-6
        figures[f"band{band}_kvco_max_mhz_v"] = max(slopes) * 1e-6
        figures[f"band{band}_kvco_mean_mhz_v"] = (curve[-1][1] - curve[0][1]) / (high - low) * 1e-6
    figures["overlap_min_mhz"] = min(edges[band + 1][1] - edges[band][0] for band in range(7)) * 1e-6
    for band in sorted({row["band"] for row in pushing}):
        for vtune in PUSHING_VTUNE:
            curve = {round(row["vdd"], 3): row["freq_hz"] for row in pushing
                     if row["band"] == band and abs(row["vtune"] - vtune) < 1e-9}
            if 0.5 not in curve or 0.6 not in curve:
                raise simulate.ModelError(f"band {band} has no pushing point at Vtune {vtune} V, vdd 0.5 or 0.6 V")
            name = f"band{band}_vtune{round(vtune * 1000)}mv_pushing_mhz_v"
            figures[name] = (curve[0.6] - curve[0.5]) / 0.1 * 1e-6
    return figures


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    parameters = read_parameters(argv[0])
    folder = argv[1]
    os.makedirs(folder, exist_ok=True)
    vdd = parameters["VDD_fit"]

    # eight codes over 0 to 1.2 V in 10 mV steps, and codes 0, 3 and 7 over 0.45 to 0.65 V
    tuning_points = [(band, step / 100, vdd, VBUF) for band in range(8) for step in range(121)]
    pushing_points = [(band, vtune, step / 100, VBUF) for band in (0, 3, 7) for vtune in PUSHING_VTUNE
                      for step in range(45, 66)]
    tuning = simulate.run("icarus", parameters, tuning_points, os.path.join(folder, "tuning"))
    pushing = simulate.run("icarus", parameters, pushing_points, os.path.join(folder, "pushing"))
    write(os.path.join(folder, "tuning.csv"), tuning)
    write(os.path.join(folder, "pushing.csv"), pushing)
    lines = [f"{name} = {value:.6g}" for name, value in summary(tuning, pushing).items()]
    with open(os.path.join(folder, "summary.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
