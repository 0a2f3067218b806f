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
    "V_push_0": 0.05, "V_push_1": 0.55, "V_push_2": 0.65, "V_push_3": 1.15,
    "C_push_0": -60e-15, "C_push_1": -35e-15, "C_push_2": -25e-15, "C_push_3": -35e-15,
    "Amp_fit": 1.5, "Amp_per_code": -0.02, "Amp_per_volt": 2.0,
    "Q_tank": 8.0, "G_loop": 2.8, "V_seed": 1e-3, "T_enable": 10e-9,
}


PROBE = model.PROBE_POINT + (0.55,)


def synthetic(parameters, vdd):
    """Frequencies and amplitudes that the model itself gives at the fitting points."""
    return {point: (model.frequency(parameters, *point), model.amplitude(parameters, point[0], point[2]))
            for point in model.fitted_points(vdd)}


# tank

def test_known_tank():
    # 1.2 nH and 3.42 pF at code 7 with the varactors at the middle of their curve
    parameters = dict(KNOWN, V_var_mid=0.6)
    assert model.capacitance(parameters, 7, 0.6) == pytest.approx(3.42e-12, rel=1e-12, abs=0)
    assert model.frequency(parameters, 7, 0.6, 0.55) == pytest.approx(2.484371e9, rel=1e-6)


def test_frequency_falls_with_code_and_rises_with_vtune():
    assert model.frequency(KNOWN, 7, 0.6, 0.55) < model.frequency(KNOWN, 0, 0.6, 0.55)
    assert model.frequency(KNOWN, 3, 1.1, 0.55) > model.frequency(KNOWN, 3, 0.1, 0.55)


def test_pushing_at_a_knot_is_its_own_value():
    # 35 fF/V off the tank at Vtune 0.55 V for 0.05 V above VDD_fit
    assert model.supply_capacitance(KNOWN, 0.55) == pytest.approx(-35e-15, rel=1e-12, abs=0)
    tank = model.capacitance(KNOWN, 3, 0.55)
    ratio = model.frequency(KNOWN, 3, 0.55, 0.6) / model.frequency(KNOWN, 3, 0.55, 0.55)
    assert ratio == pytest.approx(math.sqrt(tank / (tank - 1.75e-15)), rel=1e-12)


def test_pushing_is_straight_between_knots_and_beyond_them():
    # halfway between the knots at 0.55 and 0.65 V, and a fifth of a segment beyond each end
    assert model.supply_capacitance(KNOWN, 0.6) == pytest.approx(-30e-15, rel=1e-12, abs=0)
    assert model.supply_capacitance(KNOWN, 0.3) == pytest.approx(-47.5e-15, rel=1e-12, abs=0)
    assert model.supply_capacitance(KNOWN, 0.0) == pytest.approx(-62.5e-15, rel=1e-12, abs=0)
    assert model.supply_capacitance(KNOWN, 1.25) == pytest.approx(-37e-15, rel=1e-12, abs=0)
    assert model.frequency(KNOWN, 3, 0.6, 0.6) > model.frequency(KNOWN, 3, 0.6, 0.5)


def test_pushing_keeps_the_sign_of_a_knot():
    raised = dict(KNOWN, C_push_1=20e-15, C_push_2=20e-15)
    assert model.frequency(raised, 3, 0.6, 0.6) < model.frequency(raised, 3, 0.6, 0.5)


def test_codes_with_more_bank_capacitance_push_less():
    def pushing(code):
        return model.frequency(KNOWN, code, 0.65, 0.6) / model.frequency(KNOWN, code, 0.65, 0.5) - 1
    assert 0 < pushing(7) < pushing(0)
    assert pushing(7) / pushing(0) == pytest.approx(model.capacitance(KNOWN, 0, 0.65)
                                                    / model.capacitance(KNOWN, 7, 0.65), rel=1e-3)


# fit

