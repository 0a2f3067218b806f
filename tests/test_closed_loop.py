import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import closed_loop  # noqa: E402
from measure import MeasureError  # noqa: E402

VBUF = 1.8
STEP = 8e-12


def square(frequency, t):
    return VBUF if (t * frequency) % 1.0 < 0.5 else 0.0


def record(code, done_at, frequency, stop=1.6e-6, out_of_range=False):
    count = int(round(stop / STEP)) + 1
    time = [k * STEP for k in range(count)]
    table = {"time": time, "clk_p": [square(frequency, t) for t in time],
             "done": [VBUF if t > done_at else 0.0 for t in time],
             "out_of_range": [VBUF if out_of_range and t > done_at else 0.0 for t in time]}
    for bit in range(3):
        # the code before done differs in every bit, so a level read early gives a wrong code
        table[f"band{bit}"] = [VBUF * ((code if t > done_at - 2e-9 else 7 - code) >> bit & 1) for t in time]
    return table


# target

def test_target_edges_at_known_frequencies():
    assert closed_loop.target_edges(2.44e9) == 305
    assert closed_loop.target_edges(2.4e9) == 300


def test_target_edges_round_half_up():
    # 2.444 GHz is exactly 305.5 edges
    assert closed_loop.target_edges(2.444e9) == 306


# outcome

def test_outcome_reads_code_done_and_clock():
    code, high, done, frequency = closed_loop.outcome(record(5, 1.0e-6, 2.45e9), VBUF)
    assert code == 5
    assert high == 0
    assert done == pytest.approx(1.0e-6, abs=2 * STEP)
    assert frequency == pytest.approx(2.45e9, rel=1e-4)


def test_outcome_code_bits_in_order():
    assert closed_loop.outcome(record(1, 1.0e-6, 2.45e9), VBUF)[0] == 1
    assert closed_loop.outcome(record(4, 1.0e-6, 2.45e9), VBUF)[0] == 4


def test_outcome_reads_out_of_range():
    assert closed_loop.outcome(record(0, 1.0e-6, 2.45e9, out_of_range=True), VBUF)[1] == 1


def test_outcome_without_done_fails():
    with pytest.raises(MeasureError):
        closed_loop.outcome(record(3, 2.0e-6, 2.45e9), VBUF)


def test_outcome_with_too_short_a_settled_clock_fails():
    with pytest.raises(MeasureError):
        closed_loop.outcome(record(3, 1.5e-6, 2.45e9), VBUF)


def test_outcome_missing_column_fails():
    table = record(3, 1.0e-6, 2.45e9)
    del table["band2"]
    with pytest.raises(MeasureError):
        closed_loop.outcome(table, VBUF)


# figures

def test_figures_count_mismatches_and_offsets():
    expected = ((2.400, 4), (2.445, 3), (2.495, 2))
    results = [(4, 0, 2.5e-6, 2.405e9), (2, 0, 2.6e-6, 2.50e9), (2, 0, 2.5e-6, 2.49e9)]
    found = closed_loop.figures(results, expected, 0.04e-6)
    assert found["code_mismatches"] == 1
    assert found["offset0_mhz"] == pytest.approx(5.0)
    assert found["offset2_mhz"] == pytest.approx(-5.0)
    assert found["search1_us"] == pytest.approx(2.56)


def test_figures_longest_search_in_both_orders():
    expected = ((2.400, 4), (2.445, 3))
    early, late = (4, 0, 2.5e-6, 2.4e9), (3, 0, 2.9e-6, 2.445e9)
    assert closed_loop.figures([early, late], expected, 0.0)["longest_search_us"] == pytest.approx(2.9)
    assert closed_loop.figures([late, early], expected[::-1], 0.0)["longest_search_us"] == pytest.approx(2.9)


def test_figures_out_of_range_counts_as_mismatch():
    found = closed_loop.figures([(4, 1, 2.5e-6, 2.4e9)], ((2.400, 4),), 0.0)
    assert found["code_mismatches"] == 1


# deck

TEMPLATE = "title\n.include $ROOT/benches/fixture.inc\n.end\n"
FIXTURE = ("vband0 band0_drive 0 pwl(0 0 1 0)\nrband0 band0_drive band0 1k\n"
           "vband1 band1_drive 0 pwl(0 0 1 0)\nvband2 band2_drive 0 pwl(0 0 1 0)\n")


def test_deck_takes_out_the_band_sources():
    text = closed_loop.deck(TEMPLATE.replace("title", f"title\n.include {closed_loop.spice_run.CELLS}"),
                            FIXTURE, "h.spice", "n.spice", "/root")
    assert "vband" not in text
    assert "rband0 band0_drive band0 1k" in text


def test_deck_without_three_band_sources_fails():
    with pytest.raises(MeasureError):
        closed_loop.deck(TEMPLATE, FIXTURE.replace("vband2", "* vband2"), "h", "n", "/root")


def test_deck_without_the_fixture_fails():
    with pytest.raises(MeasureError):
        closed_loop.deck("title\n.end\n", FIXTURE, "h", "n", "/root")
