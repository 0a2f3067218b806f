import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import simulate  # noqa: E402
from simulate import ModelError  # noqa: E402

SIMULATORS = ("icarus", "verilator")

MODEL = {
    "L_diff": 1e-9,
    "Q_tank": 8.0,
    "C_fixed": 4e-12,
    "C_unit": 60e-15,
    "C_var_half": 0.15e-12,
    "V_var_mid": 0.65,
    "V_var_width": 0.35,
    "VDD_fit": 0.55,
    "V_push_0": 0.05,
    "V_push_1": 0.55,
    "V_push_2": 0.65,
    "V_push_3": 1.15,
    "C_push_0": -60e-15,
    "C_push_1": -35e-15,
    "C_push_2": -25e-15,
    "C_push_3": -35e-15,
    "Amp_fit": 1.5,
    "Amp_per_code": -0.02,
    "Amp_per_volt": 2.0,
    "G_loop": 2.8,
    "T_enable": 10e-9,
    "V_seed": 1e-3,
    "VDD_min": 0.45,
    "VBUF_min": 1.5,
}

# 1 / (2 pi sqrt(1 nH * 4 pF)), the tank at code 0 with the varactors mid-curve and vdd at VDD_fit
F_KNOWN = 2.5164606e9

KNOWN = (0, 0.65, 0.55, 1.8)
TOP_BAND = (7, 0.65, 0.55, 1.8)
SWEEP = [(3, vtune, 0.55, 1.8) for vtune in (0.1, 0.35, 0.65, 0.95, 1.2)]
PUSHING = [(3, vtune, vdd, 1.8) for vtune in (0.35, 0.85) for vdd in (0.5, 0.6)]
CORE_LOW = (3, 0.65, 0.40, 1.8)
BUFFER_LOW = (3, 0.65, 0.55, 1.2)
POINTS = [KNOWN, TOP_BAND] + SWEEP + PUSHING + [CORE_LOW, BUFFER_LOW]


class Bench:
    def __init__(self, command, folder, results):
        self.command = command
        self.folder = folder
        self.results = dict(zip(POINTS, results))


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    built = {}

    def bench(simulator):
        if simulator not in built:
            folder = tmp_path_factory.mktemp(simulator)
            command = simulate.build(simulator, MODEL, folder)
            built[simulator] = Bench(command, folder, simulate.execute(command, POINTS, folder))
        return built[simulator]
    return bench


def relative(value, expected):
    return abs(value - expected) / abs(expected)


# frequency

@pytest.mark.parametrize("simulator", SIMULATORS)
def test_known_tank(benches, simulator):
    result = benches(simulator).results[KNOWN]
    assert relative(result["freq_hz"], F_KNOWN) < 1e-4
    assert relative(result["freq_clk_hz"], F_KNOWN) < 1e-4


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_band_lowers_frequency(benches, simulator):
    results = benches(simulator).results
    expected = F_KNOWN * math.sqrt(4e-12 / (4e-12 + 7 * 60e-15))
    assert results[TOP_BAND]["freq_hz"] < results[KNOWN]["freq_hz"]
    assert relative(results[TOP_BAND]["freq_hz"], expected) < 1e-4
    assert relative(results[TOP_BAND]["freq_clk_hz"], expected) < 1e-4


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_frequency_rises_with_vtune(benches, simulator):
    results = benches(simulator).results
    frequencies = [results[point]["freq_hz"] for point in SWEEP]
    assert all(low < high for low, high in zip(frequencies, frequencies[1:]))


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_pushing_follows_its_knots(benches, simulator):
    results = benches(simulator).results
    # 0.35 V lies 0.6 of the way from the first knot to the second, 0.85 V 0.4 of the way
    # from the third to the fourth
    for vtune, per_volt in ((0.35, -45e-15), (0.85, -29e-15)):
        shape = math.tanh((0.65 - vtune) / 0.35)
        tank = 4e-12 + 3 * 60e-15 + 0.15e-12 * shape
        low = results[(3, vtune, 0.5, 1.8)]["freq_hz"]
        high = results[(3, vtune, 0.6, 1.8)]["freq_hz"]
        assert (high > low) == (per_volt < 0)
        assert high / low == pytest.approx(math.sqrt((tank - 0.05 * per_volt) / (tank + 0.05 * per_volt)), rel=1e-9)


