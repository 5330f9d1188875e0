# ---------------------------------------------------------------------------
# test_bias_paths.py   lna_top bias paths from an RC netlist
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from nargen.checks.trim_wiring import WiringError
from nargen.study import bias_paths

CASES = Path(__file__).resolve().parent / "cases" / "bias_paths"
RC = (CASES / "rc.spice").read_text()
STUDY = (CASES / "study.spice").read_text()


def test_each_path_between_its_devices():
    ohms = bias_paths.paths(RC)
    assert ohms["IOUT feed"] == pytest.approx(30.0)
    assert ohms["replica"] == pytest.approx(10.0)
    assert ohms["MB source"] == pytest.approx(5.0)
    assert ohms["R_B to MB's gate"] == pytest.approx(20.0)


@pytest.mark.parametrize("old, new, says", [
    ("VDDA replica__c1", "VDDB replica__c1", "1 MBC"),
    ("X4 replica_gate__o xbias_ncopy VDDB VDDB sg13_lv_pmos w=5u l=1u",
     "", "no mirror output"),
    ("X5 gate_feed replica_gate__b VSS rppd", "X5 gate_feed RFIN VSS rppd",
     "no R_B"),
    ("R6 replica_gate__b replica_gate__g", "R6 replica_gate__b replica__x",
     "not joined"),
    (".ends lna_top", "", "no complete subcircuit"),
])
def test_netlist_without_a_path_fails(old, new, says):
    assert old in RC
    with pytest.raises(WiringError, match=says):
        bias_paths.paths(RC.replace(old, new, 1))


def test_coils_left_out_and_other_cards_kept():
    text = bias_paths.without_coils(STUDY)
    assert "inductor2" not in text
    assert "xl1" not in text
    assert "xl_g" in text and "xmb" in text


def test_resistors_at_the_named_terminals():
    text = bias_paths.with_paths(STUDY, {"MB source": 14.0,
                                         "IOUT feed": 37.0,
                                         "R_B to MB's gate": 40.0})
    lines = text.splitlines()
    mb = lines[lines.index("xmb") + 1].split()
    bias = lines[lines.index("xbias") + 1].split()
    assert mb[1:] == ["replica", "replica_gate", "VSS_xmb_path", "VSS"]
    assert bias[-1] == "replica_gate_xbias_path"
    assert "Rpath_xmb_2 VSS_xmb_path VSS 14" in lines
    assert "Rpath_xbias_6 replica_gate_xbias_path replica_gate 37" in lines
    assert lines.index("Rpath_xmb_2 VSS_xmb_path VSS 14") < lines.index(
        ".ENDS")
    assert not any("40" in line for line in lines if "Rpath" in line)


@pytest.mark.parametrize("old, new, says", [
    ("xmb\n", "xmbx\n", "0 cards of xmb"),
    ("+ replica replica_gate VSS VSS ", "+ replica replica_gate VDDA VSS ",
     "VDDA where VSS"),
])
def test_study_netlist_that_does_not_fit_fails(old, new, says):
    with pytest.raises(WiringError, match=says):
        bias_paths.with_paths(STUDY.replace(old, new, 1),
                              {"MB source": 14.0})
