import math
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import qmodel  # noqa: E402
import simulate  # noqa: E402
from measure import MeasureError  # noqa: E402
from simulate import ModelError  # noqa: E402

KNOWN = {
    "L_diff": 1.2e-9, "C_fixed": 3.0e-12, "C_unit": 60e-15, "C_var_half": 150e-15,
    "V_var_mid": 0.65, "V_var_width": 0.3, "F_offset": 0.025, "Phase_error": 1.5,
    "Amp_fit": 1.4, "Amp_per_code": -0.01, "T_start": 250e-9, "VDD_min": 0.45, "VBUF_min": 1.5,
}


def synthetic(parameters):
    """Runs of the pair at the fitting states as the model gives them, and the i core alone."""
    pair = {state: (qmodel.frequency(parameters, *state),
                    parameters["Amp_fit"] + parameters["Amp_per_code"] * (state[0] - 3),
                    90 + parameters["Phase_error"])
            for state in qmodel.FITTED}
    alone = pair[qmodel.ALONE][0] / (1 + parameters["F_offset"])
    return pair, alone


# frequency

def test_known_tank_and_offset():
    # 1.2 nH and 3.42 pF at code 7 with the varactors mid-curve give 2.484371 GHz, 2.5% above it
    parameters = dict(KNOWN, V_var_mid=0.6)
    assert qmodel.frequency(parameters, 7, 0.6) == pytest.approx(1.025 * 2.484371e9, rel=1e-6)


def test_offset_raises_the_pair_over_its_tanks():
    still = dict(KNOWN, F_offset=0.0)
    assert qmodel.frequency(KNOWN, 3, 0.6) / qmodel.frequency(still, 3, 0.6) == pytest.approx(1.025, rel=1e-12)


# fit

def test_fit_recovers_known_parameters():
    pair, alone = synthetic(KNOWN)
    fitted = qmodel.fit(pair, alone, KNOWN["L_diff"])
    assert fitted["F_offset"] == pytest.approx(0.025, rel=1e-9)
    assert fitted["Phase_error"] == pytest.approx(1.5, abs=1e-9)
    assert fitted["Amp_fit"] == pytest.approx(1.4, rel=1e-9)
    assert fitted["Amp_per_code"] == pytest.approx(-0.01, rel=1e-6)
    for name in ("C_fixed", "C_unit", "C_var_half", "V_var_mid", "V_var_width"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-3), name
    for state in qmodel.FITTED + qmodel.COMPARED:
        assert qmodel.frequency(fitted, *state) == pytest.approx(qmodel.frequency(KNOWN, *state), rel=1e-6)
    assert set(fitted) == set(simulate.PAIR.parameters)


def test_fit_does_not_depend_on_the_order_of_runs():
    pair, alone = synthetic(KNOWN)
    reversed_runs = dict(reversed(list(pair.items())))
    assert qmodel.fit(reversed_runs, alone, KNOWN["L_diff"]) == qmodel.fit(pair, alone, KNOWN["L_diff"])


def test_a_pair_below_its_tanks_gives_a_negative_offset():
    pair, alone = synthetic(dict(KNOWN, F_offset=-0.02))
    assert qmodel.fit(pair, alone, KNOWN["L_diff"])["F_offset"] == pytest.approx(-0.02, rel=1e-9)


def test_fit_fails_on_a_missing_run():
    pair, alone = synthetic(KNOWN)
    del pair[(7, 0.9)]
    with pytest.raises(MeasureError, match="no fitting run"):
        qmodel.fit(pair, alone, KNOWN["L_diff"])


@pytest.mark.parametrize("value", [math.nan, 0.0, -2.4e9])
def test_fit_fails_on_a_garbled_frequency(value):
    pair, alone = synthetic(KNOWN)
    pair[(0, 1.2)] = (value,) + pair[(0, 1.2)][1:]
    with pytest.raises(MeasureError):
        qmodel.fit(pair, alone, KNOWN["L_diff"])


@pytest.mark.parametrize("value", [math.nan, 0.0, None])
def test_fit_fails_without_the_core_alone(value):
    pair, _ = synthetic(KNOWN)
    with pytest.raises(MeasureError, match="alone"):
        qmodel.fit(pair, value, KNOWN["L_diff"])


def test_fitted_and_compared_states_are_disjoint():
    assert not set(qmodel.FITTED) & set(qmodel.COMPARED)
    assert qmodel.ALONE in qmodel.FITTED
    assert qmodel.ALONE not in qmodel.COMPARED
    assert len(set(qmodel.FITTED)) == len(qmodel.FITTED)
    assert len(set(qmodel.COMPARED)) == len(qmodel.COMPARED)


