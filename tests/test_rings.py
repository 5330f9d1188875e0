# ---------------------------------------------------------------------------
# test_rings.py   MOS gates inside closed ptap rings on VSS
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from nargen import kit
from nargen.checks import rings
from nargen.primitives.guard_ring import GuardRing

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from ring_bridges import BRIDGES  # noqa: E402

BOX = (0.0, 0.0, 10.0, 6.0)


def um_box(x0, y0, x1, y1):
    return kdb.Box(kit.um(x0), kit.um(y0), kit.um(x1), kit.um(y1))


def cell_with(ring=GuardRing("ptap", BOX, 0.5), label="VSS",
              gate=(4.0, 2.0, 4.13, 4.0), tie="Metal1"):
    """One gate (Activ under GatPoly), a ring round it and a label on a
    Metal2 strap joined to the ring's Metal1 by Via1."""
    layout = kdb.Layout()
    layout.dbu = kit.DBU_UM
    top = layout.create_cell("top")
    if ring is not None:
        top.insert(kdb.CellInstArray(ring.layout(layout).cell_index(),
                                     kdb.Trans()))
    x0, y0, x1, y1 = gate
    top.shapes(layout.layer(*kit.ACTIV)).insert(
        um_box(x0 - 1.0, y0, x1 + 1.0, y1))
    top.shapes(layout.layer(*kit.GATPOLY)).insert(
        um_box(x0, y0 - 0.2, x1, y1 + 0.2))
    if label:
        top.shapes(layout.layer(*kit.VIA1)).insert(
            um_box(-0.35, 2.0, -0.16, 2.19))
        top.shapes(layout.layer(*kit.METAL2)).insert(
            um_box(-3.0, 1.9, -0.1, 2.3))
        top.shapes(layout.layer(*kit.METAL2_TEXT)).insert(
            kdb.Text(label, kdb.Trans(kit.um(-2.5), kit.um(2.1))))
    return layout, top


def verdicts(layout, top):
    return [line.split(":")[0] for line in rings.findings(layout, top)]


def test_gate_in_a_ring_on_vss_passes():
    found = rings.findings(*cell_with())
    assert found == ["ok: ptap ring (-0.5, -0.5) to (10.5, 6.5) um round "
                     "1 MOS gate(s), on VSS"]


def test_missing_ring_fails():
    found = rings.findings(*cell_with(ring=None, label=None))
    assert len(found) == 1 and found[0].startswith("fail: 1 MOS gate(s) in "
                                                   "no closed ptap ring")


def test_opened_ring_fails():
    opened = GuardRing("ptap", BOX, 0.5, opening=("top", 5.0, 1.0))
    assert verdicts(*cell_with(ring=opened)) == ["fail"]


def test_ntap_ring_does_not_count():
    assert verdicts(*cell_with(ring=GuardRing("ntap", BOX, 0.5))) == ["fail"]


@pytest.mark.parametrize("label, verdict", [("VSS", "ok"), ("VDDA", "fail"),
                                            (None, "fail")])
def test_ring_must_reach_vss(label, verdict):
    found = rings.findings(*cell_with(label=label))
    assert [line.split(":")[0] for line in found] == [verdict]
    if verdict == "fail":
        assert "not VSS" in found[0]


@pytest.mark.parametrize("first, second", [("VSS", "VDDA"), ("VDDA", "VSS"),
                                           ("VSS", "vss_shorted")])
def test_ring_shorted_to_a_second_label_fails(first, second):
    """The strap that carries the ring's label holds a second one."""
    layout, top = cell_with(label=first)
    top.shapes(layout.layer(*kit.METAL2_TEXT)).insert(
        kdb.Text(second, kdb.Trans(kit.um(-1.0), kit.um(2.1))))
    found = rings.findings(layout, top)
    assert [line.split(":")[0] for line in found] == ["fail"]
    assert "VDDA" in found[0] or "vss_shorted" in found[0]


def test_second_label_of_the_same_name_passes():
    layout, top = cell_with(label="VSS")
    top.shapes(layout.layer(*kit.METAL2_TEXT)).insert(
        kdb.Text("VSS", kdb.Trans(kit.um(-1.0), kit.um(2.1))))
    assert verdicts(layout, top) == ["ok"]