@pytest.mark.parametrize("vdd", [0.5, 0.55, 0.6])
def test_fit_recovers_known_parameters(vdd):
    parameters = dict(KNOWN, VDD_fit=vdd)
    probe = model.PROBE_POINT + (vdd,)
    t90 = parameters["T_enable"] + model.growth_time(parameters, *probe)
    found = model.fit(synthetic(parameters, vdd), vdd, parameters["L_diff"], parameters["Q_tank"],
                      parameters["G_loop"], t90, probe)
    for name, value in parameters.items():
        assert found[name] == pytest.approx(value, rel=1e-4, abs=1e-6 * abs(value) + 1e-18), name


def test_fit_does_not_depend_on_the_order_of_runs():
    runs = synthetic(KNOWN, 0.55)
    shuffled = list(runs.items())
    random.Random(7).shuffle(shuffled)
    forward = model.fit(runs, 0.55, 1.2e-9, 8.0, 2.8, 20e-9, PROBE)
    backward = model.fit(dict(reversed(list(runs.items()))), 0.55, 1.2e-9, 8.0, 2.8, 20e-9, PROBE)
    mixed = model.fit(dict(shuffled), 0.55, 1.2e-9, 8.0, 2.8, 20e-9, PROBE)
    for name in forward:
        assert backward[name] == pytest.approx(forward[name], rel=1e-9, abs=0)
        assert mixed[name] == pytest.approx(forward[name], rel=1e-9, abs=0)


def test_fit_fails_on_a_missing_run():
    runs = synthetic(KNOWN, 0.55)
    code, vtune = model.PUSHING_POINTS[-1]
    del runs[(code, vtune, 0.6)]
    with pytest.raises(MeasureError):
        model.fit(runs, 0.55, 1.2e-9, 8.0, 2.8, 20e-9, PROBE)


def test_fit_fails_on_a_garbled_frequency():
    runs = synthetic(KNOWN, 0.55)
    code, vtune = model.TANK_POINTS[-1]
    runs[(code, vtune, 0.55)] = (float("nan"), 1.5)
    with pytest.raises(MeasureError):
        model.fit(runs, 0.55, 1.2e-9, 8.0, 2.8, 20e-9, PROBE)


def test_capacitance_fit_needs_four_vtune_values():
    runs = {(code, vtune): model.capacitance(KNOWN, code, vtune) for code in range(8) for vtune in (0.35, 0.85)}
    with pytest.raises(MeasureError):
        model.fit_capacitance(runs)


def test_pushing_fit_needs_a_run_at_each_knot():
    slopes = {(code, vtune): model.supply_capacitance(KNOWN, vtune) for code, vtune in model.PUSHING_POINTS}
    assert model.fit_pushing(slopes)["C_push_2"] == pytest.approx(-25e-15, rel=1e-12, abs=0)
    del slopes[model.PUSHING_POINTS[1]]
    with pytest.raises(MeasureError):
        model.fit_pushing(slopes)
    slopes[(7, 0.05)] = -60e-15
    with pytest.raises(MeasureError):
        model.fit_pushing(slopes)


def test_a_loop_gain_under_one_gives_no_start_up():
    with pytest.raises(MeasureError):
        model.growth_time(dict(KNOWN, G_loop=0.9), 3, 0.35, 0.55)


def test_growth_time():
    # 1 mV to 0.9 x 1.5 V at (G - 1) pi f / Q
    rate = 1.8 * math.pi * model.frequency(KNOWN, 3, 0.35, 0.55) / 8.0
    assert model.growth_time(KNOWN, 3, 0.35, 0.55) == pytest.approx(math.log(1350) / rate, rel=1e-12, abs=0)


# points

