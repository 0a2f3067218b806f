import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import prescaler  # noqa: E402

VBUF = 1.8
STEP = 2e-12
START, STOP, SWEEP = 1.9e9, 4.3e9, 48e-9
RATE = (STOP - START) / SWEEP


def chirp_phase(t):
    return START * t + 0.5 * RATE * t * t


def chirp_time(frequency):
    return (frequency - START) / RATE


def steady_phase(t, frequency=2.44e9):
    return frequency * t


def square(phase, duty=0.5):
    return VBUF if phase - math.floor(phase) < duty else 0.0


def divided(phase_of, ratio, delay=60e-12, fail_at=None, after=3, stop_at=None, shift=0.0):
    """Output phase in its own cycles: the input phase over ratio, delayed; from fail_at it
    advances over after input cycles instead, and from stop_at it holds."""
    def phase(t):
        t = t - delay
        if stop_at is not None and t > stop_at:
            t = stop_at
        if fail_at is not None and t > fail_at:
            return phase_of(fail_at) / ratio + (phase_of(t) - phase_of(fail_at)) / after + shift
        return phase_of(t) / ratio + shift
    return phase


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def sweep_table(folder, p=None, n=None, fb=None):
    p = p or divided(chirp_phase, 2)
    n = n or divided(chirp_phase, 2, shift=0.5)
    fb = fb or divided(chirp_phase, 16)
    time = [k * STEP for k in range(int(round(SWEEP / STEP)) + 1)]
    columns = [time, [VBUF] * len(time), [square(chirp_phase(t)) for t in time],
               [square(p(t)) for t in time], [square(n(t)) for t in time], [square(fb(t)) for t in time]]
    write_table(os.path.join(folder, "prescaler_sweep.dat"), ["time", "vpre", "clk_p", "div_p", "div_n", "fb"], columns)


def input_clock(phase_of, stop):
    time = [k * STEP for k in range(int(round(stop / STEP)) + 1)]
    return prescaler.InputClock(measure.crossings(time, [square(phase_of(t)) for t in time], VBUF / 2, True))


def edges(phase, stop):
    time = [k * STEP for k in range(int(round(stop / STEP)) + 1)]
    return measure.crossings(time, [square(phase(t)) for t in time], VBUF / 2, True)


# division count

def test_exact_division_has_no_errors():
    clock_in = input_clock(chirp_phase, SWEEP)
    for ratio in (2, 16):
        assert prescaler.division_errors(clock_in, edges(divided(chirp_phase, ratio), SWEEP), ratio) == 0


def test_a_factor_of_two_is_caught():
    clock_in = input_clock(chirp_phase, SWEEP)
    quarter = edges(divided(chirp_phase, 4), SWEEP)
    assert prescaler.division_errors(clock_in, quarter, 2) > 10
    assert prescaler.division_errors(clock_in, edges(divided(chirp_phase, 8), SWEEP), 16) > 0


def test_failure_inside_the_band_is_counted():
    clock_in = input_clock(chirp_phase, SWEEP)
    broken = edges(divided(chirp_phase, 2, fail_at=chirp_time(3.0e9)), SWEEP)
    assert prescaler.division_errors(clock_in, broken, 2) > 5


def test_failure_above_the_band_is_not_counted():
    clock_in = input_clock(chirp_phase, SWEEP)
    broken = edges(divided(chirp_phase, 2, fail_at=chirp_time(3.6e9)), SWEEP)
    assert prescaler.division_errors(clock_in, broken, 2) == 0


def test_one_missed_edge_is_counted():
    clock_in = input_clock(chirp_phase, SWEEP)
    found = edges(divided(chirp_phase, 2), SWEEP)
    middle = len(found) // 3
    assert prescaler.division_errors(clock_in, found[:middle] + found[middle + 1:], 2) == 1


def test_one_extra_edge_is_counted():
    clock_in = input_clock(chirp_phase, SWEEP)
    found = edges(divided(chirp_phase, 2), SWEEP)
    middle = len(found) // 3
    extra = 0.5 * (found[middle] + found[middle + 1])
    assert prescaler.division_errors(clock_in, sorted(found + [extra]), 2) == 2


