import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "rtl"))
import logic  # noqa: E402
import search  # noqa: E402
from logic import LogicError  # noqa: E402
from search import SearchError  # noqa: E402

TABLE_HEADER = "code,f_0v6_mhz,f_0v2_mhz,f_1v0_mhz\n"
TARGETS_HEADER = "table,target_mhz,bands,out_of_range,fb_clk,about\n"


def plane(step_mhz=50.0, reach_mhz=(30.0, 30.0)):
    """Eight codes falling by step_mhz from 2600 MHz, each reaching reach_mhz below and above."""
    rows = []
    for code in range(8):
        middle = 2600.0 - step_mhz * code
        rows.append((middle * 1e6, (middle - reach_mhz[0]) * 1e6, (middle + reach_mhz[1]) * 1e6))
    return rows


def write_table(folder, name, rows, text=None):
    path = os.path.join(folder, name + ".csv")
    with open(path, "w") as handle:
        handle.write(text if text is not None else "# test plane\n" + TABLE_HEADER + "".join(
            f"{code},{a / 1e6:.3f},{b / 1e6:.3f},{c / 1e6:.3f}\n" for code, (a, b, c) in enumerate(rows)))
    return path


def result(band=3, out_of_range=0, hold=0, rises=1, timed_out=0, search_us=7.0, rises_first=0,
           reset_ok=1, kind="search"):
    return {"kind": kind, "band": band, "out_of_range": out_of_range, "hold": hold,
            "rises_first": rises_first, "rises_second": rises, "rises": rises,
            "search_us": search_us, "timed_out": timed_out, "reset_ok": reset_ok}


# band tables

def test_table_known(tmp_path):
    path = write_table(tmp_path, "plane", plane())
    table = logic.read_table(path)
    assert len(table) == 8
    assert table[3] == pytest.approx((2450e6, 2420e6, 2480e6), abs=1.0)


def test_project_tt_table_holds_the_fit():
    table = logic.read_table(os.path.join(logic.TABLES, "tt.csv"))
    assert table[3] == pytest.approx((2454.667e6, 2415.773e6, 2483.992e6), abs=1.0)
    assert all(table[code][0] > table[code + 1][0] for code in range(7))


@pytest.mark.parametrize("text", [
    TABLE_HEADER + "".join(f"{code},2500,2480,2520\n" for code in range(7)),
    TABLE_HEADER + "".join(f"{code},2500,2480,2520\n" for code in (0, 1, 2, 3, 4, 5, 6, 6)),
    TABLE_HEADER + "".join(f"{code},2500,2480,2520\n" for code in range(7)) + "7,2500,x,2520\n",
    TABLE_HEADER + "".join(f"{code},2500,2480,2520\n" for code in range(7)) + "7,2500,2510,2520\n",
    TABLE_HEADER + "".join(f"{code},2500,2480,2520\n" for code in range(7)) + "8,2500,2480,2520\n",
    "code,f_mhz\n0,2500\n",
    "",
])
def test_table_garbled_fails(tmp_path, text):
    path = write_table(tmp_path, "bad", None, text)
    with pytest.raises(LogicError):
        logic.read_table(path)


def test_table_missing_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.read_table(os.path.join(tmp_path, "none.csv"))


def test_tables_need_tt(tmp_path):
    write_table(tmp_path, "slow", plane())
    with pytest.raises(LogicError):
        logic.read_tables(str(tmp_path))


# targets

def test_targets_known(tmp_path):
    path = os.path.join(tmp_path, "targets.csv")
    with open(path, "w") as handle:
        handle.write("# cases\n" + TARGETS_HEADER + "tt,2700.5,0,1,running,above\n"
                     "tt,2440,4 5,any,stopped,gap\ntt,2450,reach,0,running,inside\n")
    cases = logic.read_targets(path, {"tt": plane()})
    assert [item["target_hz"] for item in cases] == pytest.approx([2700.5e6, 2440e6, 2450e6])
    assert [item["bands"] for item in cases] == [(0,), (4, 5), "reach"]
    assert [item["out_of_range"] for item in cases] == [1, "any", 0]
    assert [item["stopped"] for item in cases] == [False, True, False]


@pytest.mark.parametrize("row", [
    "slow,2450,reach,0,running,no such table",
    "tt,2450,reach,0,halted,bad clock",
    "tt,,reach,0,running,no target",
    "tt,-5,reach,0,running,negative",
    "tt,2450,8,0,running,code outside",
    "tt,2450,near,0,running,bad bands",
    "tt,2450,reach,2,running,bad flag",
])
def test_targets_garbled_fail(tmp_path, row):
    path = os.path.join(tmp_path, "targets.csv")
    with open(path, "w") as handle:
        handle.write(TARGETS_HEADER + row + "\n")
    with pytest.raises(LogicError):
        logic.read_targets(path, {"tt": plane()})