# start-up

@pytest.mark.parametrize("simulator", SIMULATORS)
def test_start_up_delay(benches, simulator):
    result = benches(simulator).results[KNOWN]
    amplitude = 1.5 - 0.02 * (0 - 3)
    sigma = (2.8 - 1) * math.pi * F_KNOWN / 8.0
    expected = 10e-9 + math.log(0.9 * amplitude / 1e-3) / sigma

    assert result["amp_v"] == pytest.approx(amplitude, rel=1e-6)
    assert relative(result["t_start_s"], expected) < 0.01
    # edges land on the 1 fs grid
    assert result["t_start_s"] - 1e-15 <= result["t_start_clk_s"]
    assert result["t_start_clk_s"] < result["t_start_s"] + 1 / F_KNOWN


# a start past the testbench's 1 us wait is seen only through the timeout's allowance of twice t_start
@pytest.mark.parametrize("simulator", SIMULATORS)
def test_slow_start_is_waited_for(tmp_path, simulator):
    result, = simulate.run(simulator, dict(MODEL, G_loop=1.005), [KNOWN], tmp_path)
    assert result["t_start_s"] > 1e-6
    assert result["t_start_s"] - 1e-15 <= result["t_start_clk_s"] < result["t_start_s"] + 1 / F_KNOWN
    assert relative(result["freq_clk_hz"], F_KNOWN) < 1e-4


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("point", (CORE_LOW, BUFFER_LOW))
def test_low_supply_holds_off(benches, simulator, point):
    result = benches(simulator).results[point]
    assert result["amp_v"] == 0.0
    assert result["freq_clk_hz"] == 0.0
    assert result["freq_hz"] > 0.0


def test_simulators_agree(benches):
    icarus = benches("icarus").results
    verilator = benches("verilator").results
    for point in POINTS:
        assert relative(verilator[point]["freq_hz"], icarus[point]["freq_hz"]) < 1e-6
        assert verilator[point]["t_start_clk_s"] == icarus[point]["t_start_clk_s"]


# errors

def test_missing_parameter(tmp_path):
    parameters = dict(MODEL)
    del parameters["G_loop"]
    with pytest.raises(ModelError, match="G_loop"):
        simulate.run("icarus", parameters, [KNOWN], tmp_path)


def test_unknown_parameter(tmp_path):
    with pytest.raises(ModelError, match="Q_loaded"):
        simulate.run("icarus", dict(MODEL, Q_loaded=8.0), [KNOWN], tmp_path)


@pytest.mark.parametrize("point", [(8, 0.6, 0.55, 1.8), (3, "low", 0.55, 1.8), (3, 0.6, 0.55)])
def test_bad_point(benches, point):
    bench = benches("icarus")
    with pytest.raises(ModelError):
        simulate.execute(bench.command, [point], bench.folder)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("text", ["3 0.6 0.55 1.8\n3 0.6 high 1.8\n", "3 0.6 0.55 1.8 1.8\n",
                                  "9 0.6 0.55 1.8\n", "3 0.6 0.55 1.8" + " " * 1100 + "\n", "\n", None])
def test_testbench_rejects_points(benches, tmp_path, simulator, text):
    points_path = tmp_path / "points.txt"
    if text is not None:
        points_path.write_text(text)
    with pytest.raises(ModelError, match="exited"):
        simulate.launch(benches(simulator).command, points_path, tmp_path / "results.txt",
                        tmp_path)


BAD_RESULTS = [
    None,
    "",
    "0 6.5e-01 5.5e-01 1.8e+00 2.5e+09\n",
    "0 6.5e-01 5.5e-01 1.8e+00 2.5e+09 2.5e+09 1.5 1.3e-08 x\n",
    "1 6.5e-01 5.5e-01 1.8e+00 2.5e+09 2.5e+09 1.5 1.3e-08 1.3e-08\n",
]


@pytest.mark.parametrize("text", BAD_RESULTS)
def test_bad_results(tmp_path, text):
    results_path = tmp_path / "results.txt"
    if text is not None:
        results_path.write_text(text)
    with pytest.raises(ModelError):
        simulate.read_results(results_path, [KNOWN])
