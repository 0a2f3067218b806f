import math
import os
import random
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

STEP = 4e-12
VBUF = 1.8


def sampled(function, stop, step=STEP):
    count = int(round(stop / step)) + 1
    time = [k * step for k in range(count)]
    return time, [function(t) for t in time]


def square(frequency, duty, rise=20e-12):
    period = 1 / frequency

    def value(t):
        phase = (t % period) / period * period
        high = duty * period
        if phase < rise:
            return VBUF * phase / rise
        if phase < high:
            return VBUF
        if phase < high + rise:
            return VBUF * (1 - (phase - high) / rise)
        return 0.0
    return value


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


# clock

def test_clock_frequency_and_duty():
    time, value = sampled(square(2.44e9, 0.40), 40e-9)
    frequency, duty, _, _ = measure.clock(time, value, VBUF, 0.0)
    assert frequency == pytest.approx(2.44e9, rel=1e-3)
    assert duty == pytest.approx(40.0, abs=0.6)


def test_clock_duty_follows_the_edge():
    time, value = sampled(square(2.44e9, 0.40), 40e-9)
    inverted = [VBUF - v for v in value]
    _, duty, _, _ = measure.clock(time, inverted, VBUF, 0.0)
    assert duty == pytest.approx(60.0, abs=0.6)


def test_clock_half_frequency_is_seen():
    time, value = sampled(square(1.22e9, 0.5), 60e-9)
    frequency, _, _, _ = measure.clock(time, value, VBUF, 0.0)
    assert frequency == pytest.approx(1.22e9, rel=1e-3)


def test_clock_rejects_small_swing():
    time, value = sampled(lambda t: 0.9 + 0.5 * math.sin(2 * math.pi * 2.44e9 * t), 40e-9)
    with pytest.raises(measure.MeasureError):
        measure.clock(time, value, VBUF, 0.0)


def test_clock_needs_fifty_cycles():
    time, value = sampled(square(2.44e9, 0.5), 15e-9)
    with pytest.raises(measure.MeasureError):
        measure.clock(time, value, VBUF, 0.0)


def test_clock_counts_only_the_full_swing_run_at_the_end():
    full = square(2.44e9, 0.5)

    def value(t):
        return full(t) if t > 10e-9 else 0.9 + 0.3 * math.sin(2 * math.pi * 3e9 * t)
    time, samples = sampled(value, 40e-9)
    frequency, _, first, _ = measure.clock(time, samples, VBUF, 0.0)
    assert first >= 9.9e-9
    assert frequency == pytest.approx(2.44e9, rel=1e-3)


# peaks and averages

def test_peaks_of_a_sine():
    time, value = sampled(lambda t: 0.7 * math.sin(2 * math.pi * 2.44e9 * t + 0.3), 10e-9)
    heights = [h for _, h in measure.peaks(time, value)]
    assert len(heights) == pytest.approx(2 * 2.44e9 * 10e-9, abs=2)
    assert min(heights) == pytest.approx(0.7, rel=2e-3)
    assert max(heights) == pytest.approx(0.7, rel=2e-3)


def test_peaks_see_negative_half_cycles():
    time, value = sampled(lambda t: math.sin(2 * math.pi * 2e9 * t) - 0.5 * (math.sin(2 * math.pi * 2e9 * t) < 0), 5e-9)
    heights = sorted(h for _, h in measure.peaks(time, value))
    assert heights[0] == pytest.approx(1.0, rel=2e-3)
    assert heights[-1] == pytest.approx(1.5, rel=2e-3)


def test_average_of_a_ramp():
    time, value = sampled(lambda t: t * 1e9, 10e-9)
    assert measure.average(time, value, 2e-9, 6e-9) == pytest.approx(4.0, rel=1e-6)


