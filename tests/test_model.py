import math
import os
import random
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

KNOWN = {
    "L_diff": 1.2e-9, "C_fixed": 3.0e-12, "C_unit": 60e-15, "C_var_half": 150e-15,
    "V_var_mid": 0.65, "V_var_width": 0.3, "VDD_fit": 0.55,
    "K_push_low": 0.03, "K_push_high": -0.01, "V_push_low": 0.35, "V_push_high": 0.85,
    "Amp_fit": 1.5, "Amp_per_code": -0.02, "Amp_per_volt": 2.0,
    "Q_tank": 8.0, "G_loop": 2.8, "V_seed": 1e-3, "T_enable": 10e-9,
}


def synthetic(parameters, vdd):
    """Frequencies and amplitudes that the model itself gives at the fitting points."""
    return {point: (model.frequency(parameters, *point), model.amplitude(parameters, point[0], point[2]))
            for point in model.fitted_points(vdd)}


# tank

def test_known_tank():
    # 1.2 nH and 3.42 pF at code 7 with the varactors at the middle of their curve
    parameters = dict(KNOWN, V_var_mid=0.6)
    assert model.capacitance(parameters, 7, 0.6) == pytest.approx(3.42e-12)
    assert model.frequency(parameters, 7, 0.6, 0.55) == pytest.approx(2.484371e9, rel=1e-6)


def test_frequency_falls_with_code_and_rises_with_vtune():
    assert model.frequency(KNOWN, 7, 0.6, 0.55) < model.frequency(KNOWN, 0, 0.6, 0.55)
    assert model.frequency(KNOWN, 3, 1.1, 0.55) > model.frequency(KNOWN, 3, 0.1, 0.55)


def test_pushing_follows_its_sign_and_vtune():
    centre = model.frequency(KNOWN, 3, 0.35, 0.55)
    assert model.frequency(KNOWN, 3, 0.35, 0.6) / centre - 1 == pytest.approx(0.03 * 0.05, rel=1e-9)
    assert model.frequency(KNOWN, 3, 0.85, 0.6) < model.frequency(KNOWN, 3, 0.85, 0.55)


# fit

@pytest.mark.parametrize("vdd", [0.5, 0.55, 0.6])
def test_fit_recovers_known_parameters(vdd):
    parameters = dict(KNOWN, VDD_fit=vdd)
    probe = (3, 0.35, vdd)
    t90 = parameters["T_enable"] + model.growth_time(parameters, *probe)
    found = model.fit(synthetic(parameters, vdd), vdd, parameters["L_diff"], parameters["Q_tank"],
                      parameters["G_loop"], t90, probe)
    for name, value in parameters.items():
        assert found[name] == pytest.approx(value, rel=1e-4, abs=1e-6 * abs(value) + 1e-18), name


def test_fit_does_not_depend_on_the_order_of_runs():
    runs = synthetic(KNOWN, 0.55)
    shuffled = list(runs.items())
    random.Random(7).shuffle(shuffled)
    forward = model.fit(runs, 0.55, 1.2e-9, 8.0, 2.8, 20e-9, (3, 0.35, 0.55))
    backward = model.fit(dict(reversed(list(runs.items()))), 0.55, 1.2e-9, 8.0, 2.8, 20e-9, (3, 0.35, 0.55))
    mixed = model.fit(dict(shuffled), 0.55, 1.2e-9, 8.0, 2.8, 20e-9, (3, 0.35, 0.55))
    for name in forward:
        assert backward[name] == pytest.approx(forward[name], rel=1e-9)
        assert mixed[name] == pytest.approx(forward[name], rel=1e-9)


def test_fit_fails_on_a_missing_run():
    runs = synthetic(KNOWN, 0.55)
    del runs[(3, 0.85, 0.6)]
    with pytest.raises(MeasureError):
        model.fit(runs, 0.55, 1.2e-9, 8.0, 2.8, 20e-9, (3, 0.35, 0.55))


def test_fit_fails_on_a_garbled_frequency():
    runs = synthetic(KNOWN, 0.55)
    runs[(7, 0.85, 0.55)] = (float("nan"), 1.5)
    with pytest.raises(MeasureError):
        model.fit(runs, 0.55, 1.2e-9, 8.0, 2.8, 20e-9, (3, 0.35, 0.55))


def test_capacitance_fit_needs_four_vtune_values():
    runs = {(code, vtune): model.frequency(KNOWN, code, vtune, 0.55) for code in range(8) for vtune in (0.35, 0.85)}
    with pytest.raises(MeasureError):
        model.fit_capacitance(runs, 1.2e-9)


