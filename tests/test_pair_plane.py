import importlib.util
import math
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("pair_plane", os.path.join(ROOT, "model", "pair_plane.py"))
pair_plane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pair_plane)

PAIR = {"C_fixed": 0.65e-12, "C_unit": 27e-15, "C_var_half": 27e-15, "V_var_mid": 0.53, "V_var_width": 0.46,
        "Amp_fit": 1.41, "Amp_per_code": -0.009, "L_diff": 6.28e-9, "F_offset": 0.024, "Phase_error": -0.1}
SINGLE = {"C_fixed": 0.59e-12, "C_unit": 27.6e-15, "C_var_half": 24e-15, "V_var_mid": 0.52, "V_var_width": 0.37,
          "Amp_fit": 1.5, "Amp_per_code": -0.013, "L_diff": 6.28e-9, "VDD_fit": 0.55, "Q_tank": 7.9,
          "C_push_0": -5e-14, "C_push_1": -3e-14, "C_push_2": -2e-14, "C_push_3": -3e-14}


def frequency(parameters, code, vtune, offset=0.0):
    shape = math.tanh((parameters["V_var_mid"] - vtune) / parameters["V_var_width"])
    capacitance = parameters["C_fixed"] + code * parameters["C_unit"] + parameters["C_var_half"] * shape
    return (1 + offset) / (2 * math.pi * math.sqrt(parameters["L_diff"] * capacitance))


@pytest.mark.parametrize("code, vtune", [(0, 0.1), (3, 0.6), (7, 1.1)])
def test_merged_plane_is_the_pairs(code, vtune):
    merged = pair_plane.plane(PAIR, SINGLE)
    assert frequency(merged, code, vtune) == pytest.approx(frequency(PAIR, code, vtune, PAIR["F_offset"]), rel=1e-12)
    # a missing offset would read 2.4% low, a squared one 2.4% high
    assert frequency(merged, code, vtune) / frequency(PAIR, code, vtune) == pytest.approx(1.024, rel=1e-9)


def test_single_core_keeps_what_the_pair_lacks_and_loses_its_pushing():
    merged = pair_plane.plane(PAIR, SINGLE)
    assert merged["Q_tank"] == SINGLE["Q_tank"]
    assert merged["VDD_fit"] == SINGLE["VDD_fit"]
    assert merged["Amp_fit"] == PAIR["Amp_fit"]
    assert all(merged[name] == 0.0 for name in pair_plane.PUSHING)
    assert "F_offset" not in merged or merged["F_offset"] == PAIR["F_offset"]


def test_missing_or_bad_parameters_fail():
    with pytest.raises(pair_plane.PlaneError):
        pair_plane.plane({k: v for k, v in PAIR.items() if k != "F_offset"}, SINGLE)
    with pytest.raises(pair_plane.PlaneError):
        pair_plane.plane(PAIR, {k: v for k, v in SINGLE.items() if k != "C_push_2"})
    with pytest.raises(pair_plane.PlaneError):
        pair_plane.plane(dict(PAIR, F_offset=2.4), SINGLE)


def test_files_round_trip_and_garbled_files_fail(tmp_path):
    pair, single, out = tmp_path / "pair.csv", tmp_path / "single.csv", tmp_path / "out.csv"
    pair.write_text("name,value\n" + "".join(f"{k},{v!r}\n" for k, v in PAIR.items()))
    single.write_text("name,value\n" + "".join(f"{k},{v!r}\n" for k, v in SINGLE.items()))
    assert pair_plane.main(["pair_plane.py", str(pair), str(single), str(out)]) == 0
    written = pair_plane.read(str(out))
    assert written["L_diff"] == pytest.approx(PAIR["L_diff"] / 1.024 ** 2, rel=1e-8)
    single.write_text("name,value\nC_fixed,lots\n")
    assert pair_plane.main(["pair_plane.py", str(pair), str(single), str(out)]) == 1
    assert pair_plane.main(["pair_plane.py", str(tmp_path / "none.csv"), str(single), str(out)]) == 1
    assert pair_plane.main(["pair_plane.py", str(pair)]) == 2