def test_average_outside_the_record_fails():
    time, value = sampled(lambda t: 1.0, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.average(time, value, 5e-9, 12e-9)


# start-up

def growing(seed, decay, growth, final, t_enable, frequency=2.4e9):
    """Seed that rings down with time constant decay, then grows as a logistic to final."""
    t_turn = t_enable + 3e-9
    low = seed * math.exp(-(t_turn - t_enable) / decay)

    def envelope(t):
        if t < t_enable:
            return 0.0
        if t < t_turn:
            return seed * math.exp(-(t - t_enable) / decay)
        x = low * math.exp((t - t_turn) / growth)
        return final * x / (final + x)

    return lambda t: envelope(t) * math.sin(2 * math.pi * frequency * (t - t_enable) + 0.5 * math.pi), t_turn, low


def test_startup_reaches_ninety_percent():
    signal, t_turn, low = growing(1e-3, 1e-9, 1.5e-9, 1.2, 2e-9)
    time, value = sampled(signal, 100e-9)
    result = measure.startup(time, value, 2e-9)
    # logistic: 90% where x = 9 final
    expected = t_turn + 1.5e-9 * math.log(9 * 1.2 / low) - 2e-9
    assert result["t90_ns"] == pytest.approx(expected * 1e9, abs=0.5)
    assert result["amp_final_v"] == pytest.approx(1.2, rel=1e-3)
    assert result["first_peak_mv"] == pytest.approx(1.0, rel=0.01)
    assert result["seed_min_uv"] == pytest.approx(low * 1e6, rel=0.1)
    assert result["seed_min_ns"] == pytest.approx(3.0, abs=0.3)


def test_first_lobe_of_a_seed_before_enable():
    time, value = sampled(lambda t: 2e-3 * math.exp(-(t - 1.95e-9) / 1e-9) * math.cos(2 * math.pi * 2.4e9 * (t - 1.95e-9))
                          if t > 1.95e-9 else 1e-15 * (-1) ** int(t / 4e-12), 5e-9)
    assert measure.first_lobe(time, value, 2e-9 - 150e-12) == pytest.approx(2e-3, rel=0.01)
    assert measure.first_lobe(time, [-v for v in value], 2e-9 - 150e-12) == pytest.approx(2e-3, rel=0.01)


def test_first_lobe_without_a_seed_fails():
    time, value = sampled(lambda t: 1e-12, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.first_lobe(time, value, 1e-9)


def test_startup_slower_growth_is_later():
    fast, _, _ = growing(1e-3, 1e-9, 1.5e-9, 1.2, 2e-9)
    slow, _, _ = growing(1e-3, 1e-9, 3.0e-9, 1.2, 2e-9)
    time, value = sampled(fast, 100e-9)
    early = measure.startup(time, value, 2e-9)["t90_ns"]
    time, value = sampled(slow, 100e-9)
    late = measure.startup(time, value, 2e-9)["t90_ns"]
    assert late > 1.8 * early - 3


def test_startup_that_never_starts_fails():
    time, value = sampled(lambda t: 1e-3 * math.exp(-t / 1e-9) * math.cos(2 * math.pi * 2.4e9 * t), 100e-9)
    result = measure.startup(time, [v if t > 2e-9 else 0.0 for t, v in zip(time, value)], 2e-9)
    assert result["t90_ns"] == measure.FAIL_HIGH


def test_startup_that_dies_out_fails_without_error():
    time, value = sampled(lambda t: 1e-3 * math.exp(-t / 1e-9) * math.cos(2 * math.pi * 2.4e9 * t) if t < 20e-9 else 0.0, 100e-9)
    result = measure.startup(time, value, 0.1e-9)
    assert result["t90_ns"] == measure.FAIL_HIGH
    assert result["amp_final_v"] == 0.0


def test_startup_still_growing_fails():
    time, value = sampled(lambda t: 0.6 * (t / 100e-9) * math.sin(2 * math.pi * 2.4e9 * t), 100e-9)
    assert measure.startup(time, value, 1e-9)["t90_ns"] == measure.FAIL_HIGH


def test_startup_small_final_amplitude_fails():
    signal, _, _ = growing(1e-3, 1e-9, 1.5e-9, 0.3, 2e-9)
    time, value = sampled(signal, 100e-9)
    assert measure.startup(time, value, 2e-9)["t90_ns"] == measure.FAIL_HIGH


# tuning plane

def plane(frequencies):
    return {(code, vtune): (f, 1.0 + 0.01 * code, -0.1 - 0.01 * code)
            for (code, vtune), f in frequencies.items()}


def test_bands_pick_extremes_in_either_order():
    frequencies = {}
    for code in range(8):
        for k, vtune in enumerate((0.1, 0.6, 1.1)):
            frequencies[(code, vtune)] = 2.6 - 0.04 * code + 0.03 * k
    results = plane(frequencies)
    forward = measure.bands(results)
    items = list(results.items())
    random.Random(3).shuffle(items)
    shuffled = measure.bands(dict(items))
    for figures in (forward, shuffled):
        assert figures["f_low_ghz"] == pytest.approx(2.6 - 0.28)
        assert figures["f_high_ghz"] == pytest.approx(2.66)
        assert figures["overlap_min_mhz"] == pytest.approx(20.0)
        assert figures["amp_min_v"] == pytest.approx(1.0)
        assert figures["vs_min_v"] == pytest.approx(-0.17)


def test_bands_report_a_gap_as_negative():
    frequencies = {}
    for code in range(8):
        for k, vtune in enumerate((0.1, 0.6, 1.1)):
            step = 0.08 if code == 5 else 0.04
            frequencies[(code, vtune)] = 2.6 - step * code + 0.03 * k
    figures = measure.bands(plane(frequencies))
    assert figures["overlap_min_mhz"] < 0


def test_bands_least_overlap_found_wherever_it_lies():
    for narrow in (0, 6):
        frequencies = {}
        for code in range(8):
            for k, vtune in enumerate((0.1, 0.6, 1.1)):
                width = 0.045 if code == narrow else 0.03
                frequencies[(code, vtune)] = 2.6 - 0.04 * code + width * k
        figures = measure.bands(plane(frequencies))
        assert figures["overlap_min_mhz"] == pytest.approx(20.0)


# loop gain

def tank(frequencies, conductance, extra):
    inductance, capacitance = 3e-9, 1.42e-12
    z = []
    for f in frequencies:
        w = 2 * math.pi * f
        z.append(1 / complex(conductance + extra, w * capacitance - 1 / (w * inductance)))
    return z


def test_loop_gain_of_a_known_tank():
    frequencies = [1.8e9 + k * 5e6 for k in range(241)]
    off = tank(frequencies, 1e-3, 0.0)
    on = tank(frequencies, 1e-3, -3e-3)
    gain, resonance = measure.loop_gain(frequencies, off, on)
    assert gain == pytest.approx(3.0, rel=1e-3)
    assert resonance == pytest.approx(1 / (2 * math.pi * math.sqrt(3e-9 * 1.42e-12)), rel=1e-3)


def test_loop_gain_below_one_for_a_lossy_core():
    frequencies = [1.8e9 + k * 5e6 for k in range(241)]
    gain, _ = measure.loop_gain(frequencies, tank(frequencies, 1e-3, 0.0), tank(frequencies, 1e-3, 0.5e-3))
    assert gain == pytest.approx(-0.5, rel=1e-3)


def test_loop_gain_without_resonance_fails():
    frequencies = [3.5e9 + k * 5e6 for k in range(100)]
    with pytest.raises(measure.MeasureError):
        measure.loop_gain(frequencies, tank(frequencies, 1e-3, 0), tank(frequencies, 1e-3, -2e-3))


# inputs

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "vco.dat"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "vco.dat"
    path.write_text("time en\n0 0\n1e-12 abc\n2e-12 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "vco.dat"
    path.write_text("time en vbuf\n0 0 1.8\n1e-12 0\n2e-12 0 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "startup.dat"
    write_table(str(path), ["time", "en", "vbuf", "tank_p"], [[0, 1e-12, 2e-12], [0] * 3, [1.8] * 3, [0] * 3])
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path))


def test_main_prints_failing_figures_and_exits_nonzero(tmp_path, capsys):
    status = measure.main(["vco", "--dir", str(tmp_path)])
    printed = capsys.readouterr().out
    assert status == 1
    assert "clk_ghz = 0" in printed
    assert "power_mw = 999" in printed


def test_tune_needs_all_states(tmp_path, capsys):
    status = measure.main(["tune", "--dir", str(tmp_path)])
    assert status == 1
    assert "loop_gain_min = 0" in capsys.readouterr().out


def test_vco_bench_from_a_table(tmp_path):
    clock = square(2.44e9, 0.5)
    other = square(2.44e9, 0.48)
    time, clk_p = sampled(lambda t: clock(t) if t > 2e-9 else 0.0, 58e-9)
    clk_n = [other(t) if t > 2e-9 else 0.0 for t in time]
    en = [VBUF if t > 2e-9 else 0.0 for t in time]
    tank_p = [0.55 + 0.4 * math.sin(2 * math.pi * 2.44e9 * t) for t in time]
    tank_n = [1.1 - v for v in tank_p]
    src_p = [-0.2 * math.sin(2 * math.pi * 2.44e9 * t) for t in time]
    src_n = [0.2 * math.sin(2 * math.pi * 2.44e9 * t) for t in time]
    write_table(str(tmp_path / "vco.dat"),
                ["time", "en", "vbuf", "clk_p", "clk_n", "tank_p", "tank_n", "src_p", "src_n",
                 "vtune_int", "i_vdd", "i_vbuf", "power"],
                [time, en, [VBUF] * len(time), clk_p, clk_n, tank_p, tank_n, src_p, src_n,
                 [0.6 + 0.001 * math.sin(1e9 * t) for t in time],
                 [2e-3 if t > 2e-9 else 1e-6 for t in time], [4e-4 if t > 2e-9 else 6e-6 for t in time],
                 [1.5e-3] * len(time)])
    figures = measure.bench_vco(str(tmp_path))
    assert figures["clk_ghz"] == pytest.approx(2.44, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.6)
    assert figures["duty_n_pct"] == pytest.approx(48.0, abs=0.6)
    assert figures["power_mw"] == pytest.approx(1.5, rel=1e-6)
    assert figures["i_core_ma"] == pytest.approx(2.0, rel=1e-6)
    assert figures["amp_v"] == pytest.approx(0.8, rel=2e-3)
    assert figures["vs_min_v"] == pytest.approx(-0.2, rel=2e-3)
    # sources in antiphase with the drains in this table
    assert figures["src_ratio"] == pytest.approx(-0.4 / 0.8, rel=1e-2)
    assert figures["vtune_ripple_mv"] == pytest.approx(2.0, rel=0.05)


def test_core_bench_from_a_table(tmp_path):
    time, tank_p = sampled(lambda t: 0.55 + 0.5 * math.sin(2 * math.pi * 2.3e9 * t), 60e-9)
    tank_n = [1.1 - v for v in tank_p]
    src_p = [-0.15 - 0.1 * math.sin(2 * math.pi * 2.3e9 * t) for t in time]
    src_n = [0.0] * len(time)
    write_table(str(tmp_path / "core.dat"), ["time", "tank_p", "tank_n", "src_p", "src_n"],
                [time, tank_p, tank_n, src_p, src_n])
    figures = measure.bench_core(str(tmp_path))
    assert figures["f_ghz"] == pytest.approx(2.3, rel=1e-3)
    assert figures["amp_v"] == pytest.approx(1.0, rel=2e-3)
    assert figures["vs_min_v"] == pytest.approx(-0.25, rel=2e-3)


def test_core_bench_needs_its_table(tmp_path, capsys):
    assert measure.main(["core", "--dir", str(tmp_path)]) == 1
    assert "f_ghz = 0" in capsys.readouterr().out


def test_disabled_currents_need_a_record_before_enable():
    time = [k * 0.1e-9 for k in range(100)]
    table = {"time": time, "i_vdd": [1e-7] * 100, "i_vbuf": [2e-7] * 100}
    assert measure.disabled_currents(time, table, 2e-9)["i_vbuf_off_ua"] == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError, match="too close to enable"):
        measure.disabled_currents(time, table, 1e-9)


# phase noise

def test_resonance_of_a_known_tank():
    frequencies = [1.8e9 + k * 5e6 for k in range(241)]
    f0, conductance, q = measure.resonance(frequencies, tank(frequencies, 1 / 800, 0.0))
    w0 = 2 * math.pi * f0
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(3e-9 * 1.42e-12)), rel=1e-3)
    assert conductance == pytest.approx(1 / 800, rel=1e-3)
    assert q == pytest.approx(800 * w0 * 1.42e-12, rel=1e-2)


