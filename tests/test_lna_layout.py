# ---------------------------------------------------------------------------
# test_lna_layout.py   floorplan, pins and checks of the lna_top layout
# ---------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from nargen import kit
from nargen.blocks import lna_core, lna_layout, lna_top
from nargen.checks import rings
from nargen.checks import spiral as check
from nargen.primitives.spiral import Spiral
from nargen.study import floorplan, lna

NETLIST = Path(__file__).resolve().parents[1] / "cells" / "lna_top.spice"


@pytest.fixture(scope="module")
def drawn():
    return floorplan.drawn()


def labels(top):
    found = {}
    for layer in (kit.METAL2_PIN, kit.METAL3_PIN, kit.TOPMETAL2_PIN):
        index = top.layout().find_layer(*layer)
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp.to_dtype(kit.DBU_UM)
                found.setdefault(shape.text.string, []).append(
                    (layer, point.x, point.y))
    return found


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

def test_coil_rings_keep_their_gap(drawn):
    _, _, places = drawn
    boxes = [kdb.DBox(*places["coils"][name]["box"])
             for name in ("l_g", "l_s", "l_d")]
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            grown = first.enlarged(lna_layout.COIL_GAP / 2 - 0.01,
                                   lna_layout.COIL_GAP / 2 - 0.01)
            assert not grown.overlaps(second.enlarged(
                lna_layout.COIL_GAP / 2 - 0.01, lna_layout.COIL_GAP / 2 - 0.01))


def test_parts_overlap_no_coil(drawn):
    _, _, places = drawn
    coils = [kdb.DBox(*places["coils"][name]["box"])
             for name in ("l_g", "l_s", "l_d")]
    for name, part in places["parts"].items():
        box = kdb.DBox(*part["box"])
        assert not any(box.overlaps(coil) for coil in coils), name


def test_m1_source_sits_over_the_source_lead(drawn):
    _, _, places = drawn
    lead = places["coils"]["l_s"]["la"]
    plate = places["core"]["source"]
    assert plate[0] <= lead[0] and lead[2] <= plate[2]


def test_l_g_and_l_d_are_coupled_least(drawn):
    layout, top, _ = drawn
    pairs = floorplan.named_pairs(layout, top)
    distance, _, k = pairs[("L_D", "L_G")]
    assert distance > 500.0
    assert abs(k) < 0.005
    assert abs(k) < min(abs(pairs[("L_G", "L_S")][2]),
                        abs(pairs[("L_D", "L_S")][2]))


def test_area_is_under_the_stretch_row(drawn):
    _, top, _ = drawn
    box = top.dbbox()
    assert box.width() * box.height() < 600000.0


# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

def test_rf_ports_and_vdda_on_topmetal2_at_the_top_edge(drawn):
    _, top, _ = drawn
    found = labels(top)
    edge = top.dbbox().top
    for net in ("RFIN", "RFOUT", "VDDA"):
        (layer, _, y), = found[net]
        assert layer == kit.TOPMETAL2_PIN and edge - y < 1.0


def test_trim_and_vddb_at_the_bottom_edge(drawn):
    _, top, _ = drawn
    found = labels(top)
    for net in ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "VDDB"):
        (layer, _, y), = found[net]
        assert layer == kit.METAL3_PIN and y < 1.0


def test_vss_on_the_bus_and_four_ground_pins_at_the_top(drawn):
    _, top, _ = drawn
    layers = sorted(layer for layer, _, _ in labels(top)["VSS"])
    assert layers == sorted([kit.METAL2_PIN] + 4 * [kit.TOPMETAL2_PIN])


@pytest.mark.parametrize("net", ["RFIN", "RFOUT"])
def test_rf_port_between_two_ground_pins(drawn, net):
    """Ground, signal, ground on the top edge, the nearest labels on either
    side of the port being VSS within 20 um."""
    _, top, _ = drawn
    found = labels(top)
    (_, x, y), = found[net]
    others = sorted((abs(x_other - x), x_other - x, name)
                    for name, places in found.items() if name != net
                    for layer, x_other, y_other in places
                    if layer == kit.TOPMETAL2_PIN and abs(y_other - y) < 1.0)
    left = min(row for row in others if row[1] < 0)
    right = min(row for row in others if row[1] > 0)
    assert left[2] == "VSS" and right[2] == "VSS"
    assert left[0] < 20.0 and right[0] < 20.0


# ---------------------------------------------------------------------------
# Spiral and ring check over the block
# ---------------------------------------------------------------------------