# An L of Metal1 over the ring's upper right corner, labelled on its top
# arm: the corner of its bounding box nearest the origin lies off it
L_ARMS = {"upper right": [(5.0, 6.0, 10.5, 6.5), (10.0, 3.0, 10.5, 6.5)],
          "lower left": [(-0.5, -0.5, 5.0, 0.0), (-0.5, -0.5, 0.0, 3.0)]}
L_LABEL = {"upper right": (7.0, 6.25), "lower left": (2.0, -0.25)}


@pytest.mark.parametrize("corner", ["upper right", "lower left"])
def test_ring_metal_of_one_l_is_probed_on_the_l(corner):
    layout, top = cell_with(label=None)
    top.flatten(True)
    metal1 = top.shapes(layout.layer(*kit.METAL1))
    metal1.clear()
    for arm in L_ARMS[corner]:
        metal1.insert(um_box(*arm))
    x, y = L_LABEL[corner]
    top.shapes(layout.layer(*kit.METAL1_TEXT)).insert(
        kdb.Text("VSS", kdb.Trans(kit.um(x), kit.um(y))))
    assert verdicts(layout, top) == ["ok"]


def test_gate_outside_the_ring_fails():
    found = rings.findings(*cell_with(gate=(14.0, 2.0, 14.13, 4.0)))
    assert [line.split(":")[0] for line in found] == ["fail"]


def test_no_gate_no_finding():
    layout, top = cell_with(gate=(4.0, 2.0, 4.13, 4.0))
    top.shapes(layout.layer(*kit.GATPOLY)).clear()
    assert rings.findings(layout, top) == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smallest_ring_holds_the_gate_in_either_order(order):
    """A ring on VSS inside a ring on no net, drawn in either order."""
    layout = kdb.Layout()
    layout.dbu = kit.DBU_UM
    top = layout.create_cell("top")
    made = [GuardRing("ptap", BOX, 0.5),
            GuardRing("ptap", (-5.0, -5.0, 15.0, 11.0), 0.5)]
    for index in order:
        top.insert(kdb.CellInstArray(made[index].layout(layout)
                                     .cell_index(), kdb.Trans()))
    top.shapes(layout.layer(*kit.ACTIV)).insert(um_box(3.0, 2.0, 5.13, 4.0))
    top.shapes(layout.layer(*kit.GATPOLY)).insert(
        um_box(4.0, 1.8, 4.13, 4.2))
    top.shapes(layout.layer(*kit.METAL1_TEXT)).insert(
        kdb.Text("VSS", kdb.Trans(kit.um(-0.25), kit.um(3.0))))
    found = rings.findings(layout, top)
    assert found == ["ok: ptap ring (-0.5, -0.5) to (10.5, 6.5) um round "
                     "1 MOS gate(s), on VSS"]


# ---------------------------------------------------------------------------
# Loops round a coil
# ---------------------------------------------------------------------------

def coil_cell(bridge=None):
    """The two-turn read-back coil, its ring's opening bridged or not."""
    from nargen.primitives.spiral import Spiral

    layout = kit.new_layout()
    device = Spiral(w=8.0, s=4.0, d=160.0, nr_r=2)
    cell = device.layout(layout)
    for layer, box in BRIDGES[bridge]:
        cell.shapes(layout.layer(*layer)).insert(um_box(*box))
    return layout, cell


def test_opened_ring_closes_no_loop():
    layout, cell = coil_cell()
    assert rings.loops_round(layout, cell, kdb.Point(0, 0)) == []
    assert rings.loop_findings(layout, cell, [(0.0, 0.0)])[0].startswith(
        "ok: coil at (0.0, 0.0) um, loop")


def test_ring_closed_over_its_gap_is_a_loop():
    layout, cell = coil_cell("metal1")
    found = rings.loops_round(layout, cell, kdb.Point(0, 0))
    assert [layer for layer, _ in found] == [kit.METAL1]
    line, = rings.loop_findings(layout, cell, [(0.0, 0.0)])
    assert line.startswith("fail") and "layer 8/0" in line


@pytest.mark.parametrize("vias, loop", [((-23.0, 22.0), True),
                                        ((-23.0,), False)])
