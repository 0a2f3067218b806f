import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import qmeasure  # noqa: E402
import qvco_run  # noqa: E402

STEP = 4e-12
VBUF = 1.8
F0 = 2.44e9


def sampled(function, stop, step=STEP):
    count = int(round(stop / step)) + 1
    time = [k * step for k in range(count)]
    return time, [function(t) for t in time]


def sine(amplitude, frequency=F0, lag_deg=0.0, offset=0.55):
    return lambda t: offset + amplitude * math.sin(2 * math.pi * frequency * t - math.radians(lag_deg))


def square(frequency=F0, duty=0.5, lag_deg=0.0, rise=20e-12):
    period = 1 / frequency

    def value(t):
        phase = (t - lag_deg / 360 * period) % period
        high = duty * period
        if phase < rise:
            return VBUF * phase / rise
        if phase < high:
            return VBUF
        if phase < high + rise:
            return VBUF * (1 - (phase - high) / rise)
        return 0.0
    return value


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def pair_columns(time, q_lag_deg=90.0, amp_i=0.7, amp_q=0.7, clock_lag_deg=None, duties=(0.5,) * 4,
                 frequency=F0):
    """Tanks and clocks of a pair with Q lagging I by q_lag_deg; the clocks follow the tanks unless
    clock_lag_deg is given, and each clock's duty cycle is set on its own."""
    lag = q_lag_deg if clock_lag_deg is None else clock_lag_deg
    columns = {"time": time}
    for tank, amplitude, shift in (("i", amp_i, 0.0), ("q", amp_q, q_lag_deg)):
        columns[f"{tank}_tank_p"] = [sine(amplitude, frequency, shift)(t) for t in time]
        columns[f"{tank}_tank_n"] = [sine(-amplitude, frequency, shift)(t) for t in time]
    # each negative clock's high time is centred half a period after its positive clock's
    for index, (name, shift) in enumerate((("clk_i_p", 0.0), ("clk_i_n", 180.0), ("clk_q_p", lag),
                                           ("clk_q_n", lag + 180.0))):
        duty = duties[index]
        centre = shift - (duty - 0.5) * 180
        columns[name] = [square(frequency, duty, centre)(t) for t in time]
    return columns


# signed phase

@pytest.mark.parametrize("lag", [90.0, 30.0, -90.0, 170.0])
def test_signed_phase_of_known_lags(lag):
    time, lead = sampled(sine(1.0, offset=0.0), 20e-9)
    lagging = [sine(1.0, lag_deg=lag, offset=0.0)(t) for t in time]
    phase, frequency = qmeasure.signed_phase(time, lead, lagging, 2e-9, 20e-9)
    assert phase == pytest.approx(lag, abs=0.05)
    assert frequency == pytest.approx(F0, rel=1e-4)


def test_signed_phase_changes_sign_with_the_order():
    time, one = sampled(sine(1.0, offset=0.0), 20e-9)
    other = [sine(1.0, lag_deg=88.0, offset=0.0)(t) for t in time]
    forward = qmeasure.signed_phase(time, one, other, 2e-9, 20e-9)[0]
    backward = qmeasure.signed_phase(time, other, one, 2e-9, 20e-9)[0]
    assert forward == pytest.approx(88.0, abs=0.05)
    assert backward == pytest.approx(-88.0, abs=0.05)


@pytest.mark.parametrize("lag, expected", [(179.5, 179.5), (180.5, -179.5)])
def test_signed_phase_near_half_a_cycle_keeps_its_sign(lag, expected):
    time, lead = sampled(sine(1.0, offset=0.0), 20e-9)
    lagging = [sine(1.0, lag_deg=lag, offset=0.0)(t) for t in time]
    assert qmeasure.signed_phase(time, lead, lagging, 2e-9, 20e-9)[0] == pytest.approx(expected, abs=0.05)


def test_signed_phase_needs_its_cycles():
    time, lead = sampled(sine(1.0, offset=0.0), 20e-9)
    with pytest.raises(measure.MeasureError, match="cycles"):
        qmeasure.signed_phase(time, lead, lead, 15e-9, 20e-9)


def test_signed_phase_without_a_lagging_signal_fails():
    time, lead = sampled(sine(1.0, offset=0.0), 20e-9)
    with pytest.raises(measure.MeasureError, match="lagging"):
        qmeasure.signed_phase(time, lead, [0.3] * len(time), 2e-9, 20e-9)


