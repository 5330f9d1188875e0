# ---------------------------------------------------------------------------
# test_switch_stack.py   series switch stack limits, schematic and layout
# ---------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from nargen import kit
from nargen.kit import ParameterError
from nargen.primitives.switch_stack import ROW_GAP, SwitchStack

STACK = SwitchStack("nmos", 5.0, 0.13, switches=4, rows=3)


# ---------------------------------------------------------------------------
# Parameter limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind, width, length, switches, rows", [
    ("nmos", 5.0, 0.13, 15, 8),
    ("nmos", 1.0, 0.5, 1, 1),
    ("pmos", 0.3, 0.13, 2, 2),
])
def test_accepts(kind, width, length, switches, rows):
    SwitchStack(kind, width, length, switches, rows)


@pytest.mark.parametrize("kind, width, length, switches, rows, message", [
    ("nfet", 5.0,  0.13, 2,   2,    "unknown device"),
    ("nmos", 0.29, 0.13, 2,   2,    "holds no contact"),
    ("nmos", 5.0,  0.12, 2,   2,    "kit minimum"),
    ("nmos", 5.0,  0.13, 0,   2,    "at least 1"),
    ("nmos", 5.0,  0.13, 2,   0,    "at least 1"),
    ("nmos", 5.0,  0.13, 2.0, 2,    "whole number"),
    ("nmos", 5.0,  0.13, 2,   True, "whole number"),
    ("nmos", "5u", 0.13, 2,   2,    "number"),
])
def test_refuses(kind, width, length, switches, rows, message):
    with pytest.raises(ParameterError, match=message):
        SwitchStack(kind, width, length, switches, rows)


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def test_one_finger_a_row_between_neighbouring_nodes(netlist):
    found = netlist(STACK.schematic())
    ports = found.subckts[STACK.name]
    assert ports == ["t0", "t1", "t2", "t3", "t4", "g1", "g2", "g3", "g4",
                     "b"]
    fingers = [item for item in found.instances if item.cell == STACK.name]
    assert len(fingers) == STACK.switches * STACK.rows
    for item in fingers:
        switch = int(item.name[1:].split("_")[0])
        assert item.nets == [f"t{switch - 1}", f"g{switch}", f"t{switch}",
                             "b"]
        assert item.model == "sg13_lv_nmos"
        assert (item.params["w"], item.params["l"]) == ("5u", "0.13u")


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(layout):
    return STACK.draw(layout)


def merged(cell, layer):
    index = cell.layout().layer(*layer)
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def test_rows_share_their_gates(drawn):
    cell, pins = drawn
    gates = merged(cell, kit.GATPOLY)
    assert gates.count() == STACK.switches
    activ = pins["activ"]
    height = STACK.rows * STACK.finger_width + (STACK.rows - 1) * ROW_GAP
    assert activ[3] - activ[1] == pytest.approx(height)


def test_every_node_is_one_strip_over_all_rows(drawn):
    cell, pins = drawn
    for layer in (kit.METAL2, kit.METAL3):
        strips = [pins[f"t{node}"] for node in range(STACK.switches + 1)]
        shapes = merged(cell, layer)
        for strip in strips:
            box = kdb.Box(*(kit.um(v) for v in strip))
            touching = shapes.interacting(kdb.Region(box))
            assert touching.count() == 1
            assert touching.bbox() == box
    xs = [pins[f"t{node}"][0] for node in range(STACK.switches + 1)]
    assert xs == sorted(xs)


def test_gate_pins_sit_above_the_rows_apart(drawn):
    _, pins = drawn
    gates = [pins[f"g{index}"] for index in range(1, STACK.switches + 1)]
    assert all(pin[1] > pins["activ"][3] for pin in gates)
    for left, right in zip(gates, gates[1:]):
        assert right[0] - left[2] >= 0.21
    area = [(pin[2] - pin[0]) * (pin[3] - pin[1]) for pin in gates]
    assert min(area) >= 0.144


def test_strip_cuts_stay_apart_for_the_extraction(drawn):
    """Cuts closer than 0.22 um are one contact in Magic."""
    cell, pins = drawn
    strip = pins["t1"]
    box = kdb.Region(kdb.Box(*(kit.um(v) for v in strip)))
    for layer in (kit.VIA1, kit.VIA2):
        cuts = sorted((polygon.bbox() for polygon in
                       (merged(cell, layer) & box).each()),
                      key=lambda b: b.bottom)
        assert len(cuts) > 10
        gaps = [(upper.bottom - lower.top) * kit.DBU_UM
                for lower, upper in zip(cuts, cuts[1:])]
        assert min(gaps) > 0.22
