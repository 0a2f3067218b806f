import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import qcore  # noqa: E402

FREQUENCY = 2.4e9
STEP = 4e-12
STOP = 40e-9


def wave(shift_deg, amplitude=1.0, frequency=FREQUENCY):
    time = [k * STEP for k in range(int(STOP / STEP) + 1)]
    return time, [amplitude * math.sin(2 * math.pi * frequency * t + math.radians(shift_deg)) for t in time]


def write_table(folder, i_shift, q_shift, i_amplitude=1.0, q_amplitude=1.0):
    time, i = wave(i_shift, i_amplitude)
    _, q = wave(q_shift, q_amplitude)
    lines = ["time i_p i_n q_p q_n"]
    lines += [f"{t:.6e} {a / 2:.9f} {-a / 2:.9f} {b / 2 + 0.5:.9f} {-b / 2 + 0.5:.9f}" for t, a, b in zip(time, i, q)]
    (folder / "qcore.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("q_shift, expected", [(-90, 90.0), (90, -90.0), (-45, 45.0), (-135, 135.0)])
def test_phase_of_lead_against_lag(q_shift, expected):
    time, i = wave(0)
    _, q = wave(q_shift)
    assert qcore.phase(time, i, q) == pytest.approx(expected, abs=0.05)
    assert qcore.phase(time, q, i) == pytest.approx(-expected, abs=0.05)


def test_phase_near_half_turn_keeps_its_sign():
    time, i = wave(0)
    _, q = wave(-179)
    assert qcore.phase(time, i, q) == pytest.approx(179.0, abs=0.05)


def test_bench_figures(tmp_path):
    write_table(tmp_path, 30, -60, i_amplitude=1.0, q_amplitude=0.98)
    figures = qcore.bench_qcore(str(tmp_path))
    assert figures["phase_deg"] == pytest.approx(90.0, abs=0.05)
    assert figures["f_ghz"] == pytest.approx(2.4, rel=1e-4)
    assert figures["imbalance_pct"] == pytest.approx((1.0 / 0.98 - 1) * 100, abs=0.05)


def test_bench_with_q_leading_reads_negative(tmp_path):
    write_table(tmp_path, 0, 90)
    assert qcore.bench_qcore(str(tmp_path))["phase_deg"] == pytest.approx(-90.0, abs=0.05)


def test_missing_table_fails(tmp_path, capsys):
    assert qcore.main(["qcore", "--dir", str(tmp_path)]) != 0
    out = capsys.readouterr()
    assert "missing table" in out.err
    assert "phase_deg = 999" in out.out


def test_garbled_table_fails(tmp_path, capsys):
    write_table(tmp_path, 0, -90)
    text = (tmp_path / "qcore.dat").read_text().splitlines()
    text[100] = text[100].replace(" ", " x", 1)
    (tmp_path / "qcore.dat").write_text("\n".join(text) + "\n")
    assert qcore.main(["qcore", "--dir", str(tmp_path)]) != 0
    assert "qcore.dat:101" in capsys.readouterr().err


def test_too_few_cycles_fail():
    time, i = wave(0, frequency=0.2e9)
    _, q = wave(-90, frequency=0.2e9)
    with pytest.raises(qcore.MeasureError):
        qcore.phase(time, i, q)


def test_lag_at_another_frequency_fails():
    time, i = wave(0)
    _, q = wave(-90, frequency=2 * FREQUENCY)
    with pytest.raises(qcore.MeasureError, match="2 rising crossings"):
        qcore.phase(time, i, q)
