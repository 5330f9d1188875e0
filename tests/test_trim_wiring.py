# ---------------------------------------------------------------------------
# test_trim_wiring.py   resistance in series with R_T in an RC extraction
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from nargen import build
from nargen.checks import trim_wiring
from nargen.checks.trim_wiring import WiringError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
INSIDE = CASES / "trim_wiring" / "inside.spice"
PAST = CASES / "trim_wiring" / "past.spice"
sys.path.insert(0, str(CASES))

import strap_cell  # noqa: E402

# Magic's typical extraction values of the kit (ihp-sg13g2-extract.tech):
# Metal1 sheet and one poly contact, and the Cont pitch its squares use
METAL1_OHM_SQ = 0.110
POLY_CONTACT_OHM = 15.0
CONT_SIZE, CONT_SPACE = 0.16, 0.18

CONFIG = """\
kind = "analog"
kit  = "ihp-sg13g2"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27
[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = 27
[library]
cells     = ["{cell}"]
layout    = "{folder}/{{cell}}.gds"
schematic = "{schematic}"
[[cell]]
name = "{cell}"
ports = "{ports}"
parasitics = "rc"
"""


def extract(tmp_path, cell, ports, schematic):
    """Magic's RC extraction by the sign-off, of a layout in tmp_path."""
    config = tmp_path / f"{cell}.toml"
    config.write_text(CONFIG.format(cell=cell, folder=tmp_path,
                                    schematic=schematic, ports=ports))
    result = subprocess.run(["signoff", "extract", str(config), cell],
                            cwd=ROOT, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "extracted" / f"{cell}.spice"


# ---------------------------------------------------------------------------
# Bound
# ---------------------------------------------------------------------------

def test_case_just_inside_the_bound_passes(capsys):
    segments, total = trim_wiring.check(INSIDE)
    assert total == pytest.approx(10.99, abs=1e-6)
    assert segments["t7"] == pytest.approx(0.1)
    assert trim_wiring.main([str(INSIDE)]) == 0
    assert "within" in capsys.readouterr().out


def test_case_just_past_the_bound_fails(capsys):
    _, total = trim_wiring.check(PAST)
    assert total == pytest.approx(11.01, abs=1e-6)
    assert trim_wiring.main([str(PAST)]) == 1
    assert "over" in capsys.readouterr().out


def test_segments_follow_the_path_in_order():
    segments, _ = trim_wiring.check(INSIDE)
    assert list(segments) == ["nr"] + [f"t{index}" for index in range(16)]
    assert segments["t0"] == pytest.approx(1.0)
    assert segments["t15"] == pytest.approx(2.5)


def parts():
    from nargen.blocks import lna_bias

    return {part.name: part for part in lna_bias.parts().parts}


def test_each_joint_from_the_string_to_the_stack(capsys):
    resistors, devices = trim_wiring.read(INSIDE.read_text())
    joints = trim_wiring.taps(resistors, devices, parts())
    assert list(joints) == [f"t{index}" for index in range(16)]
    assert joints["t0"] == pytest.approx(2.0)
    assert joints["t7"] == pytest.approx(2.7)
    assert joints["t15"] == pytest.approx(3.5)
    assert trim_wiring.main([str(INSIDE), "--taps"]) == 0
    assert "joint" in capsys.readouterr().out


def test_joint_without_its_bar_fails(tmp_path):
    path = garbled(tmp_path, "X34 t14__a14 t15__b14 VSS rppd l=2.33u",
                   "X34 t14__a14 t15__b14 VSS rppd l=2.34u")
    resistors, devices = trim_wiring.read(path.read_text())
    with pytest.raises(WiringError, match="net t15 has no bar"):
        trim_wiring.taps(resistors, devices, parts())


# ---------------------------------------------------------------------------
# Netlists that must fail
# ---------------------------------------------------------------------------

def garbled(tmp_path, old, new):
    text = INSIDE.read_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, says", [
    ("R3 t0__r t0__d1 1.0", "R3 t0__r t0__d1 one", "resistor value"),
    ("R3 t0__r t0__d1 1.0", "R3 t0__r t0__d1 nan", "resistor value"),
    ("R3 t0__r t0__d1 1.0", "R3 t0__r t0__d1 -1.0", "resistor value"),
    ("R3 t0__r t0__d1 1.0", "R3 t0__r 1.0", "two nodes and a value"),
    (".ends lna_bias", "", "no complete subcircuit"),
    ("C0 t15__m VSS 1e-15", "L0 t15__m VSS 1e-9", "unread card"),
    ("X18 t15__m VDDB VSS VSS sg13_lv_nmos w=1u l=0.5u", "",
     "no triode"),
    ("X9 t6__d7 s7", "X9 t6__d7 s77", "no switch 7"),
    ("X2 t0__r nr__r VSS rppd l=5.84u w=8u b=0",
     "X2 t0__r nr__r VSS rppd l=5.84u w=2u b=0", "no R0"),
    ("R3 t0__r t0__d1 1.0", "R3 t0__r t0__x 1.0", "not joined"),
    ("X0 n2__a n1 nr__a VSS sg13_lv_nmos w=4u l=2u",
     "X0 n2__a n1 nr__a VSS sg13_lv_nmos w=fouru l=2u", "not a number"),
])
def test_garbled_netlist_fails(tmp_path, old, new, says):
    path = garbled(tmp_path, old, new)
    with pytest.raises(WiringError, match=says):
        trim_wiring.check(path)
    assert trim_wiring.main([str(path)]) == 1