def test_strap_round_a_coil_on_two_layers(vias, loop):
    """A Metal2 frame round the coil, outside its ring, opened at the top
    and bridged there on Metal3, with a Via2 at both ends or at one."""
    layout, cell = coil_cell()
    metal2 = kdb.Region(um_box(-130, -130, 130, 130)) - kdb.Region(
        um_box(-125, -125, 125, 125))
    metal2 -= kdb.Region(um_box(-20, 124, 20, 131))
    cell.shapes(layout.layer(*kit.METAL2)).insert(metal2)
    cell.shapes(layout.layer(*kit.METAL3)).insert(um_box(-25, 125, 25, 130))
    for x in vias:
        cell.shapes(layout.layer(*kit.VIA2)).insert(
            um_box(x, 127.0, x + 0.19, 127.19))
    found = rings.loops_round(layout, cell, kdb.Point(0, 0))
    assert [layer for layer, _ in found] == ([kit.METAL2] if loop else [])


@pytest.mark.parametrize("bridge", ["metal1", "activ", "gatpoly"])
def test_bridged_opening_is_a_loop(bridge):
    """Each bridge closes the ring, so the ring's Metal1 at the corner,
    where the ray crosses it, is one net on both sides."""
    layout, cell = coil_cell(bridge=bridge)
    found = rings.loops_round(layout, cell, kdb.Point(0, 0))
    assert [layer for layer, _ in found] == [kit.METAL1]
    line, = rings.loop_findings(layout, cell, [(0.0, 0.0)])
    assert line.startswith("fail") and "near (110.146, 110.146)" in line


def frame(cell, layer, half, width, gap=False):
    """A square frame round the origin (um), opened on its left side at
    the centre line where gap is set."""
    region = kdb.Region(um_box(-half - width, -half - width, half + width,
                               half + width)) - kdb.Region(
        um_box(-half, -half, half, half))
    if gap:
        region -= kdb.Region(um_box(-half - width - 1, -1, -half + 1, 1))
    cell.shapes(cell.layout().layer(*layer)).insert(region)


@pytest.mark.parametrize("layer", [kit.ACTIV, kit.GATPOLY])
@pytest.mark.parametrize("gap", [False, True])
def test_frame_under_metal1_round_a_coil(layer, gap):
    """A bare frame of Activ or GatPoly outside the coil's ring."""
    layout, cell = coil_cell()
    frame(cell, layer, 120.0, 0.5, gap)
    found = rings.loops_round(layout, cell, kdb.Point(0, 0))
    assert [crossed for crossed, _ in found] == ([] if gap else [layer])


def test_gate_across_an_activ_frame_opens_it():
    """The channel under GatPoly does not count as a conductor."""
    layout, cell = coil_cell()
    frame(cell, kit.ACTIV, 120.0, 0.5)
    cell.shapes(layout.layer(*kit.GATPOLY)).insert(
        um_box(-121.0, -0.065, -119.0, 0.065))
    assert rings.loops_round(layout, cell, kdb.Point(0, 0)) == []


@pytest.mark.parametrize("layer, half, width", [
    (kit.TOPMETAL1, 101.0, 3.0),
    (kit.TOPMETAL2, 40.0, 4.0),
])
def test_top_metal_frame_inside_the_marker_is_a_loop(layer, half, width):
    """A TopMetal1 frame between the coil and its marker's edge, or a
    TopMetal2 frame inside the coil's inner octagon, neither joined to the
    coil."""
    layout, cell = coil_cell()
    frame(cell, layer, half, width)
    found = rings.loops_round(layout, cell, kdb.Point(0, 0))
    assert [crossed for crossed, _ in found] == [layer]


def test_coil_windings_are_left_out():
    """Both turns, the crossover's TopMetal1 and both leads up to the
    marker, and nothing outside it."""
    layout, cell = coil_cell()
    cell.flatten(True)
    upper, lower = rings.windings(layout, cell)
    drawn = kdb.Region(cell.shapes(layout.layer(*kit.TOPMETAL2))).merged()
    marker = kdb.Region(cell.shapes(layout.layer(*kit.IND)))
    assert (upper ^ (drawn & marker)).is_empty()
    assert (lower ^ kdb.Region(cell.shapes(
        layout.layer(*kit.TOPMETAL1)))).is_empty()
    assert upper.count() == 2 and not lower.is_empty()


def test_coil_without_pins_keeps_its_windings():
    layout, cell = coil_cell()
    cell.flatten(True)
    cell.shapes(layout.layer(*kit.IND_PIN)).clear()
    upper, lower = rings.windings(layout, cell)
    assert upper.is_empty() and lower.is_empty()
