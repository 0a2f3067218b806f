import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import balance  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SMALL = os.path.join(CASES, "core_balance.spice")
GARBLED = os.path.join(CASES, "core_balance_garbled.spice")


def swapped(path, tmp_path):
    """The same extraction with every _p net renamed _n and the other way round."""
    with open(path) as handle:
        text = handle.read()
    text = text.replace("_p", "_x").replace("_n", "_p").replace("_x", "_n")
    target = tmp_path / "swapped.spice"
    target.write_text(text)
    return str(target)


def rows(path):
    totals, across = balance.balance(balance.rename(balance.read(path)))
    return {row[0]: row for row in totals}, {(row[0], row[1]): row for row in across}


def test_totals_and_couplings():
    totals, across = rows(SMALL)
    tank = totals["tank_p"]
    assert tank[2:5] == pytest.approx((37.0, 39.0, 20.0))
    assert tank[5] == pytest.approx(2 / 38 * 100)
    assert totals["src_p"][2:4] == pytest.approx((6.0, 8.0))
    assert totals["gate_p"][2:4] == pytest.approx((5.0, 5.0))
    assert totals["var_p"][5] == 0
    crossed = across[(("tank_p", "src_n"), ("tank_n", "src_p"))]
    assert crossed[2:4] == pytest.approx((3.0, 1.0))
    assert crossed[4] == pytest.approx(-100.0)


def test_flattened_names_are_found():
    couplings = balance.rename(balance.read(SMALL))
    assert ("gate_p", "vss") in couplings
    assert not any(name.startswith("xcore") for key in couplings for name in key)


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_worst_in_either_order(order, tmp_path):
    path = SMALL if order == "as written" else swapped(SMALL, tmp_path)
    totals, across = balance.balance(balance.rename(balance.read(path)))
    for candidates in (totals, totals[::-1]):
        worst_total, worst_coupling = balance.worst(candidates, across[::-1])
        assert worst_total[0] == "src_p"
        assert abs(worst_total[5]) == pytest.approx(2 / 7 * 100)
    assert {worst_coupling[0], worst_coupling[1]} == {("tank_p", "src_n"), ("tank_n", "src_p")}
    assert abs(worst_coupling[3] - worst_coupling[2]) == pytest.approx(2.0)


def test_report_names_its_command(tmp_path):
    output = tmp_path / "balance.rst"
    assert balance.main([SMALL, str(output)]) == 0
    first = output.read_text().splitlines()[0]
    assert first.startswith(".. written by layout/balance.py")
    assert SMALL in first


def test_garbled_input_fails(tmp_path, capsys):
    output = tmp_path / "balance.rst"
    assert balance.main([GARBLED, str(output)]) != 0
    assert "core_balance_garbled.spice:4" in capsys.readouterr().err
    assert not output.exists()


def test_missing_file_fails(tmp_path, capsys):
    assert balance.main([str(tmp_path / "none.spice"), str(tmp_path / "balance.rst")]) != 0
    assert "cannot read" in capsys.readouterr().err


def test_missing_net_fails(tmp_path, capsys):
    path = tmp_path / "partial.spice"
    path.write_text(".subckt alcora_core tank_p tank_n vss\nC0 tank_p vss 1f\nC1 tank_n vss 1f\n.ends\n")
    assert balance.main([str(path), str(tmp_path / "balance.rst")]) != 0
    assert "no net" in capsys.readouterr().err


# the pair: every net of QUADRATURE to vss, and a few couplings that differ between I and Q
PAIR = """.subckt alcora_qcore i_tank_p i_tank_n q_tank_p q_tank_n vss
C0 i_tank_p vss 30f
C1 q_tank_p vss 33f
C2 i_tank_n vss 30f
C3 q_tank_n vss 30f
C4 i_src_p vss 1f
C5 q_src_p vss 1f
C6 i_src_n vss 1f
C7 q_src_n vss 1f
C8 i_gate_p vss 5f
C9 q_gate_p vss 5f
C10 i_gate_n vss 5f
C11 q_gate_n vss 5f
C12 couple_ip vss 1f
C13 couple_qp vss 1f
C14 couple_in vss 1f
C15 couple_qn vss 1f
C16 xcore_i_var_p vss 2f
C17 xcore_q_var_p vss 2f
C18 xcore_i_var_n vss 2f
C19 xcore_q_var_n vss 2f
C20 i_tank_p i_gate_n 2f
C21 q_tank_p q_gate_n 3.5f
C22 i_gate_p q_gate_n 1f
C23 q_gate_p i_gate_p 0.25f
C24 i_tank_p q_tank_p 0.5f
.ends
"""