def test_capacitance_only_extraction_fails(tmp_path):
    text = "\n".join(line for line in INSIDE.read_text().splitlines()
                     if not line.startswith("R"))
    path = tmp_path / "c_only.spice"
    path.write_text(text + "\n")
    with pytest.raises(WiringError, match="not an RC extraction"):
        trim_wiring.check(path)


def test_missing_netlist_fails(tmp_path, capsys):
    assert trim_wiring.main([str(tmp_path / "none.spice")]) == 1
    assert "no netlist" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Resistance of a net
# ---------------------------------------------------------------------------

def test_parallel_and_series_resistors():
    resistors = [("n__a", "n__b", 2.0), ("n__a", "n__b", 2.0),
                 ("n__b", "n__c", 3.0), ("m__a", "m__c", 0.001)]
    assert trim_wiring.resistance(resistors, "n", {"n__a"},
                                  {"n__c"}) == pytest.approx(4.0)
    assert trim_wiring.resistance(resistors, "n", {"n__c"},
                                  {"n__a"}) == pytest.approx(4.0)


def test_tied_ends_share_their_current():
    resistors = [("n__a", "n__c", 2.0), ("n__b", "n__c", 2.0)]
    assert trim_wiring.resistance(resistors, "n", {"n__a", "n__b"},
                                  {"n__c"}) == pytest.approx(1.0)


def test_other_nets_carry_no_current():
    resistors = [("n__a", "m__x", 0.001), ("m__x", "n__c", 0.001),
                 ("n__a", "n__c", 5.0)]
    assert trim_wiring.resistance(resistors, "n", {"n__a"},
                                  {"n__c"}) == pytest.approx(5.0)


def test_ends_without_a_node_fail():
    with pytest.raises(WiringError, match="has no node"):
        trim_wiring.resistance([("n__a", "n__b", 1.0)], "n", set(),
                               {"n__b"})


# ---------------------------------------------------------------------------
# Built layouts
# ---------------------------------------------------------------------------

def test_built_lna_bias_within_the_bound(tmp_path):
    build.write_layouts(tmp_path, ["lna_bias"])
    netlist = extract(tmp_path, "lna_bias",
                      "VDDB VSS TRIM0 TRIM1 TRIM2 TRIM3 IOUT",
                      ROOT / "cells" / "lna_bias.spice")
    segments, total = trim_wiring.check(netlist)
    assert total <= trim_wiring.BOUND_OHM
    # the switches share their diffusion, so no strap lies between them
    assert all(segments[f"t{index}"] < 0.01 for index in range(1, 15))


def test_strap_against_a_hand_figure(tmp_path):
    """Metal1 sheet times squares, plus the contact bar of each rppd head
    it joins, counted in Cont squares."""
    from nargen import kit

    layout = kit.new_layout()
    _, strap, contacts = strap_cell.layout(layout)
    layout.write(str(tmp_path / "strap_cell.gds"))
    schematic = tmp_path / "strap_cell.spice"
    schematic.write_text(strap_cell.netlist_text())
    netlist = extract(tmp_path, "strap_cell", "A B VSS", schematic)

    resistors, devices = trim_wiring.read(netlist.read_text())
    ends = {}
    for device in devices:
        for node in device.nodes[:2]:
            ends.setdefault(trim_wiring.net_of(node), set()).add(node)
    middle = [net for net, nodes in ends.items()
              if len(nodes) == 2 and net not in ("A", "B")]
    assert len(middle) == 1
    first, second = sorted(ends[middle[0]])
    extracted = trim_wiring.resistance(resistors, middle[0], {first},
                                       {second})

    # one Cont bar in each head, counted as Cont squares along its length
    assert len(contacts) == 1
    x0, y0, x1, y1 = contacts[0]
    bar = max(x1 - x0, y1 - y0)
    squares = int((bar + CONT_SPACE) / (CONT_SIZE + CONT_SPACE))
    length, width = strap[2] - strap[0], strap[3] - strap[1]
    hand = (METAL1_OHM_SQ * length / width
            + 2 * POLY_CONTACT_OHM / squares)
    assert extracted == pytest.approx(hand, rel=0.15)
