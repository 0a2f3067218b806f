#!/usr/bin/env python3
"""Histogram of the quadrature pair's I to Q phase at the clock pins over the mismatch samples
of one run of the qvco_mismatch bench.

usage: qvco_histogram.py RUN_FOLDER OUT_PNG

RUN_FOLDER is the bench's folder of a run, such as build/qvco_mismatch/spec/qvco_mismatch, which
holds a folder CORNER_sample_N for each sample.
"""

import math
import os
import re
import sys

FIGURE = "phase_deg"
IDEAL_DEG = 90.0
LIMIT_DEG = 3.0
SAMPLE = re.compile(r"(?P<corner>[a-z0-9]+)_sample_(?P<number>[0-9]+)")
LOGS = ("post.log", "command.log")
EXTRACTED = re.compile(r"\* (?P<cell>\S+), extracted by Magic")


class SampleError(Exception):
    pass


# reading

def printed(path, name=FIGURE):
    """The value of one figure printed as 'name = value' in a run's log."""
    values = []
    with open(path) as handle:
        for line in handle:
            key, equals, value = line.partition("=")
            if equals and key.strip() == name:
                try:
                    values.append(float(value))
                except ValueError:
                    raise SampleError(f"{path}: cannot read {line.strip()!r}") from None
    if len(values) != 1:
        raise SampleError(f"{path}: {name} printed {len(values)} times, expected once")
    if not math.isfinite(values[0]):
        raise SampleError(f"{path}: {name} is {values[0]}")
    return values[0]


def run_log(folder):
    for name in LOGS:
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            return path
    raise SampleError(f"{folder}: no {' or '.join(LOGS)}")


def extracted_cells(folder):
    """The cells that a sample simulated from their extraction, from its cells.spice."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise SampleError(f"{folder}: no cells.spice to tell the netlist")
    with open(path) as handle:
        return sorted({found["cell"] for found in map(EXTRACTED.match, handle) if found})


def samples(folder, name=FIGURE):
    """The corner, {sample number: value} and the extracted cells of a samples run folder."""
    if not os.path.isdir(folder):
        raise SampleError(f"no run folder {folder}")
    found = {}
    for entry in sorted(os.listdir(folder)):
        match = SAMPLE.fullmatch(entry)
        if match and os.path.isdir(os.path.join(folder, entry)):
            found[entry] = (match["corner"], int(match["number"]))
    if not found:
        raise SampleError(f"{folder}: no CORNER_sample_N folders")
    corners = {corner for corner, _ in found.values()}
    if len(corners) != 1:
        raise SampleError(f"{folder}: samples at {', '.join(sorted(corners))}, expected one corner")

    values, cells = {}, set()
    for entry, (_, number) in found.items():
        path = os.path.join(folder, entry)
        values[number] = printed(run_log(path), name)
        cells.add(tuple(extracted_cells(path)))
    if len(cells) != 1:
        raise SampleError(f"{folder}: samples simulated different netlists")
    return corners.pop(), dict(sorted(values.items())), list(cells.pop())


def summary(values):
    """Mean, standard deviation and the sample furthest from 90 degrees, with its deviation."""
    if not values:
        raise SampleError("no samples")
    mean = sum(values.values()) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values.values()) / len(values))
    worst = max(sorted(values), key=lambda number: abs(values[number] - IDEAL_DEG))
    return mean, sigma, worst, values[worst] - IDEAL_DEG


# plot

def plot(folder, out):
    corner, values, cells = samples(folder)
    mean, sigma, worst, deviation = summary(values)
    netlist = "extracted " + ", ".join(cells) if cells else "schematic"

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    chart, axis = plt.subplots(figsize=(5, 3.2))
    low = min(min(values.values()), IDEAL_DEG - LIMIT_DEG) - 0.5
    high = max(max(values.values()), IDEAL_DEG + LIMIT_DEG) + 0.5
    axis.hist(list(values.values()), bins=24, range=(low, high), color="tab:blue", alpha=0.8)
    axis.axvline(IDEAL_DEG, color="black", linewidth=0.8)
    for edge in (IDEAL_DEG - LIMIT_DEG, IDEAL_DEG + LIMIT_DEG):
        axis.axvline(edge, color="tab:red", linestyle="--", linewidth=0.8)
    axis.set_xlabel("I to Q phase at the clock pins (deg)")
    axis.set_ylabel("samples")
    axis.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axis.set_title(f"{len(values)} mismatch samples at {corner}, {netlist}\n"
                   f"mean {mean:.2f}, sigma {sigma:.2f}, worst {deviation:+.2f} deg (sample {worst})",
                   fontsize=8)
    axis.text(0.01, 0.97, os.path.normpath(folder), transform=axis.transAxes, fontsize=6, va="top")
    chart.tight_layout()
    chart.savefig(out, dpi=90)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        plot(argv[1], argv[2])
    except (SampleError, OSError) as error:
        print(f"qvco_histogram: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