def findings(layout, top):
    return (check.compare(check.read_layout(layout, top),
                          check.read_netlist(NETLIST, top.name))
            + rings.findings(layout, top))


def test_drawn_block_passes(drawn):
    layout, top, _ = drawn
    found = findings(layout, top)
    assert [line for line in found if line.startswith("fail")] == []
    assert sum("ptap ring" in line for line in found) >= 2


def test_missing_ring_round_the_core_fails():
    layout, top, _ = floorplan.drawn()
    core = layout.cell(lna_core.NAME)
    for instance in list(core.each_inst()):
        if instance.cell.name.startswith("ring_ptap"):
            instance.delete()
    failed = [line for line in rings.findings(layout, top)
              if line.startswith("fail")]
    assert len(failed) == 1 and "112 MOS gate(s) in no closed" in failed[0]


def test_coil_of_another_size_fails():
    """L_D drawn 140 um across where the netlist has 130 um."""
    other = replace(lna_top.Output(), l_d=Spiral(w=12.0, s=3.0, d=140.0,
                                                 nr_r=3))
    layout = kit.new_layout()
    top, _ = lna_layout.draw_block(layout, lna_top.parts(other))
    failed = [line for line in findings(layout, top)
              if line.startswith("fail")]
    assert len(failed) == 1
    assert "d 140.000 to 140.000" in failed[0] and "d 130" in failed[0]


# ---------------------------------------------------------------------------
# Leads and coupling of the floorplan study
# ---------------------------------------------------------------------------

def grover_bar(length_um, width_um, thickness_um):
    """Straight bar of rectangular section, Grover, Inductance
    Calculations, Chapter 6, in the long-bar form (pH)."""
    length = length_um * 1e-4
    section = (width_um + thickness_um) * 1e-4
    return 2000 * length * (math.log(2 * length / section) + 0.5
                            + 0.2235 * section / length)


@pytest.mark.parametrize("length, width", [(120.0, 12.0), (300.0, 16.0)])
def test_bar_inductance_against_grover(length, width):
    value = floorplan.bar_inductance(length, width, "TopMetal2") * 1e12
    assert value == pytest.approx(grover_bar(length, width, 3.0), rel=0.03)


@pytest.mark.parametrize("length, width", [(0.0, 12.0), (-1.0, 12.0),
                                           (10.0, 0.0)])
def test_bar_inductance_refuses_an_empty_bar(length, width):
    with pytest.raises(ValueError):
        floorplan.bar_inductance(length, width, "TopMetal2")


def _covered(layout, top, piece):
    """True when the piece's rectangle, 0.1 um in from its sides and
    ends, lies on its metal in the drawn cell (Metal5 for a strap)."""
    layer, start, end, width = piece
    metal = {"TopMetal2": kit.TOPMETAL2, "Metal3": kit.METAL3,
             "Metal5": kit.METAL5, "Metal5+TopMetal1": kit.METAL5}[layer]
    half = width / 2 - 0.1
    x0, x1 = sorted((start[0], end[0]))
    y0, y1 = sorted((start[1], end[1]))
    if y0 == y1:
        box = kdb.DBox(x0 + 0.1, y0 - half, x1 - 0.1, y0 + half)
    else:
        box = kdb.DBox(x0 - half, y0 + 0.1, x0 + half, y1 - 0.1)
    drawn_metal = kdb.Region(top.begin_shapes_rec(
        layout.layer(*metal))).merged()
    return (kdb.Region(box.to_itype(layout.dbu)) - drawn_metal).is_empty()


def test_every_lead_piece_lies_on_its_drawn_metal(drawn):
    layout, top, places = drawn
    for name, *_ in floorplan.LEADS:
        lead = places["leads"][name]
        pieces = lead["shared"] + [piece for branch in lead["branches"]
                                   for piece in branch]
        for piece in pieces:
            assert _covered(layout, top, piece), (name, piece)


def test_a_lead_wider_than_drawn_is_found(drawn):
    layout, top, places = drawn
    layer, start, end, width = places["leads"]["gate"]["shared"][0]
    assert not _covered(layout, top, (layer, start, end, width + 1.0))


def test_gate_and_drain_leads_run_from_the_marker_to_the_core(drawn):
    """Held to the pins' places, not to the lead pieces."""
    _, _, places = drawn
    rows = {name: length for name, _, _, length, _ in
            floorplan.lead_rows(places)}
    marker = places["coils"]["l_g"]["marker"]
    assert rows["gate"] == pytest.approx(places["core"]["gate"][0]
                                         - marker[2])
    drain = places["core"]["drain"]
    marker = places["coils"]["l_d"]["marker"]
    assert rows["drain"] == pytest.approx(marker[0]
                                          - (drain[0] + drain[2]) / 2)


