#!/usr/bin/env python3
"""Phase of I against Q, frequency and amplitude imbalance of the kicked quadrature pair."""

import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, crossings, mean, peaks, post_main, read_table  # noqa: E402

FAIL_PHASE = 999.0
# the bench kicks I at 2 ns and runs to 40 ns; the pair is within 0.01 degree of its final phase
# by 25 ns at tt
LOCKED = 25e-9
LEAST_CYCLES = 20


def phase(time, lead, lag, start=LOCKED, least=LEAST_CYCLES):
    """Mean phase in degrees by which lead is ahead of lag, from their rising zero crossings after
    start, in (-180, 180]; +90 when lag rises a quarter period after lead. Each cycle of lead must
    hold exactly one rising crossing of lag."""
    leads = [t for t in crossings(time, lead, 0.0, True) if t >= start]
    lags = [t for t in crossings(time, lag, 0.0, True) if t >= start]
    if len(leads) < least + 1:
        raise MeasureError(f"{max(len(leads) - 1, 0)} cycles after {start * 1e9:g} ns, need {least}")
    total = 0j
    for begin, end in zip(leads, leads[1:]):
        inside = [t for t in lags if begin <= t < end]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} rising crossings of the lagging signal between "
                               f"{begin * 1e9:.3f} and {end * 1e9:.3f} ns")
        total += cmath.exp(2j * math.pi * (inside[0] - begin) / (end - begin))
    degrees = math.degrees(cmath.phase(total))
    return 180.0 if degrees == -180.0 else degrees


def bench_qcore(folder):
    table = read_table(os.path.join(folder, "qcore.dat"))
    time = column(table, "time")
    i = [p - n for p, n in zip(column(table, "i_p"), column(table, "i_n"))]
    q = [p - n for p, n in zip(column(table, "q_p"), column(table, "q_n"))]
    rises = [t for t in crossings(time, i, 0.0, True) if t >= LOCKED]
    if len(rises) < LEAST_CYCLES + 1:
        raise MeasureError(f"{max(len(rises) - 1, 0)} cycles of I after {LOCKED * 1e9:g} ns, need {LEAST_CYCLES}")
    amplitude_i = mean([a for t, a in peaks(time, i) if rises[0] <= t <= rises[-1]])
    amplitude_q = mean([a for t, a in peaks(time, q) if rises[0] <= t <= rises[-1]])
    return {"phase_deg": phase(time, i, q),
            "f_ghz": (len(rises) - 1) / (rises[-1] - rises[0]) * 1e-9,
            "imbalance_pct": (amplitude_i / amplitude_q - 1.0) * 100.0}


BENCHES = {"qcore": bench_qcore}
FAILING = {"qcore": {"phase_deg": FAIL_PHASE}}


def main(argv):
    return post_main("qcore", argv, BENCHES, FAILING)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