def test_an_output_that_stops_is_counted():
    clock_in = input_clock(chirp_phase, SWEEP)
    stopped = edges(divided(chirp_phase, 2, stop_at=chirp_time(2.5e9)), SWEEP)
    assert prescaler.division_errors(clock_in, stopped, 2) > 10


def test_too_little_of_the_band_fails():
    clock_in = input_clock(chirp_phase, 3e-9)
    with pytest.raises(measure.MeasureError):
        prescaler.division_errors(clock_in, edges(divided(chirp_phase, 2), 3e-9), 2)


# highest divided frequency

@pytest.mark.parametrize("fail", [3.1e9, 3.7e9])
def test_highest_divided_frequency(fail):
    clock_in = input_clock(chirp_phase, SWEEP)
    broken = edges(divided(chirp_phase, 2, fail_at=chirp_time(fail)), SWEEP)
    assert prescaler.highest_divided(clock_in, broken, 2) == pytest.approx(fail, abs=0.03e9)


def test_highest_divided_frequency_of_a_stopped_output():
    clock_in = input_clock(chirp_phase, SWEEP)
    stopped = edges(divided(chirp_phase, 16, stop_at=chirp_time(3.5e9)), SWEEP)
    assert prescaler.highest_divided(clock_in, stopped, 16) == pytest.approx(3.5e9, abs=0.1e9)


def test_highest_divided_frequency_never_failing_is_the_record_top():
    clock_in = input_clock(chirp_phase, SWEEP)
    exact = edges(divided(chirp_phase, 2), SWEEP)
    assert prescaler.highest_divided(clock_in, exact, 2) == pytest.approx(STOP, abs=0.03e9)


# sweep bench

def test_sweep_bench_exact(tmp_path):
    sweep_table(str(tmp_path))
    figures = prescaler.bench_sweep(str(tmp_path))
    assert figures["errors_max"] == 0
    assert figures["f_max_ghz"] == pytest.approx(STOP * 1e-9, abs=0.03)


@pytest.mark.parametrize("worse", ["p", "n"])
def test_sweep_bench_takes_the_worse_output(tmp_path, worse):
    early = divided(chirp_phase, 2, fail_at=chirp_time(3.0e9), shift=0.0 if worse == "p" else 0.5)
    late = divided(chirp_phase, 2, fail_at=chirp_time(3.25e9), shift=0.5 if worse == "p" else 0.0)
    if worse == "p":
        sweep_table(str(tmp_path), p=early, n=late)
    else:
        sweep_table(str(tmp_path), p=late, n=early)
    figures = prescaler.bench_sweep(str(tmp_path))
    assert figures["f_max_ghz"] == pytest.approx(3.0, abs=0.03)
    assert figures["errors_max"] == max(figures["errors_div_p"], figures["errors_div_n"])
    assert figures[f"errors_div_{worse}"] > figures[f"errors_div_{'n' if worse == 'p' else 'p'}"] > 0


def test_sweep_bench_fb_failure_alone(tmp_path):
    sweep_table(str(tmp_path), fb=divided(chirp_phase, 16, fail_at=chirp_time(2.8e9), after=24))
    figures = prescaler.bench_sweep(str(tmp_path))
    assert figures["errors_fb"] > 0
    assert figures["errors_max"] == figures["errors_fb"]
    assert figures["f_max_ghz"] < 2.9


# fixed bench

def fixed_table(folder, skew=0.0, duty=0.5, power=2e-4, disabled_toggle=False, stop=36e-9):
    def output(t, ratio, shift, late=0.0):
        if t < 6e-9 and not disabled_toggle:
            return VBUF if shift else 0.0
        return square(steady_phase(t - 60e-12 - late) / ratio + shift, duty)
    time = [k * STEP for k in range(int(round(stop / STEP)) + 1)]
    columns = [time, [VBUF * (t >= 6e-9) for t in time], [VBUF] * len(time),
               [square(steady_phase(t)) for t in time],
               [output(t, 2, 0.0) for t in time], [output(t, 2, 0.5, skew) for t in time],
               [output(t, 16, 0.0) for t in time],
               [power / VBUF] * len(time), [power] * len(time)]
    write_table(os.path.join(folder, "prescaler.dat"),
                ["time", "en", "vpre", "clk_p", "div_p", "div_n", "fb", "i_pre", "power"], columns)


