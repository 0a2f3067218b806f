import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import noise  # noqa: E402
import spice_run  # noqa: E402
from test_measure import STEP, tank, write_table  # noqa: E402

CARRIER = 2.44e9
PROBES = {"varactor": "varactor_line", "gate": "gate_line", "offnode": "offnode_line"}
LEVELS = {"varactor": 0.452, "gate": 0.685, "offnode": 0.747}
SENSITIVITY = {"varactor": 180e6, "gate": -35e6, "offnode": 12e6}
# each run moves its own line by 10 mV and one other line a little
MOVES = {"varactor": {"varactor": 10e-3, "gate": 1e-3},
         "gate": {"gate": 10e-3, "offnode": -2e-3},
         "offnode": {"offnode": -10e-3, "varactor": 0.5e-3}}


def kicked_columns(frequency, levels, stop=46e-9, early=None):
    """Tank at frequency with each level carrying a ripple of a tenth of it at twice the carrier.

    With early, the tank runs at 3 GHz and every level sits 10% higher until then.
    """
    switch = early or 0.0

    def phase(t):
        return 3e9 * t if t < switch else 3e9 * switch + frequency * (t - switch)

    time = [k * STEP for k in range(int(round(stop / STEP)) + 1)]
    columns = {"time": time, "tank_d": [1.2 * math.sin(2 * math.pi * phase(t)) for t in time]}
    for name, level in levels.items():
        columns[name] = [level * (1.1 if t < switch else 1.0) + 0.1 * level * math.sin(4 * math.pi * phase(t) + 0.7)
                         for t in time]
    return columns


def write_kicked(path, frequency, levels):
    columns = kicked_columns(frequency, levels)
    write_table(str(path), list(columns), list(columns.values()))


def stepped(sensitivity, moves, f0=CARRIER):
    base = (f0, dict(LEVELS))
    steps = {}
    for run, move in moves.items():
        level = {line: LEVELS[line] + move.get(line, 0.0) for line in LEVELS}
        steps[run] = (f0 + sum(sensitivity[line] * move.get(line, 0.0) for line in sensitivity), level)
    return base, steps


# kicked runs

def test_kicked_frequency_and_means_over_whole_cycles():
    levels = {"varactor_line": 0.452, "gate_line": -0.3}
    table = kicked_columns(CARRIER, levels, early=31e-9)
    frequency, means = measure.kicked(table, {"varactor": "varactor_line", "gate": "gate_line"})
    assert frequency == pytest.approx(CARRIER, rel=1e-5)

    # from 32 ns to the end, without whole cycles, the ripple leaves 0.14 mV
    assert means["varactor"] == pytest.approx(0.452, abs=10e-6)
    assert means["gate"] == pytest.approx(-0.3, abs=10e-6)


def test_kicked_needs_25_cycles():
    def table(period):
        time = [k * STEP for k in range(int(round(46e-9 / STEP)) + 1)]
        tank_d = [math.sin(2 * math.pi * (t - measure.KICK_START - 0.1 * period) / period) for t in time]
        return {"time": time, "tank_d": tank_d, "line": [0.5] * len(time)}

    # 26 rises after 32 ns at 0.55 ns, 25 at 0.57 ns
    frequency, _ = measure.kicked(table(0.55e-9), {"varactor": "line"})
    assert frequency == pytest.approx(1 / 0.55e-9, rel=1e-5)
    with pytest.raises(measure.MeasureError):
        measure.kicked(table(0.57e-9), {"varactor": "line"})


# sensitivities

def test_solve_with_a_row_swap():
    matrix = [[0.0, 2.0, 1.0], [3.0, -1.0, 2.0], [1.0, 4.0, -5.0]]
    expected = [1.5, -2.0, 0.25]
    vector = [sum(a * x for a, x in zip(row, expected)) for row in matrix]
    assert measure.solve(matrix, vector) == pytest.approx(expected, rel=1e-12)