def test_source_lead_is_the_shortest(drawn):
    _, _, places = drawn
    figures, _ = floorplan.lead_table(places)
    assert figures["source"][0] < 10e-12
    assert figures["source"][0] == min(value for value, _ in
                                       figures.values())


def test_gate_lead_resistance_against_its_drawn_squares(drawn):
    """TopMetal2's 11 mohm/sq over the drawn lead's length and width."""
    _, _, places = drawn
    figures, _ = floorplan.lead_table(places)
    lead = places["coils"]["l_g"]["lb"]
    length = places["core"]["gate"][0] - places["coils"]["l_g"]["marker"][2]
    squares = length / (lead[3] - lead[1])
    assert figures["gate"][1] == pytest.approx(0.011 * squares, rel=1e-3)


def grover_filaments(length_um, distance_um):
    """Two parallel filaments of equal length side by side, Grover,
    Inductance Calculations, Chapter 5 (pH)."""
    ratio = length_um / distance_um
    return 0.2 * length_um * (
        math.log(ratio + math.sqrt(1 + ratio ** 2))
        - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def one_piece(start, end, width=2.0):
    return {"shared": [("TopMetal2", start, end, width)], "branches": []}


@pytest.mark.parametrize("sense", [1, -1])
def test_lead_mutual_against_grover(sense):
    first = one_piece((0.0, 0.0), (200.0, 0.0))
    second = one_piece((0.0, 30.0), (200.0, 30.0)) if sense > 0 \
        else one_piece((200.0, 30.0), (0.0, 30.0))
    mutual = floorplan.lead_mutual(first, second) * 1e12
    assert mutual == pytest.approx(sense * grover_filaments(200.0, 30.0),
                                   rel=0.01)


def test_lead_mutual_is_the_same_in_either_order():
    first = one_piece((0.0, 0.0), (200.0, 0.0))
    second = one_piece((50.0, 20.0), (120.0, 20.0), width=5.0)
    assert floorplan.lead_mutual(first, second) == pytest.approx(
        floorplan.lead_mutual(second, first))


@pytest.mark.parametrize("order", [(60.0, 20.0), (20.0, 60.0)])
def test_shorter_branch_takes_the_larger_share(order):
    lead = {"shared": [("TopMetal2", (0.0, 0.0), (0.0, 100.0), 10.0)],
            "branches": [[("TopMetal2", (0.0, 100.0), (-order[0], 100.0),
                           10.0)],
                         [("TopMetal2", (0.0, 100.0), (order[1], 100.0),
                           10.0)]]}
    inductance, resistance, shares = floorplan.lead_figures(lead)
    short = shares[order.index(20.0)]
    assert short > 0.5 and sum(shares) == pytest.approx(1.0)
    own = [floorplan.bar_inductance(length, 10.0, "TopMetal2")
           for length in order]
    expected = (floorplan.bar_inductance(100.0, 10.0, "TopMetal2")
                + own[0] * own[1] / (own[0] + own[1]))
    assert inductance == pytest.approx(expected)
    squares = 10.0 + 1 / (10.0 / order[0] + 10.0 / order[1])
    assert resistance == pytest.approx(0.011 * squares)


def test_lead_on_an_unknown_metal_fails():
    with pytest.raises(ValueError, match="no lead metal"):
        floorplan.lead_figures(one_piece((0.0, 0.0), (10.0, 0.0)) | {
            "shared": [("nokit_metal", (0.0, 0.0), (10.0, 0.0), 1.0)]})


def test_lead_without_a_shared_piece_fails():
    with pytest.raises(ValueError, match="shared"):
        floorplan.lead_figures({"shared": [], "branches": []})


# ---------------------------------------------------------------------------
# RF ground
# ---------------------------------------------------------------------------

def _without_metal1(layout, top):
    """A flat copy of the block with every Metal1 shape removed."""
    copy = kdb.Layout()
    copy.assign(layout)
    flat = copy.cell(top.name)
    flat.flatten(True)
    flat.shapes(copy.layer(*kit.METAL1)).clear()
    return copy, flat


def _net_at(l2n, metals, layer, point):
    net = l2n.probe_net(metals[layer], kdb.DPoint(*point).to_itype(
        kit.DBU_UM))
    assert net is not None, (layer, point)
    return net.cluster_id


@pytest.mark.parametrize("start, pins", [("return_in", (0, 1)),
                                         ("return_out", (2, 3))])
def test_returns_reach_their_ground_pins_without_metal1(drawn, start, pins):
    """Every Metal1 of the block removed, rings included: L_S's ground
    lead still reaches the two pins beside RFIN, and C_O2's bottom plate
    those beside RFOUT."""
    layout, top, places = drawn
    copy, flat = _without_metal1(layout, top)
    l2n, metals = rings.stack_netlist(copy, flat, labels=False)
    layer, point, _, _ = places["leads"][start]["shared"][0]
    metal = kit.TOPMETAL2 if layer == "TopMetal2" else kit.METAL5
    source = _net_at(l2n, metals, metal, point)
    found = sorted((x, y) for name, places_of in labels(top).items()
                   if name == "VSS" for layer_of, x, y in places_of
                   if layer_of == kit.TOPMETAL2_PIN)
    for index in pins:
        x, y = found[index]
        assert _net_at(l2n, metals, kit.TOPMETAL2, (x, y - 0.5)) == source


def test_return_is_cut_when_the_riser_is_removed(drawn):
    """The Metal5 riser under the gate line taken out: L_S's ground lead
    then reaches the pins beside RFIN only through the core's ring."""
    layout, top, places = drawn
    copy, flat = _without_metal1(layout, top)
    _, start, end, width = places["leads"]["return_in"]["shared"][2]
    middle = ((start[0] + end[0]) / 2, (start[1] + end[1]) / 2)
    cut = kdb.DBox(middle[0] - width, middle[1] - 2.0, middle[0] + width,
                   middle[1] + 2.0).to_itype(kit.DBU_UM)
    for layer in (kit.METAL5, kit.TOPMETAL1, kit.TOPVIA1):
        shapes = flat.shapes(copy.layer(*layer))
        kept = kdb.Region(shapes) - kdb.Region(cut)
        shapes.clear()
        shapes.insert(kept)
    l2n, metals = rings.stack_netlist(copy, flat, labels=False)
    _, point, _, _ = places["leads"]["return_in"]["shared"][0]
    source = _net_at(l2n, metals, kit.TOPMETAL2, point)
    x, y = sorted((x, y) for layer, x, y in labels(top)["VSS"]
                  if layer == kit.TOPMETAL2_PIN)[0]
    assert _net_at(l2n, metals, kit.TOPMETAL2, (x, y - 0.5)) != source


# ---------------------------------------------------------------------------
# Effect netlist
# ---------------------------------------------------------------------------

def test_rewire_moves_every_named_terminal():
    lines, _ = floorplan.rewire(lna.netlist_text())
    text = "\n".join(lines)
    for node in ("rfin_plate", "gate_line", "source_line", "ls_ground",
                 "drain_line", "rfout_plate", "rfout_tap", "tap_ground"):
        assert f" {node}" in text


def test_rewire_refuses_a_netlist_without_lna_top():
    with pytest.raises(ValueError, match="no lna_top"):
        floorplan.rewire(".SUBCKT other a b\n.ENDS\n")


def test_rewire_refuses_a_missing_instance():
    text = lna.netlist_text().replace("\nxc_o2\n", "\nxc_o9\n")
    with pytest.raises(ValueError, match="xc_o2"):
        floorplan.rewire(text)


def test_with_leads_writes_each_lead_once(drawn):
    _, _, places = drawn
    figures, pairs = floorplan.lead_table(places)
    text = floorplan.with_leads(lna.netlist_text(), figures, pairs)
    for _, _, inductor, first, _ in floorplan.LEADS:
        assert sum(line.startswith(inductor + " " + first)
                   for line in text.splitlines()) == 1


@pytest.mark.parametrize("k", [1.0, -1.0, math.nan])
def test_lead_lines_refuse_a_coupling_out_of_range(drawn, k):
    _, _, places = drawn
    figures, _ = floorplan.lead_table(places)
    with pytest.raises(ValueError):
        floorplan.lead_lines(figures, {("gate", "drain"): (1e-12, k)})


def test_lead_lines_refuse_a_lead_without_resistance(drawn):
    _, _, places = drawn
    figures, pairs = floorplan.lead_table(places)
    figures["gate"] = (figures["gate"][0], 0.0)
    with pytest.raises(ValueError, match="gate"):
        floorplan.lead_lines(figures, pairs)


@pytest.mark.parametrize("k", [1.0, -1.0, math.nan, math.inf])
def test_k_lines_refuse_a_coupling_out_of_range(k):
    pairs = {("L_D", "L_G"): (510.0, 5e-12, 0.002),
             ("L_G", "L_S"): (300.0, 2e-11, k)}
    with pytest.raises(ValueError):
        floorplan.k_lines(pairs)


def test_k_lines_name_the_series_inductors():
    pairs = {("L_G", "L_S"): (300.0, 2e-11, 0.0174),
             ("L_D", "L_G"): (510.0, 5e-12, 0.0022)}
    assert floorplan.k_lines(pairs) == [
        "KDG l.xdut.xl_d.xl1.lser l.xdut.xl_g.xl1.lser 0.00220",
        "KGS l.xdut.xl_g.xl1.lser l.xdut.xl_s.xl1.lser 0.01740"]


def test_named_pairs_refuse_a_coil_that_is_none_of_the_three():
    other = replace(lna_top.Output(), l_d=Spiral(w=12.0, s=3.0, d=140.0,
                                                 nr_r=3))
    layout = kit.new_layout()
    top, _ = lna_layout.draw_block(layout, lna_top.parts(other))
    with pytest.raises(ValueError, match="none of L_G, L_S, L_D"):
        floorplan.named_pairs(layout, top)


def test_core_rows_hold_their_devices_and_dummies():
    core = lna_core.Core(lna_top.M1, lna_top.M2, lna_top.MB, lna_top.MBC,
                         lna_top.DUMMY)
    first, second = core.rows
    assert first == (lna_top.DUMMY, lna_top.M1, lna_top.DUMMY, lna_top.MB,
                     lna_top.DUMMY)
    assert second == (lna_top.DUMMY, lna_top.M2, lna_top.DUMMY,
                      lna_top.MBC, lna_top.DUMMY)
    dummies = [part for part in lna_top.parts().parts
               if part.primitive == lna_top.DUMMY]
    assert len(dummies) == 6
    assert all(set(part.nets.values()) == {"VSS"} for part in dummies)


def centre_of(places, name):
    x0, y0, x1, y1 = places["coils"][name]["marker"]
    return kdb.Point(kit.um((x0 + x1) / 2), kit.um((y0 + y1) / 2))


def test_no_metal_closes_a_loop_round_a_coil(drawn):
    """A loop round a coil would be a shorted turn in its flux, like a
    closed guard ring; VSS is drawn as a tree to avoid one."""
    layout, top, places = drawn
    for name in ("l_g", "l_s", "l_d"):
        assert rings.loops_round(layout, top, centre_of(places, name)) == []


def test_a_loop_round_a_coil_is_found():
    """The block with L_S's ring closed over its left side."""
    layout, top, places = floorplan.drawn()
    x0, y0, x1, y1 = places["coils"]["l_s"]["box"]
    top.shapes(layout.layer(*kit.METAL1)).insert(
        kdb.Box(kit.um(x0), kit.um(y0), kit.um(x0 + 0.3), kit.um(y1)))
    found = rings.loops_round(layout, top, centre_of(places, "l_s"))
    assert [layer for layer, _ in found] == [kit.METAL1]
    for name in ("l_g", "l_d"):
        assert rings.loops_round(layout, top, centre_of(places, name)) == []


PAIRS = {("L_D", "L_G"): (510.0, 5.8e-12, 0.0022),
         ("L_G", "L_S"): (301.4, 1.9e-11, 0.0174),
         ("L_D", "L_S"): (282.8, -1.3e-11, -0.0143)}


@pytest.mark.parametrize("only", ["L_D-L_G", "L_G-L_D"])
def test_one_pair_in_either_order(only):
    assert floorplan.chosen(PAIRS, only=only) == {
        ("L_D", "L_G"): PAIRS[("L_D", "L_G")]}


def test_flip_reverses_the_pairs_of_one_coil():
    flipped = floorplan.chosen(PAIRS, flip="L_S")
    assert flipped[("L_G", "L_S")][2] == -0.0174
    assert flipped[("L_D", "L_S")][2] == 0.0143
    assert flipped[("L_D", "L_G")] == PAIRS[("L_D", "L_G")]


@pytest.mark.parametrize("only, flip", [("L_G-L_X", None), ("L_G", None),
                                        (None, "L_X")])
def test_chosen_refuses_an_unknown_coil(only, flip):
    with pytest.raises(ValueError):
        floorplan.chosen(PAIRS, only=only, flip=flip)