def test_targets_missing_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.read_targets(os.path.join(tmp_path, "targets.csv"), {"tt": plane()})


def test_target_edges_known():
    # 2 f 128 / (16 x 32 MHz): 1220 at 2.44 GHz, and 1200.5 rounds up at 2.401 GHz
    assert logic.target_edges(2.44e9) == 1220
    assert logic.target_edges(2.401e9) == 1201
    assert logic.target_edges(2.4009e9) == 1200
    assert search.target_edges(2.44e9) == 1220
    assert search.target_edges(2.401e9) == 1201
    with pytest.raises(LogicError):
        logic.target_edges(8.2e9)


def test_overlap_edges_known():
    rows = plane()
    edges = logic.overlap_edges("plane", rows)
    assert len(edges) == 14
    # code 3 reaches down to 2420 MHz and code 4 up to 2430 MHz
    assert edges[6]["target_hz"] == pytest.approx(2420e6)
    assert edges[7]["target_hz"] == pytest.approx(2430e6)
    assert "overlap" in edges[6]["about"]
    gapped = logic.overlap_edges("gap", plane(step_mhz=80.0))
    assert "gap" in gapped[6]["about"]


# judging

def test_search_reaching_passes():
    rows = plane()
    expected = logic.case("plane", 2455e6)
    assert logic.judge_search(expected, result(band=3), rows) == []
    # within the table's rounding of the reach, and just outside it
    assert logic.judge_search(logic.case("plane", 2480e6 + 0.5), result(band=3), rows) == []
    assert logic.judge_search(logic.case("plane", 2480e6 + 5.0), result(band=3), rows)


def test_search_wrong_band_misses():
    rows = plane()
    # 2455 MHz lies only in code 3 (2420 to 2480 MHz) and code 2 (2470 to 2530 MHz) misses it
    reasons = logic.judge_search(logic.case("plane", 2455e6), result(band=2), rows)
    assert reasons and "band 2" in reasons[0]
    assert logic.judge_search(logic.case("plane", 2455e6), result(band=4), rows)


@pytest.mark.parametrize("changes", [
    {"rises": 2}, {"rises": 0}, {"timed_out": 1}, {"band": -1}, {"out_of_range": 1},
    {"out_of_range": -1}, {"hold": 1},
])
def test_search_faults_miss(changes):
    assert logic.judge_search(logic.case("plane", 2455e6), result(**changes), plane())


def test_search_listed_bands():
    expected = logic.case("plane", 2700e6, bands=(0,), out_of_range=1)
    assert logic.judge_search(expected, result(band=0, out_of_range=1), plane()) == []
    assert logic.judge_search(expected, result(band=1, out_of_range=1), plane())
    assert logic.judge_search(expected, result(band=0, out_of_range=0), plane())
    anything = logic.case("plane", 2700e6, bands="any", out_of_range="any")
    assert logic.judge_search(anything, result(band=6, out_of_range=1), plane()) == []


def test_restart_judged():
    rows = plane()
    assert logic.judge_restart(result(kind="reset"), rows, 2455e6) == []
    assert logic.judge_restart(result(kind="reset", reset_ok=0), rows, 2455e6)
    assert logic.judge_restart(result(kind="restart", rises_first=2), rows, 2455e6)
    assert logic.judge_restart(result(kind="restart", rises=2), rows, 2455e6)
    assert logic.judge_restart(result(kind="restart", band=2), rows, 2455e6)


# results

def test_result_line_known():
    parsed = logic.parse_result("reset 3 0 0 1 1 6.875000 0 1".split(), "line")
    assert parsed["band"] == 3 and parsed["rises_first"] == 1 and parsed["rises"] == 1
    assert parsed["search_us"] == pytest.approx(6.875)
    assert parsed["reset_ok"] == 1
    assert logic.parse_result(["unknowns", "2"], "line")["unknowns"] == 2
    assert logic.parse_result("search -1 -1 0 0 0 0.000000 1 1".split(), "line")["band"] == -1


@pytest.mark.parametrize("line", [
    "search 3 0 0 0 1 6.875 0", "search 3 0 0 0 1 x 0 1", "search 9 0 0 0 1 6.8 0 1",
    "search 3 0 0 0 1 nan 0 1", "search 3 0 0 0 1 6.8 2 1", "unknowns", "restart", "halt 1",
])
def test_result_line_garbled_fails(line):
    with pytest.raises(LogicError):
        logic.parse_result(line.split(), "line")