@pytest.mark.parametrize("vdd", [0.5, 0.55, 0.6])
def test_fitted_and_compared_points_are_disjoint(vdd):
    fitting, compared = set(model.fitted_points(vdd)), set(model.compared_points(vdd))
    assert not fitting & compared
    assert {(code, vtune) for code, vtune, supply in compared if supply == vdd} >= \
        {(code, vtune) for code in range(8) for vtune in (0.1, 0.6, 1.1)}
    assert {(code, vtune, supply) for code, vtune, supply in compared} >= \
        {(code, vtune, supply) for code in (0, 3, 7) for vtune in (0.1, 0.6, 1.1) for supply in (0.5, 0.6)}


@pytest.mark.parametrize("vdd", [0.5, 0.55, 0.6])
def test_no_point_is_listed_twice(vdd):
    for points in (model.fitted_points(vdd), model.compared_points(vdd)):
        assert len(points) == len(set(points))
    assert model.normal(model.PROBE_POINT + (vdd,)) not in model.fitted_points(vdd) + model.compared_points(vdd)


def test_fitting_runs_avoid_the_compared_vtune():
    for vdd in (0.5, 0.55, 0.6):
        for code, vtune, supply in model.fitted_points(vdd):
            assert vtune not in (0.1, 0.6, 1.1)
            if supply != vdd:
                assert (code, vtune) in model.PUSHING_POINTS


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


# supply pushing

def steps_of(low, high):
    return {(code, vtune, 0.5): low for code in (0, 3, 7) for vtune in (0.1, 0.6, 1.1)} | \
        {(code, vtune, 0.6): high for code in (0, 3, 7) for vtune in (0.1, 0.6, 1.1)}


def test_supply_steps_of_known_runs():
    steps = model.supply_steps(steps_of(2.40e9, 2.41e9))
    assert set(steps) == {(code, vtune) for code in (0, 3, 7) for vtune in (0.1, 0.6, 1.1)}
    assert all(step == pytest.approx(10e6) for step in steps.values())
    assert all(step == pytest.approx(-10e6) for step in model.supply_steps(steps_of(2.41e9, 2.40e9)).values())


@pytest.mark.parametrize("end", [(3, 0.6, 0.5), (7, 1.1, 0.6)])
def test_supply_steps_fail_on_a_missing_end(end):
    runs = steps_of(2.40e9, 2.41e9)
    del runs[end]
    with pytest.raises(MeasureError):
        model.supply_steps(runs)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), 0.0])
def test_supply_steps_fail_on_a_garbled_frequency(value):
    runs = steps_of(2.40e9, 2.41e9)
    runs[(0, 0.1, 0.6)] = value
    with pytest.raises(MeasureError):
        model.supply_steps(runs)


@pytest.mark.parametrize("model_step, expected", [
    (11e6, 0.5),     # 1 MHz off a 10 MHz step, 2 MHz allowed
    (9e6, 0.5),
    (20e6, 5.0),     # twice the step
    (5e6, 2.5),      # half the step
    (-10e6, 10.0),   # sign swapped
])
def test_pushing_error_of_known_steps(model_step, expected):
    ratio, point = model.pushing_error({(3, 0.6): 10e6}, {(3, 0.6): model_step})
    assert ratio == pytest.approx(expected, rel=1e-12)
    assert point == (3, 0.6)


def test_pushing_error_is_taken_over_the_transistor_step():
    assert model.pushing_error({(3, 0.6): 10e6}, {(3, 0.6): 12e6})[0] == pytest.approx(1.0)
    assert model.pushing_error({(3, 0.6): 12e6}, {(3, 0.6): 10e6})[0] == pytest.approx(2 / 2.4)


def test_pushing_error_has_a_floor_of_half_a_megahertz():
    # 20% of 1 MHz is under the floor, so 0.3 MHz counts against 0.5 MHz
    assert model.pushing_error({(7, 1.1): 1e6}, {(7, 1.1): 1.3e6})[0] == pytest.approx(0.6)
    assert model.pushing_error({(7, 1.1): -1e6}, {(7, 1.1): -0.7e6})[0] == pytest.approx(0.6)