def test_fixed_bench_figures(tmp_path):
    fixed_table(str(tmp_path), skew=30e-12, duty=0.45)
    figures = prescaler.bench_fixed(str(tmp_path))
    assert figures["errors_max"] == 0
    assert figures["duty_p_pct"] == pytest.approx(45.0, abs=0.5)
    assert figures["duty_n_pct"] == pytest.approx(45.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(0.2, rel=1e-3)
    assert figures["disabled_edges"] == 0
    assert figures["disabled_ua"] == pytest.approx(1e6 * 2e-4 / VBUF, rel=1e-3)


@pytest.mark.parametrize("skew", [30e-12, -30e-12, 60e-12])
def test_fixed_bench_skew_either_way(tmp_path, skew):
    fixed_table(str(tmp_path), skew=skew)
    assert prescaler.bench_fixed(str(tmp_path))["skew_ps"] == pytest.approx(abs(skew) * 1e12, abs=2)


def test_fixed_bench_counts_edges_while_disabled(tmp_path):
    fixed_table(str(tmp_path), disabled_toggle=True)
    assert prescaler.bench_fixed(str(tmp_path))["disabled_edges"] > 10


def test_fixed_bench_too_short_fails(tmp_path):
    fixed_table(str(tmp_path), stop=12e-9)
    with pytest.raises(measure.MeasureError):
        prescaler.bench_fixed(str(tmp_path))


# inputs that cannot be measured

@pytest.mark.parametrize("bench", ["sweep", "fixed"])
def test_missing_table_fails(tmp_path, capsys, bench):
    status = prescaler.main([bench, "--dir", str(tmp_path)])
    printed = capsys.readouterr().out
    assert status == 1
    assert "errors_max = 999" in printed


def test_garbled_table_fails(tmp_path, capsys):
    (tmp_path / "prescaler_sweep.dat").write_text("time vpre clk_p div_p div_n fb\n0 1.8 0 0 0 0\n1e-12 1.8 x 0 0 0\n2e-12 1.8 0 0 0 0\n")
    assert prescaler.main(["sweep", "--dir", str(tmp_path)]) == 1
    assert "f_max_ghz = 0" in capsys.readouterr().out


def test_missing_column_fails(tmp_path):
    write_table(str(tmp_path / "prescaler_sweep.dat"), ["time", "vpre", "clk_p", "div_p", "div_n"],
                [[0, 1e-12, 2e-12], [VBUF] * 3, [0] * 3, [0] * 3, [0] * 3])
    with pytest.raises(measure.MeasureError):
        prescaler.bench_sweep(str(tmp_path))


def test_dead_outputs_fail_the_rows(tmp_path):
    sweep_table(str(tmp_path), p=lambda t: 0.7, n=lambda t: 0.2)
    figures = prescaler.bench_sweep(str(tmp_path))
    assert figures["errors_div_p"] > 20
    assert figures["errors_div_n"] > 20
    assert figures["errors_fb"] == 0
    assert figures["f_max_ghz"] == 0


def test_an_output_at_the_input_frequency_divides_nothing():
    clock_in = input_clock(chirp_phase, SWEEP)
    same = edges(divided(chirp_phase, 1), SWEEP)
    assert prescaler.highest_divided(clock_in, same, 2) == 0
    assert prescaler.division_errors(clock_in, same, 2) > 20


def test_a_single_late_edge_divides_nothing():
    clock_in = input_clock(chirp_phase, SWEEP)
    assert prescaler.highest_divided(clock_in, [SWEEP - 0.2e-9], 2) == 0
