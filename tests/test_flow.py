import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import flow  # noqa: E402

SETUP_CHECKS = """\
setup checks
Warning: There are 3 unconstrained endpoints.
  band[0]
  band[1]
  hold
Warning: There is 1 unclocked register/latch pin.
  counter.gate_fall$_DFF_NN0_/CLK_N
end of setup checks
"""

ELECTRICAL = """\
electrical checks
max slew

Pin _318_/Y ^
max slew    1.50
slew        1.81
----------------
Slack      -0.31 (VIOLATED)
Pin _319_/B ^
max slew    1.50
slew        1.52
----------------
Slack      -0.02 (VIOLATED)

max fanout

Pin reset_sync[1]$_DFF_PN0_/Q  
max fanout     16
fanout         39
-----------------
Slack         -23 (VIOLATED)
end of electrical checks
"""


def sta_log(setup="-0.4114", hold="0.2539", cells="1332", area="13136.349", checks=SETUP_CHECKS,
            electrical=ELECTRICAL, end="end of timing\n"):
    return (f"{checks}worst slack max {setup}\nworst slack min {hold}\n{electrical}"
            f"cells {cells}\narea {area}\nStartpoint: rst_n (input port clocked by clk_ref)\n{end}")


CLEAN = sta_log(setup="0.4901", hold="0.1297", checks="setup checks\nend of setup checks\n",
                electrical="electrical checks\nend of electrical checks\n")

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 387.
[INFO DRT-0199]   Number of violations = 133.
[INFO DRT-0199]   Number of violations = 2.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""