def test_leeson_of_a_noiseless_core():
    kelvin, conductance = 300.0, 1 / 800
    density = math.sqrt(2 * 4 * measure.BOLTZMANN * kelvin * conductance)
    estimate, factor, power = measure.leeson(density, conductance, 1.2, 8.0, 2.44e9, 1e6, kelvin)
    assert factor == pytest.approx(2.0, rel=1e-9)
    assert power == pytest.approx(0.72 / 800, rel=1e-9)
    expected = 10 * math.log10(2 * 2 * measure.BOLTZMANN * kelvin / power * (1 + (2.44e9 / (2 * 8 * 1e6)) ** 2))
    assert estimate == pytest.approx(expected, abs=1e-9)
    assert -125 < estimate < -110


def test_leeson_doubles_with_noise_power_and_falls_with_amplitude():
    base, _, _ = measure.leeson(1e-11, 1e-3, 1.0, 8.0, 2.44e9, 1e6, 300.0)
    louder, _, _ = measure.leeson(math.sqrt(2) * 1e-11, 1e-3, 1.0, 8.0, 2.44e9, 1e6, 300.0)
    larger, _, _ = measure.leeson(1e-11, 1e-3, 2.0, 8.0, 2.44e9, 1e6, 300.0)
    assert louder - base == pytest.approx(3.01, abs=0.01)
    assert base - larger == pytest.approx(6.02, abs=0.01)