def test_imbalance_in_both_orders():
    time, one = sampled(sine(1.02, offset=0.0), 20e-9)
    other = [sine(1.0, lag_deg=90, offset=0.0)(t) for t in time]
    percent, first, second = qmeasure.imbalance(time, one, other, 2e-9, 20e-9)
    assert percent == pytest.approx(2.0, abs=0.02)
    assert (first, second) == pytest.approx((1.02, 1.0), rel=1e-3)
    assert qmeasure.imbalance(time, other, one, 2e-9, 20e-9)[0] == pytest.approx(100 * (1 / 1.02 - 1), abs=0.02)


# the pair's main bench

def qvco_table(path, **options):
    time = [k * STEP for k in range(int(58e-9 / STEP) + 1)]
    columns = pair_columns(time, **options)
    columns["vbuf"] = [VBUF] * len(time)
    columns["i_vdd"] = [1e-2] * len(time)
    columns["i_vbuf"] = [1.5e-3] * len(time)
    columns["power"] = [8e-3 if 30e-9 < t < 31e-9 else 7e-3 for t in time]
    write_table(path, columns)


def test_qvco_bench_of_a_known_pair(tmp_path):
    qvco_table(str(tmp_path / "qvco.dat"), q_lag_deg=91.0, amp_i=0.707, amp_q=0.7, clock_lag_deg=89.0)
    figures = qmeasure.bench_qvco(str(tmp_path))
    assert figures["phase_deg"] == pytest.approx(89.0, abs=0.05)
    assert figures["tank_phase_deg"] == pytest.approx(91.0, abs=0.05)
    assert figures["amp_imbalance_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["clk_ghz"] == pytest.approx(2.44, rel=1e-4)
    assert figures["duty_min_pct"] == pytest.approx(50.0, abs=0.5)
    assert figures["phase_drift_deg"] == pytest.approx(0.0, abs=0.05)
    # the step before the measured cycles is left out
    assert figures["power_mw"] == pytest.approx(7.0, rel=1e-6)
    assert figures["i_core_ma"] == pytest.approx(10.0, rel=1e-6)


def test_qvco_bench_picks_the_duty_extremes_in_either_order(tmp_path):
    qvco_table(str(tmp_path / "qvco.dat"), duties=(0.47, 0.5, 0.53, 0.5))
    figures = qmeasure.bench_qvco(str(tmp_path))
    assert figures["duty_i_p_pct"] == pytest.approx(47.0, abs=0.5)
    assert figures["duty_q_p_pct"] == pytest.approx(53.0, abs=0.5)
    assert figures["duty_min_pct"] == pytest.approx(47.0, abs=0.5)
    assert figures["duty_max_pct"] == pytest.approx(53.0, abs=0.5)
    qvco_table(str(tmp_path / "qvco.dat"), duties=(0.5, 0.54, 0.5, 0.46))
    figures = qmeasure.bench_qvco(str(tmp_path))
    assert figures["duty_min_pct"] == pytest.approx(46.0, abs=0.5)
    assert figures["duty_max_pct"] == pytest.approx(54.0, abs=0.5)
    assert figures["duty_i_n_pct"] == pytest.approx(54.0, abs=0.5)


def test_qvco_bench_sees_q_leading(tmp_path):
    qvco_table(str(tmp_path / "qvco.dat"), q_lag_deg=-90.0)
    figures = qmeasure.bench_qvco(str(tmp_path))
    assert figures["phase_deg"] == pytest.approx(-90.0, abs=0.05)
    assert figures["tank_phase_deg"] == pytest.approx(-90.0, abs=0.05)


def test_qvco_bench_fails_without_its_table(tmp_path, capsys):
    assert qmeasure.main(["qvco", "--dir", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "phase_deg = 999" in printed
    assert "power_mw = 999" in printed


def test_qvco_bench_fails_on_a_garbled_table(tmp_path, capsys):
    qvco_table(str(tmp_path / "qvco.dat"))
    with open(tmp_path / "qvco.dat", "a") as handle:
        handle.write("5.8e-08 nan? 1 2\n")
    assert qmeasure.main(["qvco", "--dir", str(tmp_path)]) == 1
    assert "duty_min_pct = 0" in capsys.readouterr().out


def test_mismatch_bench_reads_the_settled_end(tmp_path):
    time = [k * STEP for k in range(int(40e-9 / STEP) + 1)]
    columns = pair_columns(time, q_lag_deg=92.5, amp_i=0.72, amp_q=0.7)
    write_table(str(tmp_path / "qvco.dat"), columns)
    figures = qmeasure.bench_mismatch(str(tmp_path))
    assert figures["phase_deg"] == pytest.approx(92.5, abs=0.1)
    assert figures["tank_phase_deg"] == pytest.approx(92.5, abs=0.1)
    assert figures["amp_imbalance_pct"] == pytest.approx(100 * (0.72 / 0.7 - 1), abs=0.05)


def test_mismatch_bench_needs_the_tanks(tmp_path, capsys):
    time = [k * STEP for k in range(int(40e-9 / STEP) + 1)]
    columns = pair_columns(time)
    del columns["q_tank_n"]
    write_table(str(tmp_path / "qvco.dat"), columns)
    assert qmeasure.main(["mismatch", "--dir", str(tmp_path)]) == 1
    assert "amp_imbalance_pct = 999" in capsys.readouterr().out


# band and stress

def band_table(path, frequency, amplitude=0.7, q_lag_deg=90.0, step=8e-12, gate_peak=0.0, plate=0.3, late_ppm=0.0):
    time = [k * step for k in range(int(30e-9 / step) + 1)]
    columns = {"time": time}
    tanks = pair_columns(time, q_lag_deg=q_lag_deg, amp_i=amplitude, amp_q=amplitude, frequency=frequency)
    if late_ppm:
        # the frequency steps by late_ppm at 23 ns, the middle of the measured window
        late = frequency * (1 + late_ppm * 1e-6)

        def angle(t):
            return 2 * math.pi * (frequency * min(t, 23e-9) + late * max(t - 23e-9, 0.0))
        for core, shift in (("i", 0.0), ("q", math.radians(q_lag_deg))):
            tanks[f"{core}_tank_p"] = [0.55 + amplitude * math.sin(angle(t) - shift) for t in time]
            tanks[f"{core}_tank_n"] = [0.55 - amplitude * math.sin(angle(t) - shift) for t in time]
    for core in qmeasure.TANKS:
        for name in qmeasure.CORE_COLUMNS:
            columns[f"{core}_{name}"] = [0.0] * len(time)
        columns[f"{core}_tank_p"] = tanks[f"{core}_tank_p"]
        columns[f"{core}_tank_n"] = tanks[f"{core}_tank_n"]
        columns[f"{core}_src_p"] = [-0.2] * len(time)
        columns[f"{core}_src_n"] = [-0.1] * len(time)
    # the kick's spike at 10 ns lies before the window and must be left out
    columns["q_varactor_gate_p"] = [2.5 if abs(t - 10e-9) < step / 2 else gate_peak if t > 26e-9 else 0.0
                                    for t in time]
    for _, bottom in qmeasure.COUPLING:
        columns[bottom] = [plate] * len(time)
    write_table(path, columns)


def band_folder(folder, vtunes=(0.1, 1.1), skip=None, gate_peak=None, plate=0.3, drifting=None):
    # code 0 the highest band, each band 60 MHz wide with 20 MHz overlap at the least
    for code in range(8):
        for vtune in vtunes:
            if (code, vtune) == skip:
                continue
            frequency = 2.6e9 - code * 40e6 + (vtune - 0.1) * 60e6 - (5e6 if code == 4 else 0.0)
            peak = gate_peak if gate_peak and (code, vtune) == (5, 1.1) else 0.0
            drift = drifting[1] if drifting and (code, vtune) == drifting[0] else 0.0
            band_table(os.path.join(folder, f"band_{code}_{vtune:g}.dat"), frequency, gate_peak=peak, plate=plate,
                       late_ppm=drift)


def test_band_bench_of_known_bands(tmp_path):
    band_folder(str(tmp_path), gate_peak=1.7)
    figures = qmeasure.bench_band(str(tmp_path))
    assert figures["f_low_ghz"] == pytest.approx(2.32, rel=1e-4)
    assert figures["f_high_ghz"] == pytest.approx(2.66, rel=1e-4)
    # code 4 lies 5 MHz low: its top to code 3's bottom
    assert figures["overlap_min_mhz"] == pytest.approx(15.0, abs=0.2)
    assert figures["tank_phase_min_deg"] == pytest.approx(90.0, abs=0.1)
    assert figures["amp_min_v"] == pytest.approx(1.4, rel=2e-3)
    assert figures["vs_min_v"] == pytest.approx(-0.2)
    assert figures["varactor_vgs_max_v"] == pytest.approx(1.7)
    assert figures["oxide_max_v"] == pytest.approx(1.7)


def test_band_bench_coupling_stress_counts_in_the_oxide(tmp_path):
    band_folder(str(tmp_path), plate=-0.6)
    figures = qmeasure.bench_band(str(tmp_path))
    # each side swings 0.7 V about 0.55 V against a plate at -0.6 V
    assert figures["coupling_max_v"] == pytest.approx(0.55 + 0.7 + 0.6, abs=0.01)
    assert figures["oxide_max_v"] == pytest.approx(figures["coupling_max_v"])


@pytest.mark.parametrize("ppm", [400.0, -400.0])
def test_band_bench_sees_a_drifting_state(tmp_path, ppm):
    band_folder(str(tmp_path), drifting=((2, 0.1), ppm))
    figures = qmeasure.bench_band(str(tmp_path))
    assert figures["drift_max_ppm"] == pytest.approx(ppm, rel=0.05)


def test_band_bench_needs_every_state(tmp_path, capsys):
    band_folder(str(tmp_path), skip=(6, 1.1))
    assert qmeasure.main(["band", "--dir", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "f_high_ghz = 0" in printed
    assert "oxide_max_v = 999" in printed


def test_plane_bench_needs_vtune_0p6(tmp_path):
    band_folder(str(tmp_path))
    with pytest.raises(measure.MeasureError, match="band runs"):
        qmeasure.bench_plane(str(tmp_path))


def test_plane_bench_prints_each_state(tmp_path):
    band_folder(str(tmp_path), vtunes=(0.1, 0.6, 1.1))
    figures = qmeasure.bench_plane(str(tmp_path))
    assert figures["f_code7_vt06_ghz"] == pytest.approx(2.6 - 0.28 + 0.03, rel=1e-4)
    assert figures["f_code0_vt11_ghz"] == pytest.approx(2.66, rel=1e-4)


def test_coupling_stress_in_either_order():
    time = [k * STEP for k in range(100)]
    table = {"time": time}
    for top, bottom in qmeasure.COUPLING:
        table[top] = [0.5] * 100
        table[bottom] = [0.0] * 100
    table["couple_qn"] = [1.2 if k == 90 else 0.0 for k in range(100)]
    assert qmeasure.coupling_stress(table, start=0.0)["coupling_max_v"] == pytest.approx(0.7)
    table["couple_qn"] = [0.0] * 100
    table["couple_ip"] = [-0.8 if k == 90 else 0.0 for k in range(100)]
    assert qmeasure.coupling_stress(table, start=0.0)["coupling_max_v"] == pytest.approx(1.3)


def test_core_stress_reads_the_core_own_columns():
    time = [k * STEP for k in range(100)]
    table = {"time": time}
    for core in qmeasure.TANKS:
        for name in qmeasure.CORE_COLUMNS:
            table[f"{core}_{name}"] = [0.0] * 100
    table["q_pair_gate_p"] = [1.1] * 100
    assert qmeasure.core_stress(table, "q", start=0.0)["pair_vgs_max_v"] == pytest.approx(1.1)
    assert qmeasure.core_stress(table, "i", start=0.0)["pair_vgs_max_v"] == pytest.approx(0.0)
    del table["i_switch3_b"]
    with pytest.raises(measure.MeasureError):
        qmeasure.core_stress(table, "i", start=0.0)


# rotation and start-up

def rotation_table(path, final_lag_deg, t90_ns, stop=120e-9):
    """Both tanks grow from en at 2 ns as 1 - exp(-t / tau), reaching 90% at t90_ns, Q ending
    final_lag_deg behind I."""
    tau = t90_ns * 1e-9 / math.log(10)
    time = [k * STEP for k in range(int(stop / STEP) + 1)]
    columns = pair_columns(time, q_lag_deg=final_lag_deg)
    for name in ("i_tank_p", "i_tank_n", "q_tank_p", "q_tank_n"):
        columns[name] = [0.55 + (v - 0.55) * (1 - math.exp(-(t - 2e-9) / tau) if t > 2e-9 else 0.0)
                         for t, v in zip(time, columns[name])]
    columns["en"] = [VBUF if t > 2e-9 else 0.0 for t in time]
    columns["vbuf"] = [VBUF] * len(time)
    write_table(path, columns)


def test_rotation_of_two_runs_in_either_order(tmp_path):
    rotation_table(str(tmp_path / "rotation_behind.dat"), 90.5, 20.0)
    rotation_table(str(tmp_path / "rotation_ahead.dat"), -89.0, 30.0)
    figures = qmeasure.bench_rotation(str(tmp_path))
    assert figures["phase_behind_deg"] == pytest.approx(90.5, abs=0.05)
    assert figures["phase_ahead_deg"] == pytest.approx(-89.0, abs=0.05)
    assert figures["phase_min_deg"] == pytest.approx(-89.0, abs=0.05)
    assert figures["wrong_sense"] == 1
    assert figures["t90_ns"] == pytest.approx(30.0, abs=0.5)

    rotation_table(str(tmp_path / "rotation_behind.dat"), -89.0, 30.0)
    rotation_table(str(tmp_path / "rotation_ahead.dat"), 90.5, 20.0)
    figures = qmeasure.bench_rotation(str(tmp_path))
    assert figures["phase_min_deg"] == pytest.approx(-89.0, abs=0.05)
    assert figures["t90_ns"] == pytest.approx(30.0, abs=0.5)


def test_rotation_both_right(tmp_path):
    rotation_table(str(tmp_path / "rotation_behind.dat"), 90.0, 15.0)
    rotation_table(str(tmp_path / "rotation_ahead.dat"), 89.5, 15.0)
    figures = qmeasure.bench_rotation(str(tmp_path))
    assert figures["wrong_sense"] == 0
    assert figures["phase_min_deg"] == pytest.approx(89.5, abs=0.05)
    assert figures["clock_phase_ahead_deg"] == pytest.approx(89.5, abs=0.05)


def test_rotation_needs_both_runs(tmp_path, capsys):
    rotation_table(str(tmp_path / "rotation_behind.dat"), 90.0, 15.0)
    assert qmeasure.main(["rotation", "--dir", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "phase_min_deg = -999" in printed
    assert "t90_ns = 999" in printed


# phase noise

def effective_q_cases():
    return [(10.0, 2.44e9, 2.44e9, 10.0, 0.0), (10.0, 2.44e9 * (1 + 1 / 20), 2.44e9, 5.0, 45.0),
            (10.0, 2.44e9 * (1 - 1 / 20), 2.44e9, 5.0, -45.0)]


@pytest.mark.parametrize("q, f_pair, f_res, expected, angle", effective_q_cases())
def test_effective_q_of_known_offsets(q, f_pair, f_res, expected, angle):
    found, degrees = qmeasure.effective_q(q, f_pair, f_res)
    assert found == pytest.approx(expected, rel=1e-9)
    assert degrees == pytest.approx(angle, abs=1e-9)


def tank(frequencies, conductance, inductance=3e-9, capacitance=1.42e-12):
    return [1 / complex(conductance, 2 * math.pi * f * capacitance - 1 / (2 * math.pi * f * inductance))
            for f in frequencies]


FREQUENCIES = [1.8e9 + k * 5e6 for k in range(241)]
F_RES = 1 / (2 * math.pi * math.sqrt(3e-9 * 1.42e-12))


def admittance_table(path, conductance):
    z = tank(FREQUENCIES, conductance)
    write_table(path, {"frequency": FREQUENCIES, "zr": [v.real for v in z], "zi": [v.imag for v in z]})


def noise_table(path, density):
    write_table(path, {"frequency": FREQUENCIES, "in": [density] * len(FREQUENCIES)})


def noise_folder(folder, f_pair, amp_i=0.7, amp_q=0.7, density_i=1e-11, density_q=1e-11, f_alone=F_RES):
    pair, single = os.path.join(folder, "pair"), os.path.join(folder, "single")
    os.makedirs(pair)
    os.makedirs(single)
    for tank_name, density in (("i", density_i), ("q", density_q)):
        admittance_table(os.path.join(pair, f"admittance_off_{tank_name}.dat"), 1 / 800)
        noise_table(os.path.join(pair, f"noise_{tank_name}.dat"), density)
    time = [k * STEP for k in range(int(46e-9 / STEP) + 1)]
    columns = pair_columns(time, amp_i=amp_i, amp_q=amp_q, frequency=f_pair)
    write_table(os.path.join(pair, "kicked.dat"), {name: columns[name] for name in
                                                    ("time", "i_tank_p", "i_tank_n", "q_tank_p", "q_tank_n")})
    alone = pair_columns(time, amp_i=amp_i, amp_q=amp_q, frequency=f_alone)
    write_table(os.path.join(pair, "alone.dat"), {name: alone[name] for name in ("time", "i_tank_p", "i_tank_n")})
    admittance_table(os.path.join(single, "admittance_off.dat"), 1 / 800)
    noise_table(os.path.join(single, "noise.dat"), 1e-11)
    write_table(os.path.join(single, "kicked_base.dat"),
                {"time": time, "tank_d": [2 * 0.7 * math.sin(2 * math.pi * F_RES * t) for t in time]})


def test_noise_of_a_pair_at_its_tanks_resonance_is_3_db_better(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    noise_folder(str(tmp_path), F_RES)
    figures = qmeasure.bench_noise(str(tmp_path))
    assert figures["q_eff_i"] == pytest.approx(figures["tank_q_i"], rel=1e-3)
    assert figures["pn_penalty_db"] == pytest.approx(-3.01, abs=0.02)


def test_noise_of_a_pair_off_resonance_loses_its_q(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    q = 800 * 2 * math.pi * F_RES * 1.42e-12
    # tan(phi) = 1: half the Q, 6 dB in the 1 MHz term, less 3 dB for the two tanks
    f_pair = F_RES * (1 + 1 / (2 * q))
    noise_folder(str(tmp_path), f_pair)
    figures = qmeasure.bench_noise(str(tmp_path))
    assert figures["offset_deg_i"] == pytest.approx(45.0, abs=0.5)
    assert figures["q_eff_i"] == pytest.approx(q / 2, rel=1e-2)
    expected = 20 * math.log10(2 * f_pair / F_RES) - 10 * math.log10(2)
    assert figures["pn_penalty_db"] == pytest.approx(expected, abs=0.1)


def test_noise_offset_is_taken_from_the_core_alone(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    q = 800 * 2 * math.pi * F_RES * 1.42e-12
    # the pair at the admittance's resonance, the core alone half a bandwidth below it
    noise_folder(str(tmp_path / "below"), F_RES, f_alone=F_RES / (1 + 1 / (2 * q)))
    noise_folder(str(tmp_path / "above"), F_RES, f_alone=F_RES / (1 - 1 / (2 * q)))
    below = qmeasure.bench_noise(str(tmp_path / "below"))
    above = qmeasure.bench_noise(str(tmp_path / "above"))
    assert below["offset_deg_i"] == pytest.approx(45.0, abs=1.0)
    assert above["offset_deg_i"] == pytest.approx(-45.0, abs=1.0)
    assert below["f_small_ghz_i"] == pytest.approx(F_RES * 1e-9, rel=1e-3)


def test_noise_bench_needs_the_core_alone(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    noise_folder(str(tmp_path), F_RES)
    os.remove(tmp_path / "pair" / "alone.dat")
    assert qmeasure.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "pn_penalty_db = 999" in capsys.readouterr().out


def test_noise_takes_the_worse_tank_in_either_order(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    noise_folder(str(tmp_path / "one"), F_RES, density_q=math.sqrt(2) * 1e-11)
    noise_folder(str(tmp_path / "two"), F_RES, density_i=math.sqrt(2) * 1e-11)
    for name in ("one", "two"):
        figures = qmeasure.bench_noise(str(tmp_path / name))
        assert figures["pn_penalty_db"] == pytest.approx(-3.01 + 3.01, abs=0.02)


def test_noise_bench_needs_the_single_core(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    noise_folder(str(tmp_path), F_RES)
    os.remove(tmp_path / "single" / "noise.dat")
    assert qmeasure.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "pn_penalty_db = 999" in capsys.readouterr().out


# coupling study

def test_k_labels():
    assert qmeasure.k_label(0.004) == "0p004"
    assert qmeasure.k_label(-0.02) == "m0p02"
    assert qmeasure.k_label(0.0) == "0"


def test_k_bench_reads_every_k(tmp_path):
    for k in qmeasure.K_VALUES:
        folder = tmp_path / f"k_{qmeasure.k_label(k)}"
        folder.mkdir()
        qvco_table(str(folder / "qvco.dat"), q_lag_deg=90 + 50 * k, amp_i=0.7 * (1 - k))
    figures = qmeasure.bench_k(str(tmp_path))
    assert figures["tank_phase_km0p01_deg"] == pytest.approx(89.5, abs=0.05)
    assert figures["phase_k0p02_deg"] == pytest.approx(91.0, abs=0.05)
    assert figures["amp_imbalance_k0p02_pct"] == pytest.approx(-2.0, abs=0.05)


def test_k_bench_fails_on_a_missing_k(tmp_path, capsys):
    assert qmeasure.main(["k", "--dir", str(tmp_path)]) == 1
    assert "phase_k0p004_deg = 999" in capsys.readouterr().out


# deck assembly

TEMPLATE = ("title\n.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
            ".include $ROOT/spice/alcora_qcore.spice\n.include $ROOT/spice/alcora_qvco.spice\n.end\n")


def test_pair_deck_keeps_the_schematic_until_the_cell_is_drawn(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt alcora_core a b\n.ends\n")
    deck = qvco_run.pair_deck(TEMPLATE, "header.spice", str(netlist), "/root")
    assert ".include /root/spice/alcora_qcore.spice" in deck
    assert f".include {netlist}" in deck
    netlist.write_text(".SUBCKT alcora_qcore a b\n.ends\n")
    deck = qvco_run.pair_deck(TEMPLATE, "header.spice", str(netlist), "/root")
    assert "alcora_qcore.spice" not in deck
    assert ".include /root/spice/alcora_qvco.spice" in deck


def test_pair_deck_needs_the_schematic_include(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n")
    with pytest.raises(measure.MeasureError):
        qvco_run.pair_deck(TEMPLATE.replace("alcora_qcore", "other"), "header.spice", str(netlist), "/root")
    with pytest.raises(measure.MeasureError):
        qvco_run.replace_once("a a", "a", "b")


PROBES = "save xq.xqcore.xcore_i_var_p xq.xqcore.xcore_i_unit3_a xq.xqcore.xcore_i_unit3_b xq.xqcore.xcore_q_unit0_a\n"
SWITCHES = (".subckt alcora_qcore i_tank_p vss\n"
            "X1 net_a i_drive1 net_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15\n"
            "X2 net_c i_drive2 net_d vss sky130_fd_pr__nfet_01v8 w=8 l=0.15\n"
            "X3 xcore_q_unit0_a q_drive0 xcore_q_unit0_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15\n"
            "X4 net_e q_drive2 net_f vss sky130_fd_pr__nfet_01v8 w=8 l=0.15\n"
            "X5 xcore_i_unit0_a i_drive0 xcore_i_unit0_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15\n"
            ".ends alcora_qcore\n")


def test_inner_nets_of_the_schematic_go_through_each_core():
    deck = qvco_run.inner_nets(PROBES, None)
    assert "xq.xqcore.xcore_i.var_p" in deck
    assert "xq.xqcore.xcore_i.unit3_b" in deck
    assert "xq.xqcore.xcore_q.unit0_a" in deck


def test_inner_nets_of_the_extraction_find_unlabelled_switches_by_their_driver(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n" + SWITCHES)
    deck = qvco_run.inner_nets(PROBES, qvco_run.qcore_cell(str(netlist)))
    assert "xq.xqcore.xcore_i_var_p" in deck
    assert "xq.xqcore.net_c xq.xqcore.net_d" in deck
    assert "xq.xqcore.xcore_q_unit0_a" in deck
    assert "unit3" not in deck


def test_inner_nets_keep_labels_that_the_extraction_has():
    cell = SWITCHES.replace("net_c", "xcore_i_unit3_a").replace("net_d", "xcore_i_unit3_b")
    assert qvco_run.inner_nets(PROBES, cell) == PROBES


def test_inner_nets_fail_without_the_switch():
    cell = SWITCHES.replace(" i_drive2 ", " i_drive1 ")
    with pytest.raises(measure.MeasureError, match="i_drive2"):
        qvco_run.inner_nets(PROBES, cell)