def test_runs_are_named_apart_and_one_is_alone():
    listed = qmodel.runs()
    assert len({name for name, *_ in listed}) == len(listed)
    assert [(code, vtune) for _, code, vtune, alone in listed if alone] == [qmodel.ALONE]
    assert len(listed) <= 8


# decks

@pytest.mark.parametrize("drawn", [False, True])
def test_deck_holds_the_q_tank_only_when_the_i_core_runs_alone(tmp_path, drawn):
    with open(os.path.join(ROOT, "benches", "qmodel.sp")) as handle:
        template = handle.read()
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt alcora_qcore a b\n.ends\n" if drawn else ".subckt alcora_bias a b\n.ends\n")
    chosen = qmodel.runs()
    text = qmodel.deck(template, chosen, "/corner/header.spice", str(cells), "/project")
    assert f".include /corner/header.spice\n.include {cells}" in text
    assert "$ROOT" not in text and "sky130_fd_sc_hd.spice" not in text
    # the drawn pair's extraction stands in for its schematic
    assert ("/project/spice/alcora_qcore.spice" in text) == (not drawn)
    assert "set num_threads=1" in text
    assert text.count("tran 16p 46n 0 16p") == len(chosen)
    blocks = text.split("alterparam code")[1:]
    for (name, _, _, alone), block in zip(chosen, blocks):
        assert f"wrdata {name}.dat" in block
        assert ("alterparam hold_ohm = 1\n" in block) == alone
        assert ("alterparam hold_ohm = 1e+12\n" in block) == (not alone)
        assert ("alterparam kick_q = 0\n" in block) == alone


# waveforms

STEP = 8e-12
STOP = 46e-9
VBUF = 1.8


def record(f_i=2.4e9, f_q=None, lag_deg=90.0, amplitude=1.4, q_amplitude=None):
    """Tanks as sines, Q behind I by lag_deg, and clocks that switch where each tank side rises."""
    f_q = f_q or f_i
    q_amplitude = amplitude if q_amplitude is None else q_amplitude
    time = [k * STEP for k in range(int(STOP / STEP) + 1)]
    table = {"time": time}
    i = [amplitude * math.sin(2 * math.pi * f_i * t) for t in time]
    q = [q_amplitude * math.sin(2 * math.pi * f_q * t - math.radians(lag_deg)) for t in time]
    table["i_tank_p"], table["i_tank_n"] = [v / 2 for v in i], [-v / 2 for v in i]
    table["q_tank_p"], table["q_tank_n"] = [v / 2 for v in q], [-v / 2 for v in q]
    for name, value in (("i", i), ("q", q)):
        table[f"clk_{name}_p"] = [VBUF if v > 0 else 0.0 for v in value]
        table[f"clk_{name}_n"] = [0.0 if v > 0 else VBUF for v in value]
    return table


@pytest.mark.parametrize("lag_deg", [90.0, 93.0, 86.0])
def test_pair_run_of_known_waveforms(lag_deg):
    frequency, amplitude, phase = qmodel.pair_run(record(lag_deg=lag_deg), "known", VBUF)
    assert frequency == pytest.approx(2.4e9, rel=1e-5)
    assert amplitude == pytest.approx(1.4, rel=0.01)
    # each clock edge lands on the 8 ps grid, about 7 degrees, but the mean over 30 edges does not
    assert phase == pytest.approx(lag_deg, abs=0.3)


def test_pair_run_refuses_a_q_that_leads():
    with pytest.raises(MeasureError, match="q leads"):
        qmodel.pair_run(record(lag_deg=-90.0), "swapped", VBUF)


def test_pair_run_refuses_unlocked_tanks():
    with pytest.raises(MeasureError, match="not locked"):
        qmodel.pair_run(record(f_q=2.41e9), "unlocked", VBUF)


def test_pair_run_fails_on_a_missing_clock():
    table = record()
    del table["clk_q_n"]
    with pytest.raises(MeasureError, match="clk_q_n"):
        qmodel.pair_run(table, "missing", VBUF)


def test_pair_run_fails_on_a_short_record():
    table = {name: values[:int(40e-9 / STEP)] for name, values in record().items()}
    with pytest.raises(MeasureError, match="cycles"):
        qmodel.pair_run(table, "short", VBUF)


