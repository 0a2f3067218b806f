import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("xfmr_pair", os.path.join(ROOT, "spice", "xfmr_pair.py"))
xfmr_pair = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(xfmr_pair)

SMALL = """.subckt alcora_xfmr tank_p tank_n vdd src_p src_n vss
* leads
lprimary_p tank_p vdd 2n
lprimary_n vdd tank_n 2n
lsecondary_p src_p vss 0.2n
rsub tank_p sub 400 tc1=3.9e-3
khalves lprimary_p lprimary_n 0.5
.ends
"""


def test_committed_file_is_the_generated_one():
    with open(xfmr_pair.SOURCE) as handle:
        text = xfmr_pair.pair(handle.read())
    with open(xfmr_pair.TARGET) as handle:
        assert handle.read() == text


def test_sides_are_renamed_and_shared_nodes_kept():
    text = xfmr_pair.pair(SMALL)
    lines = text.splitlines()
    assert lines[1] == (".subckt alcora_xfmr_pair i_tank_p i_tank_n i_src_p i_src_n "
                        "q_tank_p q_tank_n q_src_p q_src_n vdd vss params: k=0")
    assert "lprimary_p_i i_tank_p vdd 2n" in lines
    assert "lprimary_n_q vdd q_tank_n 2n" in lines
    assert "lsecondary_p_q q_src_p vss 0.2n" in lines
    assert "rsub_i i_tank_p sub_i 400 tc1=3.9e-3" in lines
    assert "khalves_q lprimary_p_q lprimary_n_q 0.5" in lines
    assert "kpair_p lprimary_p_i lprimary_p_q {k}" in lines
    assert "kpair_n lprimary_n_i lprimary_n_q {k}" in lines


def test_garbled_source_fails():
    with pytest.raises(ValueError):
        xfmr_pair.pair(SMALL.replace(".ends", ""))
    with pytest.raises(ValueError):
        xfmr_pair.pair(SMALL.replace("src_n vss", "src_n ground"))
    with pytest.raises(ValueError):
        xfmr_pair.pair("")
    with pytest.raises(ValueError):
        xfmr_pair.pair(SMALL.replace("lprimary_n", "lhalf_n"))