def test_noise_bench_needs_its_tables(tmp_path, capsys):
    assert measure.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "pn_1mhz_dbc = 999" in capsys.readouterr().out


# device stress

STRESS_START = 100 * STEP


def stress_table(gate_swing, drain_swing, count=200):
    phases = [2 * math.pi * k / 50 for k in range(count)]
    table = {name: [0.0] * count for names in measure.TERMINALS.values() for device in names for name in device}
    table["pair_gate_p"] = [0.6 + gate_swing * math.sin(p) for p in phases]
    table["tank_p"] = [0.55 - drain_swing * math.sin(p) for p in phases]
    table["src_p"] = [-0.2 * math.sin(p) for p in phases]
    table["switch3_a"] = [0.9 + 0.7 * math.sin(p) for p in phases]
    table["switch3_b"] = [0.9 - 0.7 * math.sin(p) for p in phases]
    table["switch0_gate"] = [1.8] * count
    table["switch0_a"] = [-0.05 * math.sin(2 * p) for p in phases]
    table["switch0_b"] = table["switch0_a"]
    table["time"] = [k * STEP for k in range(count)]
    return table


def test_stress_of_known_swings():
    figures = measure.stress(stress_table(0.5, 0.75), start=STRESS_START)
    assert figures["pair_vgd_max_v"] == pytest.approx(0.05 + 1.25, abs=0.01)
    assert figures["pair_vgs_max_v"] == pytest.approx(0.6 + 0.5 + 0.2, abs=0.01)
    assert figures["switch_off_vgd_max_v"] == pytest.approx(1.6, abs=0.01)
    assert figures["switch_on_vgs_max_v"] == pytest.approx(1.85, abs=0.01)
    assert figures["switch_node_min_v"] == pytest.approx(-0.05, abs=0.002)


def test_stress_sign_does_not_hide_a_negative_voltage():
    table = stress_table(0.0, 0.0)
    table["tank_n"] = [2.0] * len(table["tank_n"])
    assert measure.stress(table, start=STRESS_START)["pair_vgd_max_v"] == pytest.approx(2.0)


def test_stress_leaves_out_the_kick_but_not_a_late_peak():
    table = stress_table(0.5, 0.75)
    table["varactor_gate_p"][10] = 2.5
    assert measure.stress(table, start=STRESS_START)["varactor_vgs_max_v"] == pytest.approx(0.0)
    table["varactor_gate_p"][150] = 1.9
    assert measure.stress(table, start=STRESS_START)["varactor_vgs_max_v"] == pytest.approx(1.9)


def test_stress_missing_node_fails():
    table = stress_table(0.5, 0.75)
    del table["varactor_tune"]
    with pytest.raises(measure.MeasureError):
        measure.stress(table, start=STRESS_START)


