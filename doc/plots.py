#!/usr/bin/env python3
"""Datasheet plots from the model bench's runs (make model-fit) and the model's sweeps
(make model-sweep).

usage: plots.py MODEL_RUNS SWEEPS OUT_FOLDER
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
import model  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def table(path):
    if not os.path.isfile(path):
        raise SystemExit(f"plots: missing {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plots: empty {path}")
    return [{key: float(value) if key != "use" else value for key, value in row.items()} for row in rows]


def parameters(path):
    return {row["name"]: float(row["value"]) for row in csv.DictReader(open(path))}


def tuning(runs, sweeps, out):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=True)
    colours = plt.cm.viridis([k / 7 for k in range(8)])
    for axis, corner in zip(axes, CORNERS):
        vdd = parameters(os.path.join(runs, corner, "parameters.csv"))["VDD_fit"]
        lines = table(os.path.join(sweeps, corner, "tuning.csv"))
        points = [row for row in table(os.path.join(runs, corner, "transistor.csv")) if abs(row["vdd"] - vdd) < 1e-6]
        for band in range(8):
            curve = sorted((row["vtune"], row["freq_hz"] * 1e-9) for row in lines if row["band"] == band)
            axis.plot(*zip(*curve), color=colours[band], linewidth=1, label=f"code {band}" if corner == "tt" else None)
            for use, marker in (("fit", "x"), ("compare", "o")):
                chosen = [(row["vtune"], row["freq_hz"] * 1e-9) for row in points
                          if row["code"] == band and row["use"] == use]
                if chosen:
                    axis.plot(*zip(*chosen), marker, color=colours[band], markersize=4, fillstyle="none")
        axis.set_title(f"{corner}, vdd {vdd:.2f} V", fontsize=9)
        axis.set_xlabel("Vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(fontsize=6, ncol=2)
    figure.suptitle("model (lines), transistor runs on the extracted core (o compared, x fitted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "tuning.png"), dpi=90)


def pushing(runs, sweeps, out):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=True)
    for axis, vtune in zip(axes, (0.1, 0.6, 1.1)):
        for corner, style in zip(CORNERS, ("-", "--", ":")):
            lines = [row for row in table(os.path.join(sweeps, corner, "pushing.csv"))
                     if abs(row["vtune"] - vtune) < 1e-6]
            points = [row for row in table(os.path.join(runs, corner, "transistor.csv"))
                      if row["use"] == "compare" and abs(row["vtune"] - vtune) < 1e-6]
            for band, colour in ((0, "tab:blue"), (3, "tab:green"), (7, "tab:red")):
                curve = sorted((row["vdd"], row["freq_hz"] * 1e-9) for row in lines if row["band"] == band)
                if not curve:
                    raise SystemExit(f"plots: no {corner} pushing sweep of code {band} at Vtune {vtune} V")
                axis.plot(*zip(*curve), style, color=colour, linewidth=1,
                          label=f"code {band}" if corner == "tt" else None)
                chosen = [(row["vdd"], row["freq_hz"] * 1e-9) for row in points if row["code"] == band]
                if chosen:
                    axis.plot(*zip(*chosen), "o", color=colour, markersize=4, fillstyle="none")
        axis.set_title(f"Vtune {vtune:.1f} V", fontsize=9)
        axis.set_xlabel("vdd (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(fontsize=7)
    figure.suptitle("model: tt solid, slow dashed, fast dotted; o transistor runs on the extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "pushing.png"), dpi=90)


def startup(runs, out):
    folder = os.path.join(runs, "tt")
    rows = []
    with open(os.path.join(folder, "probe", "startup.dat")) as handle:
        names = handle.readline().split()
        for line in handle:
            rows.append(dict(zip(names, map(float, line.split()))))
    time = [row["time"] * 1e9 for row in rows]
    differential = [row["tank_p"] - row["tank_n"] for row in rows]
    enable = next(t for t, row in zip(time, rows) if row["en"] > row["vbuf"] / 2)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(time, differential, linewidth=0.4, color="tab:blue")
    level = 0.9 * measure.bench_startup(os.path.join(folder, "probe"))["amp_final_v"]
    axis.axhline(level, color="grey", linewidth=0.6, linestyle=":")
    axis.axhline(-level, color="grey", linewidth=0.6, linestyle=":")
    axis.axvline(enable, color="black", linewidth=0.6)
    axis.set_xlim(0, 40)
    axis.set_xlabel("time (ns), en at the black line")
    axis.set_ylabel("tank_p - tank_n (V)")
    code, vtune = model.PROBE_POINT
    axis.set_title(f"start-up from 1 mV at tt, code {code}, Vtune {vtune:.1f} V, extracted core", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "startup.png"), dpi=90)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    runs = os.path.join(argv[0], "spec", "model")
    tuning(runs, argv[1], argv[2])
    pushing(runs, argv[1], argv[2])
    startup(runs, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