def test_pushing_error_picks_the_worst_point_in_either_order():
    transistor = {(0, 0.1): 10e6, (7, 1.1): 5e6}
    ratio, point = model.pushing_error(transistor, {(0, 0.1): 11e6, (7, 1.1): 5.8e6})
    assert (ratio, point) == (pytest.approx(0.8), (7, 1.1))
    ratio, point = model.pushing_error(transistor, {(0, 0.1): 11.6e6, (7, 1.1): 5.5e6})
    assert (ratio, point) == (pytest.approx(0.8), (0, 0.1))


def test_pushing_error_fails_on_a_missing_point():
    with pytest.raises(MeasureError):
        model.pushing_error({(0, 0.1): 10e6, (7, 1.1): 5e6}, {(0, 0.1): 10e6})
    with pytest.raises(MeasureError):
        model.pushing_error({(0, 0.1): 10e6}, {(0, 0.1): 10e6, (7, 1.1): 5e6})
    with pytest.raises(MeasureError):
        model.pushing_error({}, {})


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_pushing_error_fails_on_a_garbled_step(value):
    with pytest.raises(MeasureError):
        model.pushing_error({(0, 0.1): 10e6, (7, 1.1): 5e6}, {(0, 0.1): 10e6, (7, 1.1): value})
    with pytest.raises(MeasureError):
        model.pushing_error({(0, 0.1): value, (7, 1.1): 5e6}, {(0, 0.1): 10e6, (7, 1.1): 5e6})


# model sweeps

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import sweep  # noqa: E402
import simulate  # noqa: E402


def straight_plane(kvco, bands=range(8)):
    return [{"band": band, "vtune": step / 100, "vdd": 0.55,
             "freq_hz": 2.6e9 - 50e6 * band + kvco * step / 100}
            for band in bands for step in range(121)]


def pushing_line(slope):
    return [{"band": band, "vtune": vtune, "vdd": step / 100,
             "freq_hz": 2.4e9 + slope * (1 + vtune) * (step / 100 - 0.55)}
            for band in (0, 3, 7) for vtune in (0.1, 0.6, 1.1) for step in range(45, 66)]


def test_sweep_summary_of_a_known_plane():
    figures = sweep.summary(straight_plane(80e6), pushing_line(70e6))
    assert figures["band3_kvco_min_mhz_v"] == pytest.approx(80)
    assert figures["band3_kvco_max_mhz_v"] == pytest.approx(80)
    assert figures["band7_low_ghz"] == pytest.approx(2.258)
    assert figures["band0_high_ghz"] == pytest.approx(2.688)
    # code n + 1 at 1.1 V over code n at 0.1 V: 80 MHz less 50 MHz
    assert figures["overlap_min_mhz"] == pytest.approx(30)
    assert figures["band3_vtune100mv_pushing_mhz_v"] == pytest.approx(77)
    assert figures["band3_vtune600mv_pushing_mhz_v"] == pytest.approx(112)
    assert figures["band7_vtune1100mv_pushing_mhz_v"] == pytest.approx(147)


def test_sweep_summary_keeps_the_sign_of_pushing():
    figures = sweep.summary(straight_plane(80e6), pushing_line(-40e6))
    assert figures["band0_vtune600mv_pushing_mhz_v"] == pytest.approx(-64)


def test_sweep_summary_fails_on_a_missing_band():
    with pytest.raises(simulate.ModelError):
        sweep.summary(straight_plane(80e6, bands=range(7)), pushing_line(70e6))


def test_sweep_summary_fails_on_a_missing_supply_end():
    with pytest.raises(simulate.ModelError):
        sweep.summary(straight_plane(80e6), [row for row in pushing_line(70e6) if row["vdd"] < 0.595])


def test_sweep_summary_fails_on_a_missing_pushing_vtune():
    with pytest.raises(simulate.ModelError):
        sweep.summary(straight_plane(80e6), [row for row in pushing_line(70e6) if row["vtune"] != 1.1])
