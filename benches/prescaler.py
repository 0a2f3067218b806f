#!/usr/bin/env python3
"""Figures of the prescaler benches from the tables that their decks write."""

import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, average, clock, column, crossings, post_main, read_table  # noqa: E402

FAIL_HIGH = 999.0
OUTPUTS = {"div_p": 2, "div_n": 2, "fb": 16}
# every input frequency that a corner or crossing can reach, 1.2 times the plane's top included
BAND = (2.0e9, 3.32e9)
# the fixed bench holds en low until 6 ns, and its figures start once the first stage has run
# 2 ns at 2.44 GHz
DISABLED_WINDOW = (1e-9, 5.9e-9)
ENABLED_START = 8e-9
MIN_EDGES = 3
MIN_CYCLES = 10


class InputClock:
    """Rising edges of the input clock, which give a time's phase in input cycles and the input
    frequency there."""

    def __init__(self, edges):
        if len(edges) < 3:
            raise MeasureError(f"{len(edges)} input edges")
        self.edges = edges

    def phase(self, t):
        edges = self.edges
        i = bisect.bisect_right(edges, t) - 1
        if i < 0 or i >= len(edges) - 1:
            return None
        return i + (t - edges[i]) / (edges[i + 1] - edges[i])

    def frequency(self, t):
        edges = self.edges
        i = min(max(bisect.bisect_right(edges, t) - 1, 0), len(edges) - 2)
        return 1.0 / (edges[i + 1] - edges[i])


def spans(clock_in, edges):
    """(start, input cycles) of each output period between rising edges inside the input record."""
    found = []
    for begin, end in zip(edges, edges[1:]):
        first, last = clock_in.phase(begin), clock_in.phase(end)
        if first is not None and last is not None:
            found.append((begin, last - first))
    return found


def division_errors(clock_in, edges, ratio, band=BAND):
    """Output periods that start with the input in band and do not span exactly ratio input
    cycles, and output periods missing from the band altogether."""
    inside = [(begin, cycles) for begin, cycles in spans(clock_in, edges)
              if band[0] <= clock_in.frequency(begin) <= band[1]]
    errors = sum(1 for _, cycles in inside if abs(cycles - ratio) >= 0.5)
    in_band = [t for t in clock_in.edges if band[0] <= clock_in.frequency(t) <= band[1]]
    if len(in_band) < 2 * ratio:
        raise MeasureError(f"the input spends {len(in_band)} cycles in the band, need {2 * ratio}")
    covered = sum(cycles for _, cycles in inside)
    missing = round(abs(len(in_band) - 1 - covered) / ratio)
    return errors + max(missing - 1, 0)


def highest_divided(clock_in, edges, ratio, lowest=BAND[0]):
    """Input frequency at the end of the last exactly divided output period before the first
    wrong one, or before the output stops, counting from the first period that starts with the
    input at lowest; the record's last frequency if it never fails, and 0 if no period from
    lowest on is divided exactly."""
    edges = [t for t in edges if clock_in.frequency(t) >= lowest]
    periods = spans(clock_in, edges)
    if len(periods) < 2:
        return 0.0
    good_end = None
    for (begin, cycles), end in zip(periods, edges[1:]):
        if abs(cycles - ratio) >= 0.5:
            break
        good_end = end
    else:
        if clock_in.edges[-1] - edges[-1] < (ratio + 1) / clock_in.frequency(edges[-1]):
            return clock_in.frequency(clock_in.edges[-1])
    if good_end is None:
        return 0.0
    return clock_in.frequency(good_end)


def output_edges(table, name, vbuf, start=0.0, least=MIN_EDGES):
    edges = [t for t in crossings(column(table, "time"), column(table, name), vbuf / 2, True) if t >= start]
    if len(edges) < least:
        raise MeasureError(f"{name}: {len(edges)} rising edges")
    return edges


def rail(table):
    values = column(table, "vpre")
    return sum(values) / len(values)


def skew(time, positive, negative, vbuf, start):
    """Largest mean separation, either edge of the positive output, between it and the nearest
    opposite edge of the negative output."""
    worst = 0.0
    for rising in (True, False):
        ups = [t for t in crossings(time, positive, vbuf / 2, rising) if t >= start]
        downs = crossings(time, negative, vbuf / 2, not rising)
        if len(ups) < MIN_CYCLES or len(downs) < MIN_CYCLES:
            raise MeasureError("too few complementary edges")
        gaps = [min(downs, key=lambda d: abs(d - t)) - t for t in ups]
        mean_gap = sum(gaps) / len(gaps)
        worst = max(worst, abs(mean_gap))
    return worst


def bench_sweep(folder):
    table = read_table(os.path.join(folder, "prescaler_sweep.dat"))
    vbuf = rail(table)
    clock_in = InputClock(crossings(column(table, "time"), column(table, "clk_p"), vbuf / 2, True))
    figures = {}
    highest = []
    for name, ratio in OUTPUTS.items():
        edges = output_edges(table, name, vbuf, least=0)
        figures[f"errors_{name}"] = division_errors(clock_in, edges, ratio)
        highest.append(highest_divided(clock_in, edges, ratio))
    figures["errors_max"] = max(figures[f"errors_{name}"] for name in OUTPUTS)
    figures["f_max_ghz"] = min(highest) * 1e-9
    return figures


def bench_fixed(folder):
    table = read_table(os.path.join(folder, "prescaler.dat"))
    time = column(table, "time")
    vbuf = rail(table)
    clock_in = InputClock(crossings(time, column(table, "clk_p"), vbuf / 2, True))
    figures = {}
    errors = []
    for name, ratio in OUTPUTS.items():
        edges = output_edges(table, name, vbuf, ENABLED_START)
        periods = spans(clock_in, edges)
        errors.append(sum(1 for _, cycles in periods if abs(cycles - ratio) >= 0.5))
    figures["errors_max"] = max(errors)
    _, figures["duty_p_pct"], first, last = clock(time, column(table, "div_p"), vbuf, ENABLED_START, MIN_CYCLES)
    _, figures["duty_n_pct"], _, _ = clock(time, column(table, "div_n"), vbuf, ENABLED_START, MIN_CYCLES)
    figures["skew_ps"] = skew(time, column(table, "div_p"), column(table, "div_n"), vbuf, ENABLED_START) * 1e12
    figures["power_mw"] = average(time, column(table, "power"), first, last) * 1e3
    disabled = sum(1 for name in OUTPUTS for rising in (True, False)
                   for t in crossings(time, column(table, name), vbuf / 2, rising)
                   if DISABLED_WINDOW[0] <= t <= DISABLED_WINDOW[1])
    figures["disabled_edges"] = disabled
    figures["disabled_ua"] = average(time, column(table, "i_pre"), *DISABLED_WINDOW) * 1e6
    return figures


FAILING = {
    "sweep": {"errors_max": FAIL_HIGH, "f_max_ghz": 0.0},
    "fixed": {"errors_max": FAIL_HIGH, "power_mw": FAIL_HIGH, "duty_p_pct": 0.0, "duty_n_pct": 0.0,
              "skew_ps": FAIL_HIGH, "disabled_edges": FAIL_HIGH, "disabled_ua": FAIL_HIGH},
}
BENCHES = {"sweep": bench_sweep, "fixed": bench_fixed}


def main(argv):
    return post_main("prescaler", argv, BENCHES, FAILING)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