def test_alone_run_of_a_held_q():
    assert qmodel.alone_run(record(f_i=2.35e9, q_amplitude=0.004), "alone") == pytest.approx(2.35e9, rel=1e-5)


def test_alone_run_refuses_a_q_that_still_swings():
    with pytest.raises(MeasureError, match="swings"):
        qmodel.alone_run(record(f_i=2.35e9, q_amplitude=0.5), "free")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_phase_picks_the_largest_in_either_order(order):
    transistor = {(5, 0.1): 89.8, (2, 1.1): 90.1}
    modelled = {(5, 0.1): 90.0, (2, 1.1): 90.6}
    pick = lambda values: dict(list(values.items())[::order])  # noqa: E731
    error, state = qmodel.worst_phase(pick(transistor), pick(modelled))
    assert error == pytest.approx(0.5)
    assert state == (2, 1.1)


def test_worst_phase_fails_on_a_missing_state():
    with pytest.raises(MeasureError):
        qmodel.worst_phase({(5, 0.1): 89.8, (2, 1.1): 90.1}, {(5, 0.1): 90.0})


# the model in both simulators

SIMULATORS = ("icarus", "verilator")
CODE3 = (3, 0.65, 0.55, 1.8)
CODE7 = (7, 0.65, 0.55, 1.8)
CORE_LOW = (3, 0.65, 0.40, 1.8)
BUFFER_LOW = (3, 0.65, 0.55, 1.2)
POINTS = [CODE3, CODE7, CORE_LOW, BUFFER_LOW]
# 1.025 / (2 pi sqrt(1.2 nH * 3.18 pF)), code 3 with the varactors mid-curve
F_CODE3 = 2.6408262e9


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    built = {}

    def results(simulator, **changes):
        key = (simulator, tuple(sorted(changes.items())))
        if key not in built:
            folder = tmp_path_factory.mktemp(simulator)
            rows = simulate.run(simulator, dict(KNOWN, **changes), POINTS, folder, simulate.PAIR)
            built[key] = dict(zip(POINTS, rows))
        return built[key]
    return results


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_model_frequency_of_a_known_tank(models, simulator):
    result = models(simulator)[CODE3]
    assert result["freq_hz"] == pytest.approx(F_CODE3, rel=1e-6)
    assert result["freq_clk_hz"] == pytest.approx(F_CODE3, rel=1e-5)
    assert models(simulator)[CODE7]["freq_hz"] == pytest.approx(
        F_CODE3 * math.sqrt(3.18e-12 / 3.42e-12), rel=1e-6)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("error", [1.5, -4.0])
def test_model_q_lags_i_by_a_quarter_and_the_error(models, simulator, error):
    result = models(simulator, Phase_error=error)[CODE3]
    assert result["phase_clk_deg"] == pytest.approx(90 + error, abs=1e-3)
    assert result["freq_clk_hz"] == pytest.approx(F_CODE3, rel=1e-5)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_model_starts_after_its_delay(models, simulator):
    result = models(simulator)[CODE3]
    assert result["t_start_s"] == pytest.approx(250e-9)
    assert 250e-9 - 1e-15 <= result["t_start_clk_s"] < 250e-9 + 1 / F_CODE3
    assert result["amp_v"] == pytest.approx(1.4)
    assert models(simulator)[CODE7]["amp_v"] == pytest.approx(1.36)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("point", [CORE_LOW, BUFFER_LOW])
def test_model_low_supply_holds_off(models, simulator, point):
    result = models(simulator)[point]
    assert result["freq_clk_hz"] == 0.0
    assert result["amp_v"] == 0.0
    assert result["freq_hz"] > 0.0


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_model_with_a_lag_past_the_half_period_never_starts(models, simulator):
    result = models(simulator, Phase_error=95.0)[CODE3]
    assert result["freq_clk_hz"] == 0.0
    assert result["amp_v"] == 0.0


def test_model_simulators_agree(models):
    for point in POINTS:
        icarus, verilator = models("icarus")[point], models("verilator")[point]
        assert verilator["freq_hz"] == pytest.approx(icarus["freq_hz"], rel=1e-9)
        assert verilator["phase_clk_deg"] == pytest.approx(icarus["phase_clk_deg"], abs=1e-6)


def test_model_refuses_the_single_parameters(tmp_path):
    with pytest.raises(ModelError, match="Q_tank"):
        simulate.run("icarus", dict(KNOWN, Q_tank=8.0), [CODE3], tmp_path, simulate.PAIR)
    parameters = dict(KNOWN)
    del parameters["F_offset"]
    with pytest.raises(ModelError, match="F_offset"):
        simulate.run("icarus", parameters, [CODE3], tmp_path, simulate.PAIR)