def test_results_file(tmp_path):
    path = os.path.join(tmp_path, "results.txt")
    expected = [("unknowns", None), ("bands", None), ("search", logic.case("tt", 2455e6))]
    with open(path, "w") as handle:
        handle.write("unknowns 0\nbands\nsearch 3 0 0 0 1 6.875000 0 1\n")
    results = logic.read_results(path, expected)
    assert [item["kind"] for item in results] == ["unknowns", "bands", "search"]
    with pytest.raises(LogicError):
        logic.read_results(path, expected[:2])
    with pytest.raises(LogicError):
        logic.read_results(path, [expected[1], expected[0], expected[2]])
    with pytest.raises(LogicError):
        logic.read_results(os.path.join(tmp_path, "none.txt"), expected)


# the code of plane() nearest the restarted searches' target
RESTART_BAND = round((2600.0 - logic.RESTART_SECOND_MHZ) / 50.0)


def complete_runs():
    expected = [("unknowns", None) for _ in logic.UNKNOWN_MODES]
    results = [{"kind": "unknowns", "unknowns": 0} for _ in logic.UNKNOWN_MODES]
    for kind in ("restart", "reset"):
        for delay in logic.RESTART_DELAYS_NS:
            expected.append((kind, delay))
            results.append(result(kind=kind, band=RESTART_BAND))
    return expected, results


def test_figures_count_and_pick_the_longest():
    rows = plane()
    tables = {"tt": rows, logic.RESTART_TABLE: plane()}
    first = (("search", logic.case("tt", 2455e6, about="nominal")), result(band=3, search_us=6.9))
    second = (("search", logic.case("tt", 2700e6, bands=(0,), out_of_range=1, about="above")),
              result(band=1, search_us=11.1))
    for order in ((first, second), (second, first)):
        expected, results = complete_runs()
        expected += [item[0] for item in order]
        results += [item[1] for item in order]
        figures, listed = logic.figures_from(tables, expected, results)
        assert figures["nominal_misses"] == 0
        assert figures["case_misses"] == 1
        assert figures["cases"] == 1
        assert figures["longest_search_us"] == pytest.approx(11.1)
        assert figures["restart_failures"] == 0
        assert len(listed) == 1 and "2700.000 MHz" in listed[0]


def test_figures_add_unknowns_and_restart_failures():
    expected, results = complete_runs()
    results[0]["unknowns"] = 2
    results[1]["unknowns"] = 1
    results[-1]["reset_ok"] = 0
    tables = {logic.RESTART_TABLE: plane()}
    figures, listed = logic.figures_from(tables, expected, results)
    assert figures["reset_unknowns"] == 3
    assert figures["restart_failures"] == 1
    assert len(listed) == 1 and listed[0].startswith("failure: reset")


def test_figures_incomplete_fail():
    expected, results = complete_runs()
    tables = {logic.RESTART_TABLE: plane()}
    with pytest.raises(LogicError):
        logic.figures_from(tables, expected[:-1], results[:-1])
    with pytest.raises(LogicError):
        logic.figures_from(tables, expected, results[:-1])