def pair_rows(tmp_path, text=PAIR):
    path = tmp_path / "pair.spice"
    path.write_text(text)
    totals, within, across = balance.pair_balance(balance.rename_pair(balance.read(str(path))))
    return {row[0]: row for row in totals}, {row[0]: row for row in within}, {row[0]: row for row in across}


def test_pair_totals_and_couplings(tmp_path):
    totals, within, across = pair_rows(tmp_path)
    tank = totals["i_tank_p"]
    assert tank[1] == "q_tank_p"
    assert tank[2:5] == pytest.approx((32.5, 37.0, 0.5))
    assert tank[5] == pytest.approx(4.5 / 34.75 * 100)
    assert totals["i_gate_p"][2:4] == pytest.approx((6.25, 5.25))
    assert totals["i_gate_n"][2:4] == pytest.approx((7.0, 9.5))
    assert totals["i_var_p"][2:4] == pytest.approx((2.0, 2.0))
    assert within[("i_tank_p", "i_gate_n")][1] == ("q_tank_p", "q_gate_n")
    assert within[("i_tank_p", "i_gate_n")][2:4] == pytest.approx((2.0, 3.5))
    crossed = across[("i_gate_p", "q_gate_n")]
    assert crossed[1] == ("q_gate_p", "i_gate_p")
    assert crossed[2:4] == pytest.approx((1.0, 0.25))
    assert across[("i_gate_p", "q_gate_p")][2:4] == pytest.approx((0.25, 0.0))


def test_quarter_turn_exchanges_q_polarity():
    assert balance.quarter_turn("i_tank_p") == "q_tank_p"
    assert balance.quarter_turn("q_tank_p") == "i_tank_n"
    assert balance.quarter_turn("q_gate_n") == "i_gate_p"
    assert balance.quarter_turn("couple_in") == "couple_qn"
    assert balance.quarter_turn("couple_qp") == "couple_in"
    assert balance.quarter_turn("q_var_n") == "i_var_p"
    with pytest.raises(balance.ParseError):
        balance.quarter_turn("vss")


@pytest.mark.parametrize("order", [1, -1])
def test_pair_worst_in_either_order(order, tmp_path):
    totals, within, across = pair_rows(tmp_path)
    couplings = (list(within.values()) + list(across.values()))[::order]
    worst_total, worst_coupling = balance.worst(list(totals.values())[::order], couplings)
    assert worst_total[0] == "i_gate_n"
    assert worst_total[5] == pytest.approx(2.5 / 8.25 * 100)
    assert worst_coupling[0] == ("i_tank_p", "i_gate_n")
    assert worst_coupling[3] - worst_coupling[2] == pytest.approx(1.5)


def test_pair_report_names_its_command(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(PAIR)
    output = tmp_path / "pair.rst"
    assert balance.main(["--pair", str(path), str(output)]) == 0
    text = output.read_text()
    assert text.splitlines()[0] == f".. written by layout/balance.py, run as: python3 layout/balance.py --pair {path} {output}"
    assert "i_tank_p   q_tank_p   32.50   37.00   0.50" in text


def test_pair_missing_net_fails(tmp_path, capsys):
    path = tmp_path / "pair.spice"
    path.write_text(PAIR.replace("couple_qn", "couple_x"))
    assert balance.main(["--pair", str(path), str(tmp_path / "pair.rst")]) != 0
    assert "no net couple_qn" in capsys.readouterr().err
    assert not (tmp_path / "pair.rst").exists()


def test_pair_garbled_input_fails(tmp_path, capsys):
    path = tmp_path / "pair.spice"
    path.write_text(PAIR.replace("C24 i_tank_p q_tank_p 0.5f", "C24 i_tank_p q_tank_p half"))
    assert balance.main(["--pair", str(path), str(tmp_path / "pair.rst")]) != 0
    assert "pair.spice:26" in capsys.readouterr().err


def test_pair_names_clash_fails(tmp_path, capsys):
    path = tmp_path / "pair.spice"
    path.write_text(PAIR.replace(".ends", "C25 i_var_p vss 1f\n.ends"))
    assert balance.main(["--pair", str(path), str(tmp_path / "pair.rst")]) != 0
    assert "both" in capsys.readouterr().err