def test_projection_keeps_its_sign():
    time, reference = sampled(lambda t: math.sin(2 * math.pi * 2.44e9 * t), 10e-9)
    inphase = [0.25 * v for v in reference]
    assert measure.projection(time, inphase, reference, 1e-9, 9e-9) == pytest.approx(0.25, rel=1e-3)
    assert measure.projection(time, [-v for v in inphase], reference, 1e-9, 9e-9) == pytest.approx(-0.25, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.projection(time, inphase, [0.0] * len(time), 1e-9, 9e-9)


# buffer

def test_settling_of_an_exponential():
    tau, period = 5e-9, 0.41e-9
    time, value = sampled(lambda t: 0.9 - 0.9 * math.exp(-(t - 2e-9) / tau) if t > 2e-9 else 0.0, 150e-9)
    settle = measure.settling(time, value, 2e-9, period, 0.036)
    assert settle == pytest.approx(tau * math.log(0.9 / 0.036), abs=2 * period)


def test_settling_scales_with_the_time_constant():
    period = 0.41e-9
    times = []
    for tau in (5e-9, 10e-9):
        time, value = sampled(lambda t: 0.9 - 0.9 * math.exp(-(t - 2e-9) / tau) if t > 2e-9 else 0.0, 200e-9)
        times.append(measure.settling(time, value, 2e-9, period, 0.036))
    assert times[1] == pytest.approx(2 * times[0], rel=0.05)


def test_settling_of_a_drifting_node_fails():
    time, value = sampled(lambda t: 0.9 + t * 1e6, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, value, 2e-9, 0.41e-9, 0.036)


def two_pole(frequencies, dc, first, second):
    return [dc / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def test_phase_margin_of_two_poles():
    frequencies = [10 ** (3 + k / 50) for k in range(400)]
    dc, first, second = 10.0, 1e6, 50e6
    gain = two_pole(frequencies, dc, first, second)
    margin, unity = measure.phase_margin(frequencies, gain)
    # unity where |gain| = 1, solved directly
    low, high = first, second * 10
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(two_pole([middle], dc, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    expected = 180 - math.degrees(math.atan(middle / first) + math.atan(middle / second))
    assert unity == pytest.approx(middle, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def test_phase_margin_falls_as_the_poles_close():
    frequencies = [10 ** (3 + k / 50) for k in range(400)]
    wide, _ = measure.phase_margin(frequencies, two_pole(frequencies, 10.0, 1e6, 100e6))
    close, _ = measure.phase_margin(frequencies, two_pole(frequencies, 10.0, 1e6, 5e6))
    assert wide > 75
    assert close < 50


def test_phase_margin_needs_a_crossing():
    frequencies = [10 ** (3 + k / 50) for k in range(100)]
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, two_pole(frequencies, 0.5, 1e6, 50e6))


def test_worst_stress_in_either_order():
    first = {"pair_vgs_max_v": 1.2, "switch_off_vgd_max_v": 1.5, "switch_on_vgs_max_v": 1.9,
             "switch_node_min_v": 0.1}
    second = {"pair_vgs_max_v": 1.6, "switch_off_vgd_max_v": 1.1, "switch_on_vgd_max_v": 2.02,
              "switch_node_min_v": -0.1}
    for order in ([first, second], [second, first]):
        figures = measure.worst(order)
        assert figures["pair_vgs_max_v"] == 1.6
        assert figures["switch_off_vgd_max_v"] == 1.5
        assert figures["switch_node_min_v"] == -0.1
        assert figures["oxide_max_v"] == 1.6
        assert figures["oxide_on_max_v"] == 2.02


# transformer

def coupled(frequencies, primary, secondary, k, resistance_p, resistance_s, sign=1):
    """Columns of the xfmr bench for two coupled lossy inductors, as written by its deck."""
    mutual = sign * k * math.sqrt(abs(primary * secondary))
    columns = {name: [] for name in ("primary_re", "primary_im", "secondary_re", "secondary_im",
                                     "short_re", "short_im", "lead_re", "lead_im", "ratio_re", "ratio_im")}
    for f in frequencies:
        w = 2 * math.pi * f
        zp = complex(resistance_p, w * primary)
        zs = complex(resistance_s, w * secondary)
        zm = complex(0, w * mutual)
        values = {"primary": zp, "secondary": zs, "short": zp - zm * zm / zs,
                  "lead": complex(0.1, w * 50e-12), "ratio": zm / zp}
        for name, value in values.items():
            columns[name + "_re"].append(value.real)
            columns[name + "_im"].append(value.imag)
    return columns


def write_xfmr(folder, columns, frequencies):
    names = ["frequency"] + list(columns)
    write_table(str(folder / "carrier.dat"), names, [frequencies] + list(columns.values()))
    sweep = [1e8 * 10 ** (k / 100) for k in range(231)]
    reactance = [2 * math.pi * f * 6e-9 * (1 - (f / 18e9) ** 2) for f in sweep]
    write_table(str(folder / "sweep.dat"), ["frequency", "primary_re", "primary_im"],
                [sweep, [1.0] * len(sweep), reactance])


def test_xfmr_figures_of_known_windings(tmp_path):
    frequencies = [2.43e9, 2.44e9, 2.45e9]
    w = 2 * math.pi * 2.44e9
    columns = coupled(frequencies, 6e-9, 0.78e-9, 0.7, w * 6e-9 / 10, w * 0.78e-9 / 8, 1)
    write_xfmr(tmp_path, columns, frequencies)
    figures = measure.bench_xfmr(str(tmp_path))
    assert figures["q_primary"] == pytest.approx(10.0, rel=1e-6)
    assert figures["q_secondary"] == pytest.approx(8.0, rel=1e-6)
    assert figures["l_primary_nh"] == pytest.approx(6.0, rel=1e-6)
    assert figures["l_secondary_nh"] == pytest.approx(0.78, rel=1e-6)
    assert figures["lead_ph"] == pytest.approx(50.0, rel=1e-6)
    assert figures["srf_ghz"] == pytest.approx(18.0, rel=2e-3)
    n = math.sqrt(0.78 / 6)
    assert figures["ratio_sp"] == pytest.approx(0.7 * n, rel=0.02)
    assert 0.6 < figures["k_coupling"] < 0.75


def test_xfmr_ratio_keeps_the_dot_sign(tmp_path):
    frequencies = [2.43e9, 2.44e9, 2.45e9]
    columns = coupled(frequencies, 6e-9, 0.78e-9, 0.7, 9.2, 1.2, -1)
    write_xfmr(tmp_path, columns, frequencies)
    assert measure.bench_xfmr(str(tmp_path))["ratio_sp"] < -0.2


def test_xfmr_capacitive_winding_fails(tmp_path):
    frequencies = [2.43e9, 2.44e9, 2.45e9]
    columns = coupled(frequencies, -6e-9, 0.78e-9, 0.0, 9.2, 1.2)
    write_xfmr(tmp_path, columns, frequencies)
    with pytest.raises(measure.MeasureError):
        measure.bench_xfmr(str(tmp_path))


# bank carry

def write_bank(folder, frequencies):
    for code, frequency in frequencies.items():
        time, tank_p = sampled(lambda t: 0.55 + 0.5 * math.sin(2 * math.pi * frequency * t), 58e-9)
        tank_n = [1.1 - v for v in tank_p]
        src_p = [-0.1 * math.sin(2 * math.pi * frequency * t) for t in time]
        src_n = [-v for v in src_p]
        write_table(str(folder / f"bank_{code}.dat"), ["time", "tank_p", "tank_n", "src_p", "src_n"],
                    [time, tank_p, tank_n, src_p, src_n])


def test_bank_carry_of_known_steps(tmp_path):
    write_bank(tmp_path, {2: 2.50e9, 3: 2.46e9, 4: 2.43e9})
    figures = measure.bench_bank(str(tmp_path))
    assert figures["f_code2_ghz"] == pytest.approx(2.50, rel=1e-4)
    assert figures["f_code3_ghz"] == pytest.approx(2.46, rel=1e-4)
    assert figures["f_code4_ghz"] == pytest.approx(2.43, rel=1e-4)
    assert figures["carry_step_ratio"] == pytest.approx(0.75, rel=1e-2)


def test_bank_carry_that_raises_the_frequency_is_negative(tmp_path):
    write_bank(tmp_path, {2: 2.50e9, 3: 2.46e9, 4: 2.49e9})
    assert measure.bench_bank(str(tmp_path))["carry_step_ratio"] == pytest.approx(-0.75, rel=1e-2)


def test_bank_needs_codes_2_3_and_4(tmp_path, capsys):
    write_bank(tmp_path, {2: 2.50e9, 3: 2.46e9})
    with pytest.raises(measure.MeasureError, match="need 2, 3 and 4"):
        measure.bench_bank(str(tmp_path))
    assert measure.main(["bank", "--dir", str(tmp_path)]) == 1
    assert "carry_step_ratio = -999" in capsys.readouterr().out


def test_bank_rejects_a_code_beyond_the_three(tmp_path):
    write_bank(tmp_path, {2: 2.50e9, 3: 2.46e9, 4: 2.43e9, 5: 2.40e9})
    with pytest.raises(measure.MeasureError):
        measure.bench_bank(str(tmp_path))


def test_bank_garbled_table_fails(tmp_path):
    write_bank(tmp_path, {2: 2.50e9, 3: 2.46e9, 4: 2.43e9})
    path = tmp_path / "bank_3.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_bank(str(tmp_path))


def test_runs_fail_on_a_missing_folder(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.runs(str(tmp_path / "absent"), "bank")


def test_runs_fail_on_a_table_with_no_run_number(tmp_path):
    write_bank(tmp_path, {2: 2.50e9, 3: 2.46e9, 4: 2.43e9})
    (tmp_path / "bank_old.dat").write_text((tmp_path / "bank_2.dat").read_text())
    with pytest.raises(measure.MeasureError):
        measure.bench_bank(str(tmp_path))


# frequency windows and settling

def settling_phase(frequency, start, excess, tau):
    """Phase in cycles of a clock at frequency (1 + excess exp(-(t - start) / tau)) from start."""
    def phase(t):
        if t < start:
            return frequency * (t - start)
        return frequency * ((t - start) + excess * tau * (1 - math.exp(-(t - start) / tau)))
    return phase


def clock_of(phase):
    return lambda t: VBUF / 2 * (1 + math.sin(2 * math.pi * phase(t)))


def test_frequency_resolution_is_better_than_five_parts_in_a_hundred_thousand():
    for frequency in (2.11e9, 2.44e9, 2.77e9):
        time, value = sampled(lambda t: math.sin(2 * math.pi * frequency * t + 0.3), 58e-9)
        rises = measure.crossings(time, value, 0.0, True)
        found = measure.frequency_between(rises, 32e-9, 58e-9, measure.MIN_CYCLES)
        assert abs(found / frequency - 1) < 5e-5 / 10
        found = measure.frequency_between(rises, measure.KICK_START, measure.TANK_END, measure.TANK_CYCLES)
        assert abs(found / frequency - 1) < 5e-5 / 10
        table = {"time": time, "tank_p": [v / 2 for v in value], "tank_n": [-v / 2 for v in value],
                 "src_p": value, "src_n": value}
        assert abs(measure.oscillation(table, "known", start=32e-9)[0] * 1e9 / frequency - 1) < 5e-6


def test_frequency_between_sees_half_the_frequency():
    time, value = sampled(lambda t: math.sin(2 * math.pi * 1.22e9 * t), 60e-9)
    rises = measure.crossings(time, value, 0.0, True)
    assert measure.frequency_between(rises, 10e-9, 60e-9) == pytest.approx(1.22e9, rel=1e-5)


def test_frequency_between_needs_its_cycles():
    time, value = sampled(lambda t: math.sin(2 * math.pi * 2.44e9 * t), 30e-9)
    rises = measure.crossings(time, value, 0.0, True)
    with pytest.raises(measure.MeasureError):
        measure.frequency_between(rises, 20e-9, 30e-9)


def test_settled_after_a_known_exponential():
    # 1% excess decaying with 40 ns reaches 0.05% after 40 ln 20 = 119.8 ns
    phase = settling_phase(2.44e9, 2e-9, 0.01, 40e-9)
    time, value = sampled(lambda t: math.sin(2 * math.pi * phase(t)), 402e-9, 10e-12)
    rises = measure.crossings(time, value, 0.0, True)
    found = measure.settled_after(rises, 2.44e9, 2e-9, 402e-9)
    assert found == pytest.approx(119.8e-9 + 4e-9, abs=5e-9)


def test_settled_after_sees_a_deficit_as_well_as_an_excess():
    phase = settling_phase(2.44e9, 2e-9, -0.01, 20e-9)
    time, value = sampled(lambda t: math.sin(2 * math.pi * phase(t)), 202e-9, 10e-12)
    rises = measure.crossings(time, value, 0.0, True)
    assert measure.settled_after(rises, 2.44e9, 2e-9, 202e-9) == pytest.approx(59.9e-9 + 4e-9, abs=5e-9)


def write_settle(folder, excess, tau, leak_vdd=0.4e-6, leak_vbuf=0.7e-6, stop=524e-9, kicked=None,
                 opening=240e-9, step=0.0):
    """A settling record from en at 2 ns, whose clock moves by step (a fraction) where the varactor
    filter's bypass opens; opening None leaves the bypass closed."""
    settling = settling_phase(2.44e9, 2e-9, excess, tau)

    def phase(t):
        return settling(t) + (2.44e9 * step * (t - opening) if opening is not None and t > opening else 0.0)
    time = [k * 10e-12 for k in range(int(round(stop / 10e-12)) + 1)]
    en = [VBUF if t > 2e-9 else 0.0 for t in time]
    clk = [clock_of(phase)(t) for t in time]
    tank = [math.sin(2 * math.pi * phase(t)) for t in time]
    i_vdd = [leak_vdd if t < 2e-9 else 3e-3 for t in time]
    i_vbuf = [leak_vbuf if t < 2e-9 else 1e-3 for t in time]
    bypass = [0.0 if opening is not None and t > opening else VBUF for t in time]
    write_table(os.path.join(folder, "settle.dat"),
                ["time", "en", "vbuf", "clk_p", "tank_d", "i_vdd", "i_vbuf", "bypass"],
                [time, en, [VBUF] * len(time), clk, tank, i_vdd, i_vbuf, bypass])
    if kicked is not None:
        time = [k * 4e-12 for k in range(int(round(58e-9 / 4e-12)) + 1)]
        clk = [VBUF / 2 * (1 + math.sin(2 * math.pi * kicked * t)) for t in time]
        tank = [math.sin(2 * math.pi * kicked * t) for t in time]
        write_table(os.path.join(folder, "kicked.dat"), ["time", "en", "vbuf", "clk_p", "tank_d"],
                    [time, [VBUF] * len(time), [VBUF] * len(time), clk, tank])


def test_settle_of_a_known_tail(tmp_path):
    # 1% with 60 ns leaves 1e-2 exp(-230 / 60) = 0.0217% at the early window's start
    write_settle(tmp_path, 0.01, 60e-9, kicked=2.44e9 * 1.0003)
    figures = measure.bench_settle(tmp_path)
    assert figures["settle_err_pct"] == pytest.approx(0.0155, abs=0.004)
    assert figures["settle_ns"] == pytest.approx(60 * math.log(20) + 4, abs=6)
    assert figures["clk_late_ghz"] == pytest.approx(2.44, rel=1e-5)
    assert figures["clk_end_ghz"] == pytest.approx(2.44, rel=1e-5)
    assert figures["kick_err_pct"] == pytest.approx(0.03, abs=0.001)
    assert figures["kick_tank_err_pct"] == pytest.approx(0.03, abs=0.001)
    assert figures["i_vdd_off_ua"] == pytest.approx(0.4, rel=1e-3)
    assert figures["i_vbuf_off_ua"] == pytest.approx(0.7, rel=1e-3)
    # the tail itself moves the clock by about 0.006% between the windows either side of 240 ns
    assert figures["bypass_step_pct"] < 0.01


@pytest.mark.parametrize("step", (1e-3, -1e-3))
def test_settle_sees_the_step_where_the_bypass_opens(tmp_path, step):
    write_settle(tmp_path, 0.0, 60e-9, opening=300e-9, step=step)
    figures = measure.bench_settle_cold(tmp_path)
    assert figures["bypass_open_ns"] == pytest.approx(298, abs=0.1)
    assert figures["bypass_step_pct"] == pytest.approx(0.1, abs=0.002)


def test_settle_fails_if_the_bypass_never_opens(tmp_path):
    write_settle(tmp_path, 0.01, 60e-9, opening=None)
    with pytest.raises(measure.MeasureError):
        measure.bench_settle_cold(tmp_path)


def test_settle_sees_a_tail_below_as_well_as_above(tmp_path):
    write_settle(tmp_path, -0.02, 60e-9)
    figures = measure.bench_settle_cold(tmp_path)
    assert figures["settle_err_pct"] == pytest.approx(0.031, abs=0.008)
    assert figures["settle_ns"] == pytest.approx(60 * math.log(40) + 4, abs=6)


def test_settle_fails_on_a_short_record(tmp_path):
    write_settle(tmp_path, 0.01, 60e-9, stop=400e-9)
    with pytest.raises(measure.MeasureError):
        measure.bench_settle_cold(tmp_path)


def test_settle_fails_without_its_kicked_run(tmp_path):
    write_settle(tmp_path, 0.01, 60e-9)
    with pytest.raises(measure.MeasureError):
        measure.bench_settle(tmp_path)


def test_settle_fails_on_a_garbled_table(tmp_path):
    write_settle(tmp_path, 0.01, 60e-9)
    path = tmp_path / "settle.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_settle_cold(tmp_path)


def test_worst_of_codes_in_either_order():
    three = {"settle_ns": 120.0, "kick_err_pct": 0.004, "clk_late_ghz": 2.45}
    zero = {"settle_ns": 135.0, "kick_err_pct": 0.002, "clk_late_ghz": 2.62}
    for by_code in ({3: three, 0: zero}, {0: zero, 3: three}):
        figures = measure.worst_of_codes(by_code)
        assert figures["settle_ns"] == 135.0
        assert figures["kick_err_pct"] == 0.004
        assert figures["settle_ns_code3"] == 120.0 and figures["clk_late_ghz_code0"] == 2.62
        assert "clk_late_ghz" not in figures


def test_worst_of_codes_needs_a_code():
    with pytest.raises(measure.MeasureError):
        measure.worst_of_codes({})


def write_band_step(folder, steps, tail=200e-9):
    """steps: (time, code, excess, tau) from the start; the frequency is 2.5 GHz less 20 MHz a code."""
    stop = steps[-1][0] + tail
    time = [k * 10e-12 for k in range(int(round(stop / 10e-12)) + 1)]
    phase, total, last = [], 0.0, 0.0
    for t in time:
        active = [s for s in steps if s[0] <= t][-1]
        begin, code, excess, tau = active
        frequency = (2.5e9 - 20e6 * code) * (1 + excess * math.exp(-(t - begin) / tau))
        total += frequency * (t - last)
        last = t
        phase.append(total)
    bits = [[VBUF * ((([s for s in steps if s[0] <= t][-1][1]) >> bit) & 1) for t in time] for bit in range(3)]
    clk = [VBUF / 2 * (1 + math.sin(2 * math.pi * p)) for p in phase]
    write_table(os.path.join(folder, "band_step.dat"), ["time", "en", "vbuf", "clk_p", "band0", "band1", "band2"],
                [time, [VBUF] * len(time), [VBUF] * len(time), clk] + bits)


def test_band_steps_of_known_settling_in_either_order(tmp_path):
    # 0.5% with 10 ns reaches 0.05% after 23 ns, and with 30 ns after 69 ns
    write_band_step(tmp_path, [(0.0, 3, 0.0, 1e-9), (60e-9, 4, 0.005, 10e-9), (260e-9, 0, 0.005, 30e-9)])
    figures = measure.bench_band_step(tmp_path)
    assert figures["step_3_4_ns"] == pytest.approx(23 + 8, abs=6)
    assert figures["step_4_0_ns"] == pytest.approx(69 + 8, abs=6)
    assert figures["step_max_ns"] == figures["step_4_0_ns"]
    assert figures["f_code4_ghz"] == pytest.approx(2.42, rel=1e-5)
    assert figures["f_code0_ghz"] == pytest.approx(2.5, rel=1e-5)
    write_band_step(tmp_path, [(0.0, 3, 0.0, 1e-9), (60e-9, 4, 0.005, 30e-9), (260e-9, 0, 0.005, 10e-9)])
    figures = measure.bench_band_step(tmp_path)
    assert figures["step_max_ns"] == figures["step_3_4_ns"] == pytest.approx(69 + 8, abs=6)


def test_band_step_fails_when_the_code_never_changes(tmp_path):
    write_band_step(tmp_path, [(0.0, 3, 0.0, 1e-9), (10e-9, 3, 0.0, 1e-9)])
    with pytest.raises(measure.MeasureError):
        measure.bench_band_step(tmp_path)


def test_band_step_reference_windows_in_either_order(tmp_path):
    # -0.1% with 100 ns leaves -0.0150% from 180 to 200 ns and -0.0003% at the end of 600 ns;
    # +0.2% with 50 ns leaves +0.0045% and nothing
    def left(excess, tau, start, stop):
        return excess * tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))

    slow, fast = (4, -0.001, 100e-9), (0, 0.002, 50e-9)
    for first, second in ((slow, fast), (fast, slow)):
        write_band_step(tmp_path, [(0.0, 3, 0.0, 1e-9), (60e-9,) + first, (660e-9,) + second], tail=600e-9)
        figures = measure.bench_band_step_windows(tmp_path)
        _, excess, tau = first
        expected = 100 * (left(excess, tau, 180e-9, 200e-9) - left(excess, tau, 580e-9, 600e-9))
        assert figures[f"reference_3_{first[0]}_pct"] == pytest.approx(expected, abs=0.0005)
        assert figures["reference_err_max_pct"] == pytest.approx(0.0147, abs=0.0005)


def test_band_step_reference_needs_changes_far_apart(tmp_path):
    write_band_step(tmp_path, [(0.0, 3, 0.0, 1e-9), (60e-9, 4, 0.005, 10e-9), (260e-9, 0, 0.005, 30e-9)])
    with pytest.raises(measure.MeasureError):
        measure.bench_band_step_windows(tmp_path)


# bank direction

def bank_plane(frequencies):
    return {(code, vtune): (f + 0.05 * (vtune - 0.6), 1.0, -0.2)
            for code, f in enumerate(frequencies) for vtune in (0.1, 0.6, 1.1)}


def test_bank_fall_is_the_least_step():
    frequencies = [2.60, 2.57, 2.55, 2.52, 2.49, 2.46, 2.435, 2.40]
    assert measure.bank_fall(bank_plane(frequencies)) == pytest.approx(20.0)
    frequencies[1], frequencies[2] = 2.55, 2.57
    assert measure.bank_fall(bank_plane(frequencies)) == pytest.approx(-20.0)


def test_bank_fall_picks_the_least_in_either_order():
    assert measure.bank_fall(bank_plane([2.60, 2.59, 2.55, 2.50, 2.45, 2.40, 2.35, 2.30])) == pytest.approx(10.0)
    assert measure.bank_fall(bank_plane([2.60, 2.55, 2.50, 2.45, 2.40, 2.35, 2.30, 2.29])) == pytest.approx(10.0)


def test_bank_fall_needs_every_code():
    results = bank_plane([2.60, 2.57, 2.55, 2.52, 2.49, 2.46, 2.435, 2.40])
    del results[(5, 0.6)]
    with pytest.raises(measure.MeasureError):
        measure.bank_fall(results)


def test_oscillation_needs_its_cycles_after_the_kick():
    time, value = sampled(lambda t: math.sin(2 * math.pi * 1.5e9 * t), measure.TANK_END)
    table = {"time": time, "tank_p": value, "tank_n": [0.0] * len(time), "src_p": value, "src_n": value}
    with pytest.raises(measure.MeasureError):
        measure.oscillation(table, "short")
    time, value = sampled(lambda t: math.sin(2 * math.pi * 2.1e9 * t), measure.TANK_END)
    table = {"time": time, "tank_p": value, "tank_n": [0.0] * len(time), "src_p": value, "src_n": value}
    assert measure.oscillation(table, "long enough")[0] == pytest.approx(2.1, rel=1e-5)