def test_model_results_need_every_output(tmp_path):
    path = tmp_path / "results.txt"
    # a line of the single's testbench, one field short
    path.write_text("3 6.5e-01 5.5e-01 1.8e+00 2.5e+09 2.5e+09 1.4 2.5e-07 2.5e-07\n")
    with pytest.raises(ModelError, match="fields"):
        simulate.read_results(path, [CODE3], simulate.PAIR.outputs)


# phase histogram's reader

sys.path.insert(0, os.path.join(ROOT, "doc"))
import qvco_histogram  # noqa: E402
from qvco_histogram import SampleError  # noqa: E402

SAMPLES = os.path.join(ROOT, "tests", "cases", "qvco_samples_slow")


@pytest.fixture
def run_copy(tmp_path):
    import shutil
    folder = tmp_path / "qvco_samples"
    shutil.copytree(SAMPLES, folder)
    return folder


def test_samples_of_a_known_run():
    corner, values, cells = qvco_histogram.samples(SAMPLES)
    assert corner == "slow"
    assert values == {1: 90.41, 2: 89.73, 3: 91.18, 4: 89.96, 10: 88.95}
    assert cells == ["alcora_core"]


def test_summary_of_known_samples():
    mean, sigma, worst, deviation = qvco_histogram.summary(qvco_histogram.samples(SAMPLES)[1])
    assert mean == pytest.approx(90.046)
    assert sigma == pytest.approx(0.7385, abs=1e-4)
    assert (worst, deviation) == (3, pytest.approx(1.18))


@pytest.mark.parametrize("values, expected", [({1: 91.5, 2: 88.9}, (1, 1.5)), ({1: 88.9, 2: 91.5}, (2, 1.5)),
                                              ({1: 90.2, 2: 87.0}, (2, -3.0)), ({1: 93.0, 2: 89.9}, (1, 3.0))])
def test_summary_picks_the_furthest_sample_in_either_order(values, expected):
    _, _, worst, deviation = qvco_histogram.summary(values)
    assert (worst, deviation) == (expected[0], pytest.approx(expected[1]))


def test_samples_read_a_command_bench_log(run_copy):
    sample = run_copy / "slow_sample_2"
    (sample / "post.log").rename(sample / "command.log")
    assert qvco_histogram.samples(str(run_copy))[1][2] == 89.73


def test_samples_of_a_schematic_run(run_copy):
    for sample in run_copy.glob("slow_sample_*"):
        (sample / "cells.spice").write_text("* The cells of bench qvco_samples\n* alcora_core\n")
    assert qvco_histogram.samples(str(run_copy))[2] == []


@pytest.mark.parametrize("text", ["phase_deg = 90.1x\n", "amp_imbalance_pct = 0.4\n",
                                  "phase_deg = 90.1\nphase_deg = 90.2\n", "phase_deg = nan\n", ""])
def test_samples_fail_on_a_garbled_log(run_copy, text):
    (run_copy / "slow_sample_3" / "post.log").write_text(text)
    with pytest.raises(SampleError, match="slow_sample_3"):
        qvco_histogram.samples(str(run_copy))


@pytest.mark.parametrize("name", ["post.log", "cells.spice"])
def test_samples_fail_on_a_missing_file(run_copy, name):
    (run_copy / "slow_sample_4" / name).unlink()
    with pytest.raises(SampleError, match="slow_sample_4"):
        qvco_histogram.samples(str(run_copy))


def test_samples_fail_on_mixed_netlists(run_copy):
    (run_copy / "slow_sample_1" / "cells.spice").write_text("* alcora_core\n")
    with pytest.raises(SampleError, match="different netlists"):
        qvco_histogram.samples(str(run_copy))


def test_samples_fail_on_two_corners(run_copy):
    import shutil
    shutil.copytree(run_copy / "slow_sample_1", run_copy / "fast_sample_1")
    with pytest.raises(SampleError, match="one corner"):
        qvco_histogram.samples(str(run_copy))


@pytest.mark.parametrize("made", [False, True])
def test_samples_fail_without_samples(tmp_path, made):
    folder = tmp_path / "empty"
    if made:
        (folder / "slow_vdd_0.45").mkdir(parents=True)
    with pytest.raises(SampleError):
        qvco_histogram.samples(str(folder))