DRC_REPORT = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 31.5 ) - ( 20.3, 31.6 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 _PIN_
	bbox = ( 41.0, 12.2 ) - ( 41.1, 12.4 ) on Layer met2
violation type: Short
	srcs: net3 VDD
	bbox = ( 8.0, 2.7 ) - ( 8.2, 2.8 ) on Layer met1
"""


def test_timing_log_known_answers():
    figures = flow.parse_sta(sta_log())
    assert figures["setup_slack_ns"] == pytest.approx(-0.4114)
    assert figures["hold_slack_ns"] == pytest.approx(0.2539)
    assert figures["cells"] == 1332
    assert figures["area_um2"] == pytest.approx(13136.349)
    assert figures["max_slew"] == 2
    assert figures["max_fanout"] == 1
    assert figures["max_capacitance"] == 0
    assert figures["unconstrained_pins"] == 4


def test_clean_timing_log_has_no_violations():
    figures = flow.parse_sta(CLEAN)
    assert figures["setup_slack_ns"] == pytest.approx(0.4901)
    assert (figures["max_slew"], figures["max_capacitance"], figures["max_fanout"]) == (0, 0, 0)
    assert figures["unconstrained_pins"] == 0


@pytest.mark.parametrize("log", [
    "",
    sta_log(end=""),
    sta_log(setup="INF"),
    sta_log(setup="-inf"),
    sta_log(hold="nan"),
    sta_log(setup="0.4.9"),
    sta_log(cells=""),
    sta_log(checks=""),
    sta_log(checks="setup checks\nWarning: something new\nend of setup checks\n"),
    sta_log(electrical=""),
    sta_log(electrical=ELECTRICAL.replace("end of electrical checks\n", "")),
    sta_log(electrical=ELECTRICAL.replace("max slew\n\n", "")),
    sta_log(electrical=ELECTRICAL.replace("Pin _319_/B ^", "Port band[0] ^")),
    sta_log(electrical=ELECTRICAL.replace("(VIOLATED)", "(MET)", 1)),
    sta_log() + "worst slack max 2.0\n",
])
def test_missing_or_garbled_timing_log_fails(log):
    with pytest.raises(flow.FlowError):
        flow.parse_sta(log)


def corner(setup, hold, slew=0, capacitance=0, fanout=0, unconstrained=0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "max_slew": slew,
            "max_capacitance": capacitance, "max_fanout": fanout, "unconstrained_pins": unconstrained,
            "cells": 1730, "area_um2": 14624.0}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    at = {"slow": corner(0.49, 0.25, slew=2, unconstrained=1),
          "fast": corner(2.29, -0.13, capacitance=3, fanout=1)}
    figures = flow.worst({name: at[name] for name in order})
    assert figures["setup_slack_ns"] == pytest.approx(0.49)
    assert figures["hold_slack_ns"] == pytest.approx(-0.13)
    assert (figures["max_slew"], figures["max_capacitance"], figures["max_fanout"]) == (2, 3, 1)
    assert figures["unconstrained_pins"] == 1


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_route_counts_are_the_last_printed():
    assert flow.parse_route_log(ROUTE_LOG) == {"routing_drc": 2, "antenna": 3}
    assert flow.parse_drc_report(DRC_REPORT) == 3
    assert flow.parse_drc_report("") == 0


def test_antenna_count_is_the_larger_of_nets_and_pins_in_either_order():
    swapped = ROUTE_LOG.replace("Found 1 net", "Found 4 net").replace("Found 3 pin", "Found 2 pin")
    assert flow.parse_route_log(swapped)["antenna"] == 4


def test_routing_count_is_the_larger_of_log_and_report_in_either_order():
    clean = corner(0.49, 0.13)
    assert flow.violations(clean, ROUTE_LOG, DRC_REPORT)["routing_drc_violations"] == 3
    later = ROUTE_LOG.replace("violations = 2.", "violations = 5.")
    assert flow.violations(clean, later, DRC_REPORT)["routing_drc_violations"] == 5


@pytest.mark.parametrize("log", [
    "",
    ROUTE_LOG.replace("DRT-0199", "DRT-0198"),
    ROUTE_LOG.replace("[INFO ANT-0002] Found 1 net violations.\n", ""),
    ROUTE_LOG.replace("[INFO ANT-0001] Found 3 pin violations.\n", ""),
])
def test_missing_route_counts_fail(log):
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(log)


def test_violations_add_every_kind():
    figures = flow.violations(corner(0.49, 0.13, slew=2, fanout=1), ROUTE_LOG, DRC_REPORT)
    assert figures["routing_drc_violations"] == 3
    assert figures["antenna_violations"] == 3
    assert figures["max_slew_violations"] == 2
    assert figures["max_capacitance_violations"] == 0
    assert figures["max_fanout_violations"] == 1
    assert figures["violations"] == 9


def test_routed_module_is_renamed_once():
    netlist = "module alcora_band_select (clk_ref,\n    done);\n endmodule\n"
    assert flow.routed_module(netlist).startswith("module alcora_band_select_routed (clk_ref,")
    with pytest.raises(flow.FlowError):
        flow.routed_module("module other (a);\nendmodule\n")
    with pytest.raises(flow.FlowError):
        flow.routed_module(netlist + netlist)


def test_a_tool_past_its_time_is_stopped(tmp_path):
    with pytest.raises(flow.FlowError, match="ran past"):
        flow.run(["sleep", "5"], str(tmp_path / "sleep.log"), 0.2)


def test_a_failing_tool_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="exited with 1"):
        flow.run(["false"], str(tmp_path / "false.log"), 5)
    with pytest.raises(flow.FlowError, match="cannot run"):
        flow.run(["absent_tool"], str(tmp_path / "absent.log"), 5)


def test_a_crash_prints_failing_figures(tmp_path, monkeypatch, capsys):
    def crash(folder):
        raise FileNotFoundError("no make")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "bench", crash)
    assert flow.main() != 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["setup_slack_ns"]) < 0
    assert float(printed["hold_slack_ns"]) < 0
    assert float(printed["violations"]) > 0
    assert float(printed["gate_nominal_misses"]) > 0
    assert float(printed["gate_reset_unknowns"]) > 0