def test_solve_singular_fails():
    with pytest.raises(measure.MeasureError):
        measure.solve([[1.0, 2.0, 3.0], [2.0, 4.0, 7.0], [3.0, 6.0, 10.0]], [1.0, 2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.solve([[0.0] * 3] * 3, [0.0] * 3)


def test_sensitivities_undo_the_coupling():
    base, steps = stepped(SENSITIVITY, MOVES)
    found = measure.sensitivities(base, steps, measure.LINES)
    for line, expected in SENSITIVITY.items():
        assert found[line] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("own, accepted", [(2.1e-3, True), (-2.1e-3, True), (49e-3, True),
                                           (1.9e-3, False), (-1.9e-3, False), (51e-3, False)])
def test_sensitivities_step_limits(own, accepted):
    moves = {line: dict(move) for line, move in MOVES.items()}
    moves["gate"]["gate"] = own
    base, steps = stepped(SENSITIVITY, moves)
    if accepted:
        assert measure.sensitivities(base, steps, measure.LINES)["gate"] == pytest.approx(-35e6, rel=1e-9)
    else:
        with pytest.raises(measure.MeasureError):
            measure.sensitivities(base, steps, measure.LINES)


# line shares

def test_line_share_of_a_known_line():
    share = measure.line_share(100e6, 10e-9)
    assert share == pytest.approx(10 * math.log10(0.5e-12), abs=1e-9)
    assert share == pytest.approx(-123.01, abs=0.005)
    assert measure.line_share(-100e6, 10e-9) == pytest.approx(share, abs=1e-9)
    assert measure.line_share(200e6, 10e-9) - share == pytest.approx(6.02, abs=0.005)
    assert share - measure.line_share(100e6, 10e-9, offset=2e6) == pytest.approx(6.02, abs=0.005)


def test_power_sum():
    assert measure.power_sum([-120.0, -120.0]) == pytest.approx(-116.99, abs=0.005)
    assert measure.power_sum([-100.0, -110.0]) == pytest.approx(-99.586, abs=0.001)
    assert measure.power_sum([-110.0, -100.0]) == pytest.approx(-99.586, abs=0.001)


def test_density_at_interpolates_in_log_frequency(tmp_path):
    write_table(str(tmp_path / "line_gate.dat"), ["frequency", "gate"],
                [[1e4, 1e5, 1e7, 1e8], [50e-9, 40e-9, 20e-9, 10e-9]])
    assert measure.density_at(str(tmp_path), "gate") == pytest.approx(30e-9, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.density_at(str(tmp_path), "varactor")


def test_transfer_is_complex_in_log_frequency():
    table = {"frequency": [10.0, 1e3, 1e5, 1e6],
             "varactor_re": [0.9, 0.8, 0.4, 0.1], "varactor_im": [0.0, -0.1, -0.3, -0.5],
             "gate_re": [0.0, 0.0, 0.2, -0.2], "gate_im": [0.0, 0.01, 0.05, 0.3]}
    found = measure.transfer(table, ("varactor", "gate"), 1e4)
    assert found["varactor"] == pytest.approx(complex(0.6, -0.2), abs=1e-12)
    assert found["gate"] == pytest.approx(complex(0.1, 0.03), abs=1e-12)
    assert measure.transfer(table, ("gate",), 1e6)["gate"] == pytest.approx(complex(-0.2, 0.3), abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.transfer(table, ("gate",), 2e6)


# synthesizer's lines

SUPPLY_LEVELS = {"vdd": 0.55, "vbuf": 1.8, "vtune": 0.6, "i_ref": 51e-6}
TANK_LINES = {"varactor": 200e6, "gate": -50e6, "offnode": 20e6}
# line: (source, column, step, dc sensitivity, transfer at 10 Hz, transfer at 1 MHz)
SUPPLY = {
    "vdd": ("vvdd", "vdd", 20e-3, 100e6, {"varactor": 0.05, "gate": 0.2, "offnode": 0.5}, {"varactor": 0.6j}),
    "vbuf": ("vvbuf", "vbuf", -50e-3, -40e6, {"gate": 0.5}, {"gate": 0.16j}),
    "iref": ("istep_iref", "i_ref", 2e-6, 2e12, {"offnode": 5e4}, {}),
    "vtune": ("vvtune", "vtune", 10e-3, 180e6, {"varactor": 0.9}, {"varactor": 0.5 - 0.5j}),
}
# direct parts 90 MHz/V, -15 MHz/V, 1 MHz/uA and zero, so at 1 MHz |90 + 120j|, |-15 - 8j|, 1 and
# |100 - 100j|
AT_OFFSET = {"vdd": 150e6, "vbuf": 17e6, "iref": 1e12, "vtune": 100e6 * math.sqrt(2)}


def write_supply(folder, small=None):
    os.makedirs(folder, exist_ok=True)
    write_kicked(os.path.join(folder, "supply_base.dat"), CARRIER, SUPPLY_LEVELS)
    frequencies = [10 ** (-3 + k / 3) for k in range(28)]
    for line, (source, name, step, sensitivity, slow, fast) in SUPPLY.items():
        if line == small:
            step = 0.5e-3 if name != "i_ref" else 0.1e-6
        levels = dict(SUPPLY_LEVELS, **{name: SUPPLY_LEVELS[name] + step})
        write_kicked(os.path.join(folder, f"supply_{line}.dat"), CARRIER + sensitivity * step, levels)

        # straight in log frequency from the value at 1 mHz to that at 1 MHz
        names, columns = ["frequency"], [frequencies]
        for tank_line in measure.LINES:
            low, high = complex(slow.get(tank_line, 0.0)), complex(fast.get(tank_line, 0.0))
            values = [low + (high - low) * math.log10(f / 1e-3) / 9 for f in frequencies]
            names += [f"{tank_line}_re", f"{tank_line}_im"]
            columns += [[v.real for v in values], [v.imag for v in values]]
        write_table(os.path.join(folder, f"transfer_{source}.dat"), names, columns)


def supply_expected(total):
    density = 1e6 * math.sqrt(2 * 10 ** ((total - 6) / 10))
    expected = {}
    for line, (_, name, _, sensitivity, _, _) in SUPPLY.items():
        at = AT_OFFSET[line]
        if name == "i_ref":
            expected.update({"iref_mhz_ua": sensitivity * 1e-12, "iref_offset_mhz_ua": at * 1e-12,
                             "iref_ripple_na": 2e-3 * 1e6 / at * 1e9, "iref_noise_pa": density / at * 1e12})
        else:
            expected.update({f"{line}_mhz_v": sensitivity * 1e-6, f"{line}_offset_mhz_v": at * 1e-6,
                             f"{line}_ripple_uv": 2e-3 * 1e6 / at * 1e6, f"{line}_noise_nv": density / at * 1e9})
    return expected


def test_supply_requirements_of_known_lines(tmp_path):
    write_supply(str(tmp_path))
    figures = measure.supply_requirements(str(tmp_path), -100.0, TANK_LINES)
    expected = supply_expected(-100.0)
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-4), name

    # by hand
    assert figures["vdd_offset_mhz_v"] == pytest.approx(150.0, rel=1e-4)
    assert figures["vdd_ripple_uv"] == pytest.approx(13.333, rel=1e-4)
    assert figures["vdd_noise_nv"] == pytest.approx(47.252, rel=1e-4)
    assert figures["vbuf_mhz_v"] == pytest.approx(-40.0, rel=1e-4)
    assert figures["vbuf_offset_mhz_v"] == pytest.approx(17.0, rel=1e-4)
    assert figures["iref_ripple_na"] == pytest.approx(2.0, rel=1e-4)
    assert figures["vtune_offset_mhz_v"] == pytest.approx(141.42, rel=1e-4)


@pytest.mark.parametrize("line", ["vdd", "iref"])
def test_supply_step_too_small_fails(tmp_path, line):
    write_supply(str(tmp_path), small=line)
    with pytest.raises(measure.MeasureError):
        measure.supply_requirements(str(tmp_path), -100.0, TANK_LINES)


# whole bench

STATES = {3: {"varactor": 120e6, "gate": -30e6, "offnode": 8e6}, 0: TANK_LINES}
DENSITY = {"varactor": 20e-9, "gate": 10e-9, "offnode": 30e-9}


def write_densities(folder, scale):
    for line, density in DENSITY.items():
        write_table(os.path.join(folder, f"line_{line}.dat"), ["frequency", line],
                    [[1e5, 1e6, 1e7], [2 * scale * density, scale * density, 0.5 * scale * density]])


def write_state(folder, sensitivity):
    os.makedirs(folder)
    frequencies = [1.8e9 + k * 5e6 for k in range(241)]
    z = tank(frequencies, 1 / 800, 0.0)
    write_table(os.path.join(folder, "admittance_off.dat"), ["frequency", "zr", "zi"],
                [frequencies, [v.real for v in z], [v.imag for v in z]])
    current = math.sqrt(2 * 4 * measure.BOLTZMANN * 300.15 / 800)
    write_table(os.path.join(folder, "noise.dat"), ["frequency", "in"], [frequencies, [current] * len(frequencies)])
    base, steps = stepped(sensitivity, MOVES)
    write_kicked(os.path.join(folder, "kicked_base.dat"), base[0],
                 {PROBES[line]: level for line, level in base[1].items()})
    for run, (frequency, levels) in steps.items():
        write_kicked(os.path.join(folder, f"kicked_{run}.dat"), frequency,
                     {PROBES[line]: level for line, level in levels.items()})
    write_densities(folder, 1.0)


@pytest.fixture(scope="module")
def bench_folder(tmp_path_factory):
    root = tmp_path_factory.mktemp("noise")
    for code, sensitivity in STATES.items():
        write_state(str(root / f"code{code}"), sensitivity)
    write_supply(str(root / "supply"))
    return root


def lines_dbc(sensitivity, scale):
    return 10 * math.log10(sum((sensitivity[line] * scale * DENSITY[line] / 1e6) ** 2 / 2 for line in DENSITY))


@pytest.mark.parametrize("worse, better", [(3, 0), (0, 3)])
def test_noise_bench_takes_the_worse_state(bench_folder, tmp_path, worse, better):
    folder = tmp_path / "noise"
    shutil.copytree(bench_folder, folder)
    write_densities(str(folder / f"code{better}"), 0.1)
    figures = measure.bench_noise(str(folder))

    for code, scale in ((worse, 1.0), (better, 0.1)):
        assert figures[f"varactor_mhz_v_code{code}"] == pytest.approx(STATES[code]["varactor"] * 1e-6, rel=1e-3)
        assert figures[f"lines_dbc_code{code}"] == pytest.approx(lines_dbc(STATES[code], scale), abs=0.01)
        tank_only = figures[f"pn_1mhz_dbc_code{code}"]
        total = 10 * math.log10(10 ** (tank_only / 10) + 10 ** (figures[f"lines_dbc_code{code}"] / 10))
        assert figures[f"total_dbc_code{code}"] == pytest.approx(total, abs=1e-6)
    assert figures[f"total_dbc_code{worse}"] > figures[f"total_dbc_code{better}"] + 3
    assert figures["pn_total_1mhz_dbc"] == figures[f"total_dbc_code{worse}"]
    assert figures["pn_lines_1mhz_dbc"] == figures[f"lines_dbc_code{worse}"]
    assert figures["lines_under_tank_db"] == pytest.approx(
        figures[f"pn_1mhz_dbc_code{worse}"] - figures[f"lines_dbc_code{worse}"], abs=1e-9)
    assert figures["pn_1mhz_dbc"] == figures["pn_1mhz_dbc_code3"]
    assert figures["clk_ghz_code0"] == pytest.approx(2.44, rel=1e-6)

    # the synthesizer's lines against code 0, its own total and its own sensitivities
    for name, value in supply_expected(figures["total_dbc_code0"]).items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name


@pytest.mark.parametrize("table", ["code3/line_gate.dat", "code3/noise.dat", "code0/kicked_offnode.dat",
                                   "code0/admittance_off.dat", "supply/transfer_vvtune.dat"])
def test_noise_bench_needs_every_table(bench_folder, tmp_path, capsys, table):
    folder = tmp_path / "noise"
    shutil.copytree(bench_folder, folder)
    os.remove(folder / table)
    assert measure.main(["noise", "--dir", str(folder)]) == 1
    assert "pn_total_1mhz_dbc = 999" in capsys.readouterr().out


# decks

TEMPLATE = """alcora phase noise estimate
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/alcora_vco.spice

.param code=3 vt=0.6 enabled=1 seed_ua=36000 cold=0
.include $ROOT/benches/fixture.inc
"""


def test_deck_takes_the_corner_and_the_code():
    text = spice_run.corner_deck(TEMPLATE, "/corner/header.spice", "/corner/netlist.spice", "/work", 7)
    assert text.splitlines() == [
        "alcora phase noise estimate",
        ".include /corner/header.spice",
        ".include /corner/netlist.spice",
        ".include /work/spice/alcora_vco.spice",
        "",
        ".param code=7 vt=0.6 enabled=1 seed_ua=36000 cold=0",
        ".include /work/benches/fixture.inc",
    ]


@pytest.mark.parametrize("name, source, code", noise.RUNS)
def test_deck_of_each_bench_deck(name, source, code):
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", source)) as handle:
        text = spice_run.corner_deck(handle.read(), "/corner/header.spice", "/corner/netlist.spice", "/work", code)
    assert f".param code={code} vt=0.6 enabled=1" in text
    assert "sky130_fd_sc_hd" not in text
    assert "$ROOT" not in text


@pytest.mark.parametrize("missing", [".include $PDK_ROOT", ".param code="])
def test_deck_without_its_lines_fails(missing):
    template = "\n".join(line for line in TEMPLATE.splitlines() if not line.startswith(missing))
    with pytest.raises(measure.MeasureError):
        spice_run.corner_deck(template, "/corner/header.spice", "/corner/netlist.spice", "/work", 0)


def test_deck_with_the_code_last_on_its_line():
    template = TEMPLATE.replace(" vt=0.6 enabled=1 seed_ua=36000 cold=0", "")
    text = spice_run.corner_deck(template, "/corner/header.spice", "/corner/netlist.spice", "/work", 0)
    assert ".param code=0\n.include /work/benches/fixture.inc\n" in text
