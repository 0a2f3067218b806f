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