def test_a_loop_gain_under_one_gives_no_start_up():
    with pytest.raises(MeasureError):
        model.growth_time(dict(KNOWN, G_loop=0.9), 3, 0.35, 0.55)


def test_growth_time():
    # 1 mV to 0.9 x 1.5 V at (G - 1) pi f / Q
    rate = 1.8 * math.pi * model.frequency(KNOWN, 3, 0.35, 0.55) / 8.0
    assert model.growth_time(KNOWN, 3, 0.35, 0.55) == pytest.approx(math.log(1350) / rate)


# points

@pytest.mark.parametrize("vdd", [0.5, 0.55, 0.6])
def test_fitted_and_compared_points_are_disjoint(vdd):
    fitting, compared = set(model.fitted_points(vdd)), set(model.compared_points(vdd))
    assert not fitting & compared
    assert {(code, vtune) for code, vtune, supply in compared if supply == vdd} >= \
        {(code, vtune) for code in range(8) for vtune in (0.1, 0.6, 1.1)}
    assert {(code, supply) for code, vtune, supply in compared if vtune == 0.6} >= \
        {(code, supply) for code in (0, 7) for supply in (0.5, 0.6)}


def test_pushing_runs_use_only_fitting_vtune():
    for code, vtune, supply in model.fitted_points(0.55):
        assert vtune not in (0.1, 0.6, 1.1)
        if supply != 0.55:
            assert code == 3


# comparison

def test_worst_error_picks_the_largest_magnitude_in_either_order():
    transistor = {(0, 0.1, 0.55): 2.5e9, (7, 1.1, 0.55): 2.3e9}
    found, point = model.worst_error(transistor, {(0, 0.1, 0.55): 2.525e9, (7, 1.1, 0.55): 2.2885e9})
    assert (found, point) == (pytest.approx(1.0), (0, 0.1, 0.55))
    found, point = model.worst_error(transistor, {(0, 0.1, 0.55): 2.4875e9, (7, 1.1, 0.55): 2.323e9})
    assert (found, point) == (pytest.approx(1.0), (7, 1.1, 0.55))


def test_worst_error_keeps_its_sign():
    transistor = {(0, 0.1, 0.55): 2.5e9, (7, 1.1, 0.55): 2.3e9}
    found, point = model.worst_error(transistor, {(0, 0.1, 0.55): 2.49e9, (7, 1.1, 0.55): 2.254e9})
    assert found == pytest.approx(-2.0) and point == (7, 1.1, 0.55)


def test_worst_error_fails_on_a_missing_point():
    with pytest.raises(MeasureError):
        model.worst_error({(0, 0.1, 0.55): 2.5e9, (7, 1.1, 0.55): 2.3e9}, {(0, 0.1, 0.55): 2.5e9})


# model sweeps

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import sweep  # noqa: E402
import simulate  # noqa: E402


def straight_plane(kvco, bands=range(8)):
    return [{"band": band, "vtune": step / 100, "vdd": 0.55,
             "freq_hz": 2.6e9 - 50e6 * band + kvco * step / 100}
            for band in bands for step in range(121)]


def pushing_line(slope):
    return [{"band": band, "vtune": 0.6, "vdd": step / 100, "freq_hz": 2.4e9 + slope * (step / 100 - 0.55)}
            for band in (0, 3, 7) for step in range(45, 66)]


def test_sweep_summary_of_a_known_plane():
    figures = sweep.summary(straight_plane(80e6), pushing_line(70e6))
    assert figures["band3_kvco_min_mhz_v"] == pytest.approx(80)
    assert figures["band3_kvco_max_mhz_v"] == pytest.approx(80)
    assert figures["band7_low_ghz"] == pytest.approx(2.258)
    assert figures["band0_high_ghz"] == pytest.approx(2.688)
    # code n + 1 at 1.1 V over code n at 0.1 V: 80 MHz less 50 MHz
    assert figures["overlap_min_mhz"] == pytest.approx(30)
    assert figures["band3_pushing_mhz_v"] == pytest.approx(70)


def test_sweep_summary_keeps_the_sign_of_pushing():
    assert sweep.summary(straight_plane(80e6), pushing_line(-40e6))["band0_pushing_mhz_v"] == pytest.approx(-40)


def test_sweep_summary_fails_on_a_missing_band():
    with pytest.raises(simulate.ModelError):
        sweep.summary(straight_plane(80e6, bands=range(7)), pushing_line(70e6))


def test_sweep_summary_fails_on_a_missing_supply_end():
    with pytest.raises(simulate.ModelError):
        sweep.summary(straight_plane(80e6), [row for row in pushing_line(70e6) if row["vdd"] < 0.595])