def test_bench_without_tables_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "TABLES", str(tmp_path / "none"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 1
    printed = capsys.readouterr().out
    assert "nominal_misses = 999" in printed
    assert "reset_unknowns = 999" in printed


def test_bench_with_a_broken_source_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module alcora_band_select (\n")
    monkeypatch.setattr(logic, "SOURCES", logic.SOURCES[:-1] + (str(broken),))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 1
    assert "restart_failures = 999" in capsys.readouterr().out


# model search driver

def linear(parameters, code, vtune, vdd):
    """2.6 GHz at code 0 and Vtune 0.6 V, 50 MHz lower a code, 100 MHz/V."""
    return 2.6e9 - 50e6 * code + 100e6 * (vtune - 0.6)


def search_row(target_hz, band, miss=0, **changes):
    low, high, vtune, margin = search.reach({}, band, target_hz, 0.55, linear)
    row = {"target_hz": target_hz, "target_edges": search.target_edges(target_hz), "band": band,
           "out_of_range": 0, "timed_out": 0, "search_us": 6.875, "low_hz": low, "high_hz": high,
           "vtune_v": vtune, "margin_v": margin, "miss": miss}
    row.update(changes)
    return row


def test_reach_known():
    # code 3 runs at 2450 MHz at 0.6 V: 2410 to 2490 MHz over 0.2 to 1.0 V
    low, high, vtune, margin = search.reach({}, 3, 2470e6, 0.55, linear)
    assert (low, high) == pytest.approx((2410e6, 2490e6))
    assert vtune == pytest.approx(0.8, abs=1e-9)
    assert margin == pytest.approx(0.2, abs=1e-9)
    # 10 MHz above the top is 0.1 V beyond 1.0 V
    assert search.reach({}, 3, 2500e6, 0.55, linear)[3] == pytest.approx(-0.1, abs=1e-9)
    assert search.reach({}, 3, 2405e6, 0.55, linear)[3] == pytest.approx(-0.05, abs=1e-9)


def test_rows_checked_against_the_model():
    rows = [search_row(2470e6, 3), search_row(2500e6, 3, miss=1)]
    search.check_rows(rows, {}, 0.55, linear, 32e6, 128)
    for changes in ({"miss": 1}, {"vtune_v": 0.81}, {"low_hz": 2411e6}, {"target_edges": 1236}):
        with pytest.raises(SearchError):
            search.check_rows([search_row(2470e6, 3, **changes)], {}, 0.55, linear, 32e6, 128)
    with pytest.raises(SearchError):
        search.check_rows([search_row(2500e6, 3, miss=0)], {}, 0.55, linear, 32e6, 128)
    # a time-out is a miss whatever the band
    search.check_rows([search_row(2470e6, 3, miss=1, timed_out=1)], {}, 0.55, linear, 32e6, 128)


def test_summary_picks_in_both_orders():
    tight = search_row(2415e6, 3, search_us=6.9)
    loose = search_row(2450e6, 3, search_us=11.1)
    for rows in ([tight, loose], [loose, tight]):
        figures = search.summary(rows)
        assert figures["search_margin_min_v"] == pytest.approx(0.05, abs=1e-9)
        assert figures["search_margin_worst_mhz"] == pytest.approx(2415)
        assert figures["search_longest_us"] == pytest.approx(11.1)
        assert figures["search_misses"] == 0
    assert search.summary([tight, search_row(2500e6, 3, miss=1)])["search_misses"] == 1
    with pytest.raises(SearchError):
        search.summary([])


def test_results_file_read(tmp_path):
    path = os.path.join(tmp_path, "results.txt")
    line = "2470000000.000 1235 3 0 0 6.875000 2410000000.000 2490000000.000 0.800000000 0.200000000 0\n"
    with open(path, "w") as handle:
        handle.write(line)
    rows = search.read_results(path, [2470e6])
    assert rows[0]["band"] == 3 and rows[0]["margin_v"] == pytest.approx(0.2)
    with pytest.raises(SearchError):
        search.read_results(path, [2471e6])
    with pytest.raises(SearchError):
        search.read_results(path, [2470e6, 2471e6])
    for bad in (line.replace(" 3 0 0 ", " 8 0 0 "), line.replace("6.875000", "x"),
                line.rsplit(" ", 1)[0] + "\n", line.replace(" 0\n", " 2\n")):
        with open(path, "w") as handle:
            handle.write(bad)
        with pytest.raises(SearchError):
            search.read_results(path, [2470e6])
    with pytest.raises(SearchError):
        search.read_results(os.path.join(tmp_path, "none.txt"), [2470e6])


def test_simulators_compared():
    first = [search_row(2470e6, 3), search_row(2480e6, 3)]
    assert search.differences(first, [dict(row) for row in first]) == []
    other = [dict(first[0]), dict(first[1], band=2)]
    assert search.differences(first, other) == [2480e6]
    assert search.differences(first, [first[0], dict(first[1], search_us=6.84375)]) == [2480e6]
    with pytest.raises(SearchError):
        search.differences(first, first[:1])


def test_driver_inputs_checked():
    assert search.nominal_targets()[0] == 2.4e9 and search.nominal_targets()[-1] == 2.48e9
    assert len(search.nominal_targets()) == 81
    with pytest.raises(SearchError):
        search.checked_targets([])
    with pytest.raises(SearchError):
        search.checked_targets([2.44e9, "x"])
    with pytest.raises(SearchError):
        search.settings_for({"VDD_fit": 0.55}, None, 1.8, {"WINDOW": 16})
    with pytest.raises(SearchError):
        search.settings_for({"VDD_fit": 0.55}, None, 1.8, {"WINDOW_FINE": 12.5})
    assert search.settings_for({"VDD_fit": 0.5}, None, 1.62, None)["VDD"] == f"{0.5:.16e}"


def test_parameters_missing_fail(tmp_path):
    path = os.path.join(tmp_path, "parameters.csv")
    with open(path, "w") as handle:
        handle.write("name,value\nL_diff,1e-9\n")
    with pytest.raises(SearchError):
        search.read_parameters(path)
    with pytest.raises(SearchError):
        search.read_parameters(os.path.join(tmp_path, "none.csv"))
