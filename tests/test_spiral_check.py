# ---------------------------------------------------------------------------
# test_spiral_check.py   coil read-back, shield and ring findings
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from nargen import kit
from nargen.checks import spiral as check
from nargen.primitives.spiral import Spiral

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from ring_bridges import BRIDGES  # noqa: E402

COIL = Spiral(w=8.0, s=4.0, d=160.0, nr_r=2)


def netlist_text(w="8u", s="4u", d="160u", turns="2", name="xl1",
                 cell=COIL.name):
    return (f"* test netlist\n.SUBCKT {cell} la lb vss\n{name}\n"
            f"+ la lb vss\n+ inductor2\n+ w='{w}' s='{s}' d='{d}' "
            f"nr_r='{turns}'\n.ENDS\n")


@pytest.fixture
def files(tmp_path):
    """GDS of the two-turn coil and a netlist that names it."""
    layout = kit.new_layout()
    cell = COIL.layout(layout)
    gds = tmp_path / "coil.gds"
    layout.write(str(gds))
    spice = tmp_path / "coil.spice"
    spice.write_text(netlist_text())
    return cell.name, gds, spice


def edited(gds, name, change):
    """Flatten the coil, apply change(layout, cell), write it back."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    cell.flatten(True)
    change(layout, cell)
    layout.write(str(gds))


def failures(name, gds, spice):
    findings = check.compare(check.read_coils(gds, name),
                             check.read_netlist(spice))
    return [line for line in findings if line.startswith("fail")]


# ---------------------------------------------------------------------------
# Numbers and netlists
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("8u", 8e-6), ("'160u'", 160e-6),
                                          ("2", 2.0), ("1meg", 1e6),
                                          ("3.5e-6", 3.5e-6)])
def test_value_of_reads_suffixes(text, value):
    assert check.value_of(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "8uu", "", "nan", "1e999"])
def test_value_of_refuses_garbled_numbers(text):
    with pytest.raises(check.CheckError):
        check.value_of(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(check.CheckError):
        check.read_netlist(tmp_path / "none.spice")


def test_continuation_without_statement_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("+ la lb vss\n")
    with pytest.raises(check.CheckError):
        check.read_netlist(path)


def test_instance_without_d_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("xl1 la lb vss inductor2 w=8u s=4u nr_r=2\n")
    with pytest.raises(check.CheckError):
        check.read_netlist(path)


@pytest.mark.parametrize("turns", ["2.5", "0"])
def test_instance_with_odd_turns_fails(tmp_path, turns):
    path = tmp_path / "bad.spice"
    path.write_text(netlist_text(turns=turns))
    with pytest.raises(check.CheckError):
        check.read_netlist(path)


@pytest.mark.parametrize("sizes", ["w=8u s=4u d=160u nr_r=2 w=9u",
                                   "w=9u s=4u d=160u nr_r=2 w=8u",
                                   "W=8u s=4u d=160u nr_r=2 w=8u"])
def test_repeated_parameter_fails(tmp_path, sizes):
    path = tmp_path / "bad.spice"
    path.write_text(f"xl1 la lb vss inductor2 {sizes}\n")
    with pytest.raises(check.CheckError, match="twice"):
        check.read_netlist(path)


# Two coils of two turns, apart in d only, under a top cell that feeds LA
# of the first from NA and of the second from NB
PAIR_NETLIST = """* test netlist
.SUBCKT coil_a la lb vss
xl1 la lb vss inductor2 w='8u' s='4u' d='160u' nr_r='2'
.ENDS
.SUBCKT coil_b la lb vss
xl1 la lb vss inductor2 w='8u' s='4u' d='140u' nr_r='2'
.ENDS
.SUBCKT pair NA NB VSS
xa NA lb_a VSS coil_a
xb NB lb_b VSS coil_b
.ENDS
"""


def test_netlist_is_read_through_its_levels(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(PAIR_NETLIST)
    found = check.read_netlist(path, "pair")
    assert [(instance.name, instance.d, instance.nets)
            for instance in found] == [
                ("xa.xl1", 160.0, ("NA", "lb_a", "VSS")),
                ("xb.xl1", 140.0, ("NB", "lb_b", "VSS"))]
    assert [instance.nets for instance in check.read_netlist(path)] == [
        None, None]


@pytest.mark.parametrize("text, top, message", [
    (PAIR_NETLIST, "nokit_pair", "no subckt nokit_pair"),
    (PAIR_NETLIST.replace("xb NB lb_b VSS coil_b", "xb NB VSS coil_b"),
     "pair", "2 nets to coil_b of 3 ports"),
    (PAIR_NETLIST.replace("xl1 la lb vss inductor2 w='8u' s='4u' d='140u'",
                          "xb la lb vss coil_b"), "pair", "calls itself"),
    (PAIR_NETLIST + ".SUBCKT coil_a la lb vss\n.ENDS\n", "pair",
     "given twice"),
    (PAIR_NETLIST.replace("xl1 la lb vss inductor2 w='8u' s='4u' d='160u'",
                          "xl1 la lb vss inductor2 extra w='8u' s='4u' "
                          "d='160u'"), "pair", "ends its nets"),
])
def test_garbled_hierarchy_fails(tmp_path, text, top, message):
    path = tmp_path / "pair.spice"
    path.write_text(text)
    with pytest.raises(check.CheckError, match=message):
        check.read_netlist(path, top)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def readings(*values):
    return tuple(check.Reading(value, (0.0, float(index)))
                 for index, value in enumerate(values))


def instance(d=160.0, turns=2, name="xl1"):
    return check.Instance(name, 8.0, 4.0, d, turns)


def coil(d=160.0, turns=2, w=(8.0,), s=(4.0,), cover=None):
    if cover is None:
        cover = check.drawn_cover(instance(d, turns))
    return check.Coil((0.0, 0.0), readings(*w), readings(*s), readings(d),
                      turns, "ok", "ok", "ok", cover)


def verdict_of(drawn):
    return check.compare([drawn], [instance()])[0].split(":")[0]


@pytest.mark.parametrize("drawn, verdict", [
    (160.0 * (1 + check.TOLERANCE) + 0.01, "fail"),
    (160.0 * (1 + check.TOLERANCE) - 0.01, "ok"),
    (160.0 * (1 - check.TOLERANCE) - 0.01, "fail"),
])
def test_tolerance_on_d(drawn, verdict):
    assert verdict_of(coil(d=drawn)) == verdict


@pytest.mark.parametrize("width, verdict", [
    (8.0 * (1 + check.TOLERANCE) + 0.005, "fail"),
    (8.0 * (1 + check.TOLERANCE) - 0.005, "ok"),
    (8.0 * (1 - check.TOLERANCE) + 0.005, "ok"),
    (8.0 * (1 - check.TOLERANCE) - 0.005, "fail"),
])
def test_tolerance_on_w(width, verdict):
    assert verdict_of(coil(w=(8.0, width, 8.0))) == verdict


@pytest.mark.parametrize("space, verdict", [
    (4.0 * (1 + check.TOLERANCE) + 0.005, "fail"),
    (4.0 * (1 + check.TOLERANCE) - 0.005, "ok"),
    (4.0 * (1 - check.TOLERANCE) + 0.005, "ok"),
    (4.0 * (1 - check.TOLERANCE) - 0.005, "fail"),
])
def test_tolerance_on_s(space, verdict):
    assert verdict_of(coil(s=(4.0, space))) == verdict


@pytest.mark.parametrize("widths", [(8.0, 8.3), (8.3, 8.0)])
def test_worst_width_is_found_in_either_order(widths):
    assert check.mismatch(coil(w=widths), instance()) == pytest.approx(
        0.3 / 8.0)
    assert "w 8.300 (3.75%)" in check.compare([coil(w=widths)],
                                              [instance()])[0]


@pytest.mark.parametrize("gaps", [(3.7, 4.1), (4.1, 3.7)])
def test_worst_gap_is_found_in_either_order(gaps):
    assert check.mismatch(coil(s=gaps), instance()) == pytest.approx(
        0.3 / 4.0)


def test_coil_without_readings_fails():
    empty = check.Coil((0.0, 0.0), (), readings(4.0), readings(160.0), 2,
                       "ok", "ok")
    with pytest.raises(check.CheckError):
        check.mismatch(empty, instance())


def test_turns_must_agree():
    findings = check.compare([coil(turns=3)], [instance(turns=2)])
    assert findings[0].startswith("fail") and "3 turns" in findings[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pairs_best_match_whichever_order(order):
    named = [instance(d=160.0, name="xa"), instance(d=140.0, name="xb")]
    named = [named[index] for index in order]
    findings = check.compare([coil(d=140.0), coil(d=160.0)], named)
    assert "xb" in findings[0] and "xa" in findings[5]
    assert not [line for line in findings if line.startswith("fail")]


def tied(d=160.0, leads=(("NA",), ()), labels=("NA", "NB")):
    return check.Coil((0.0, 0.0), readings(8.0), readings(4.0),
                      readings(d), 2, "ok", "ok", "ok",
                      check.drawn_cover(instance(d)), leads,
                      frozenset(labels))


def on(d, net, name):
    return check.Instance(name, 8.0, 4.0, d, 2, (net, name + ".lb"))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nets_of_the_leads_come_before_the_best_fit(order):
    """The coil of d 160 on NA against an instance of d 160 on NB and one
    of d 140 on NA, given in either order."""
    named = [on(160.0, "NB", "xa"), on(140.0, "NA", "xb")]
    findings = check.compare([tied()], [named[index] for index in order])
    assert findings[0].startswith("fail") and "against xb" in findings[0]


@pytest.mark.parametrize("leads, labels, clash", [
    ((("NA",), ()), ("NA",), ""),
    ((("NB",), ()), ("NA", "NB"), "LA reaches NB, not NA"),
    ((("NA", "NB"), ()), ("NA", "NB"), "LA reaches NA,NB, not NA"),
    (((), ()), ("NA",), "LA reaches no label, not NA"),
    (((), ()), ("NB",), ""),
    ((("NA",), ("NB",)), ("NA", "NB"), "LB reaches NB, not xa.lb"),
    (None, ("NA",), ""),
])
def test_net_clash(leads, labels, clash):
    assert check.net_clash(tied(leads=leads, labels=labels),
                           on(160.0, "NA", "xa")) == clash


def test_coil_whose_leads_match_no_instance_fails():
    findings = check.compare([tied(leads=(("NC",), ()))],
                             [on(160.0, "NA", "xa")])
    assert findings[0].startswith("fail")
    assert "on the nets of its leads" in findings[0]
    assert "LA reaches NC, not NA" in findings[0]


def test_extra_instance_fails():
    findings = check.compare([coil()], [instance(), instance(name="xl2")])
    assert findings[-1].startswith("fail") and "xl2" in findings[-1]


def test_nothing_to_check_fails():
    assert check.compare([], [])[0].startswith("fail")


# ---------------------------------------------------------------------------
# Layouts
# ---------------------------------------------------------------------------

def test_drawn_coil_passes(files):
    assert failures(*files) == []


def test_drawn_sizes_read_back(files):
    found = check.read_coils(files[1], files[0])
    assert [(c.w, c.s, c.d, c.nr_r) for c in found] == [(8.0, 4.0, 160.0, 2)]


def test_every_side_is_read(files):
    """Tracks on all eight sides of both turns, and the inner diameter
    across all four pairs of opposite sides."""
    found, = check.read_coils(files[1], files[0])

    def bearings(readings):
        return {round(math.degrees(math.atan2(y, x)) / 45) % 8
                for x, y in (reading.at for reading in readings)
                if math.hypot(x, y) > 1.0}

    assert bearings(found.widths) == set(range(8))
    assert bearings(found.gaps) == set(range(8))
    assert len(found.widths) >= 16
    for reading in found.diameters:
        assert reading.value == pytest.approx(160.0, abs=0.01)
    assert len(found.diameters) >= 4


def box_um(x0, y0, x1, y1):
    return kdb.Region(kdb.Box(kit.um(x0), kit.um(y0), kit.um(x1),
                              kit.um(y1)))


def reshape(layer, add=(), cut=()):
    """An edit that adds and removes boxes (um) on one layer."""
    def change(layout, cell):
        index = layout.layer(*layer)
        shapes = kdb.Region(cell.shapes(index))
        for box in add:
            shapes += box_um(*box)
        for box in cut:
            shapes -= box_um(*box)
        cell.shapes(index).clear()
        cell.shapes(index).insert(shapes.merged())
    return change


def fail_lines(name, gds, spice):
    return [line for line in failures(name, gds, spice)
            if "shield" not in line and "ring" not in line]


# The two-turn coil's outer turn runs from 92 to 100 um off centre on each
# side, its inner turn from 80 to 88 um, and the flats are straight for
# 38 um either side of the middle.

def test_one_track_widened_by_a_tenth_fails(files):
    name, gds, spice = files
    edited(gds, name, reshape(kit.TOPMETAL2, add=[(100, -30, 100.8, 30)]))
    found = fail_lines(name, gds, spice)
    assert len(found) == 1 and "w 8.800 (10.00%)" in found[0]


def test_one_gap_widened_by_a_tenth_fails(files):
    """The outer turn's right side moved out by 0.4 um, its width kept."""
    name, gds, spice = files
    edited(gds, name, reshape(kit.TOPMETAL2, add=[(100, -30, 100.4, 30)],
                              cut=[(92, -30, 92.4, 30)]))
    found = fail_lines(name, gds, spice)
    assert len(found) == 1 and "s 4.400 (10.00%)" in found[0]


def test_both_side_flats_of_the_outer_turn_widened_fail(tmp_path):
    """The three-turn coil with the outer turn's left and right sides drawn
    8.8 um wide, which the narrowest-track reading passed at 1.18 %."""
    device = Spiral(w=8.0, s=4.0, d=136.0, nr_r=3)
    layout = kit.new_layout()
    cell = device.layout(layout)
    gds = tmp_path / "coil3.gds"
    layout.write(str(gds))
    spice = tmp_path / "coil3.spice"
    spice.write_text(netlist_text(d="136u", turns="3"))
    assert fail_lines(cell.name, gds, spice) == []
    edited(gds, cell.name, reshape(kit.TOPMETAL2,
                                   add=[(100, -38, 100.8, 38),
                                        (-100.8, -38, -100, 38)]))
    found = fail_lines(cell.name, gds, spice)
    assert len(found) == 1 and "w 8.800 (10.00%)" in found[0]


@pytest.mark.parametrize("change, verdict", [
    ({"w": 8.15}, "ok"), ({"w": 8.17}, "fail"),
    ({"w": 7.85}, "ok"), ({"w": 7.83}, "fail"),
    ({"s": 4.07}, "ok"), ({"s": 4.09}, "fail"),
    ({"s": 3.93}, "ok"), ({"s": 3.91}, "fail"),
])
def test_drawn_w_and_s_either_side_of_the_tolerance(tmp_path, change,
                                                    verdict):
    """Coils drawn 1.75 to 2.25 % off the netlist's 8 um and 4 um."""
    values = {"w": 8.0, "s": 4.0, "d": 160.0, "nr_r": 2}
    values.update(change)
    layout = kit.new_layout()
    cell = Spiral(**values).layout(layout)
    gds = tmp_path / "coil.gds"
    layout.write(str(gds))
    spice = tmp_path / "coil.spice"
    spice.write_text(netlist_text())
    findings = check.compare(check.read_coils(gds, cell.name),
                             check.read_netlist(spice))
    assert findings[0].split(":")[0] == verdict


def test_coil_with_one_turn_fewer_fails(tmp_path):
    layout = kit.new_layout()
    cell = Spiral(w=8.0, s=4.0, d=160.0, nr_r=1).layout(layout)
    gds = tmp_path / "coil.gds"
    layout.write(str(gds))
    spice = tmp_path / "coil.spice"
    spice.write_text(netlist_text())
    found = failures(cell.name, gds, spice)
    assert any("no inductor2 of 1 turns" in line for line in found)
    assert any("xl1 of the netlist has no coil" in line for line in found)


def test_marker_over_a_plain_plate_cannot_be_read(files):
    """A solid TopMetal2 plate under a marker has no gap or inner
    diameter to read, which must stop the check."""
    name, gds, spice = files

    def plate(layout, cell):
        cell.shapes(layout.layer(*kit.TOPMETAL2)).insert(
            kdb.Box(kit.um(400), 0, kit.um(440), kit.um(40)))
        cell.shapes(layout.layer(*kit.IND)).insert(
            kdb.Box(kit.um(390), kit.um(-10), kit.um(450), kit.um(50)))

    edited(gds, name, plate)
    with pytest.raises(check.CheckError, match="no gap"):
        check.read_coils(gds, name)


def test_shield_without_contacts_is_found(files):
    name, gds, spice = files
    edited(gds, name, lambda layout, cell: cell.shapes(
        layout.layer(*kit.CONT)).clear())
    found = failures(*files)
    assert len(found) == 1
    assert "shield: ground shield not contacted to the coil's ring" \
        in found[0]


def test_floating_strip_is_found(files):
    """One strip cut free of the ring's Metal1."""
    name, gds, spice = files
    edited(gds, name, reshape(kit.METAL1, cut=[(-1.5, -111.2, 1.5, -109)]))
    found = failures(*files)
    assert len(found) == 1 and "1 piece(s) of the ground shield" in found[0]


def test_removed_shield_is_found(files):
    name, gds, spice = files

    def drop_shield(layout, cell):
        coil_box = cell.dbbox()
        index = layout.layer(*kit.METAL1)
        inner = kdb.Region(cell.shapes(index)) & kdb.Region(
            kdb.Box(-kit.um(100), -kit.um(100), kit.um(100), kit.um(100)))
        cell.shapes(index).clear()
        ring = kdb.Region(cell.shapes(layout.layer(*kit.ACTIV)))
        cell.shapes(index).insert(ring - inner)

    edited(gds, name, drop_shield)
    assert any("no ground shield" in line for line in failures(*files))


def test_shield_loop_is_found(files):
    name, gds, spice = files

    def close_loop(layout, cell):
        index = layout.layer(*kit.METAL1)
        square = kdb.Region(kdb.Box(-kit.um(60), -kit.um(60), kit.um(60),
                                    kit.um(60)))
        hole = kdb.Region(kdb.Box(-kit.um(50), -kit.um(50), kit.um(50),
                                  kit.um(50)))
        cell.shapes(index).insert(square - hole)

    edited(gds, name, close_loop)
    assert any("closes a loop" in line for line in failures(*files))


def test_missing_ring_is_found(files):
    name, gds, spice = files
    edited(gds, name, lambda layout, cell: cell.shapes(
        layout.layer(*kit.PSD)).clear())
    found = failures(*files)
    assert any("no ptap ring" in line for line in found)


# ---------------------------------------------------------------------------
# Shield cover by quadrant
# ---------------------------------------------------------------------------

DRAWN = dict(check.drawn_cover(instance()))


def cover_with(changes):
    """The drawn cover with {quadrant: change} added, in quadrant order."""
    return tuple((name, DRAWN[name] + changes.get(name, 0.0))
                 for name in check.QUADRANTS)


def cover_line(cover):
    findings = check.compare([coil(cover=cover)], [instance()])
    return next(line for line in findings if "cover:" in line)


def test_drawn_cover_is_the_same_in_every_quadrant():
    assert len(set(DRAWN.values())) == 1
    assert 0.6 < DRAWN["upper right"] < 0.7


@pytest.mark.parametrize("change, verdict", [
    (-0.0199, "ok"), (-0.0201, "fail"), (0.0199, "ok"), (0.0201, "fail"),
])
@pytest.mark.parametrize("quadrant", ["upper right", "lower right"])
def test_cover_either_side_of_the_tolerance(change, verdict, quadrant):
    line = cover_line(cover_with({quadrant: change}))
    assert line.startswith(verdict)
    if verdict == "fail":
        assert f"of the {quadrant} quadrant" in line


@pytest.mark.parametrize("order", [
    ("upper right", "lower left"),
    ("lower left", "upper right"),
])
def test_worst_quadrant_is_named_in_either_order(order):
    changes = {order[0]: -0.03, order[1]: -0.06}
    line = cover_line(cover_with(changes))
    assert line.startswith("fail") and f"of the {order[1]} quadrant" in line


@pytest.mark.parametrize("cover", [
    (),
    (("upper right", 0.64),),
    tuple((name, 0.64) for name in check.QUADRANTS[:3]) + (("middle", 0.64),),
])
def test_missing_or_garbled_cover_cannot_be_judged(cover):
    with pytest.raises(check.CheckError):
        check.compare([coil(cover=cover)], [instance()])


def test_instance_the_primitive_cannot_draw_cannot_be_judged():
    """d under the least inner diameter for two turns of 8 um."""
    with pytest.raises(check.CheckError, match="cannot draw"):
        check.drawn_cover(check.Instance("xl1", 8.0, 4.0, 20.0, 2))


def test_one_quadrant_of_the_shield_removed_fails(files):
    """All Metal1 cut from the upper right quadrant, inside the ring."""
    name, gds, spice = files
    edited(gds, name, reshape(kit.METAL1, cut=[(1.5, 1.5, 108, 108)]))
    found = failures(*files)
    assert len(found) == 1
    assert "cover: ground shield covers 2.0% of the upper right quadrant" \
        in found[0]


@pytest.mark.parametrize("strips, verdict", [(1, "ok"), (2, "fail")])
def test_strips_cut_from_one_quadrant(files, strips, verdict):
    """Strips of the right quarter cut at y = 5 and 8 um; each holds 2 um
    by about 92 um of the upper right quadrant, 1.8 % of its 100 um
    square."""
    name, gds, spice = files
    cuts = [(5, 3 * k + 2, 110, 3 * k + 4) for k in range(1, strips + 1)]
    edited(gds, name, reshape(kit.METAL1, cut=cuts))
    found = [line for line in failures(*files) if "cover:" in line]
    assert (found == []) == (verdict == "ok")


# ---------------------------------------------------------------------------
# Ring round the coil
# ---------------------------------------------------------------------------

# The two-turn coil's ring runs 110 to 110.3 um off centre, opened on its
# right side from y = 1 to 2 um.

def ring_fails(name, gds, spice):
    return [line for line in failures(name, gds, spice)
            if ", ring:" in line]


def test_drawn_ring_has_one_opening(files):
    name, gds, _ = files
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    rings = check.merged(layout, cell, kit.ACTIV) & check.merged(
        layout, cell, kit.PSD)
    assert rings.count() == 1 and next(rings.each()).holes() == 0
    gap = box_um(110, 1, 110.3, 2)
    assert (rings & gap).is_empty()


def test_ring_closed_on_activ_fails(files):
    """Activ alone over the opening closes the ring through its p+."""
    name, gds, spice = files
    edited(gds, name, reshape(kit.ACTIV, add=[(110, 1, 110.3, 2)]))
    assert failures(*files) == [
        "fail: coil at (0.0, 0.0) um, ring: ptap ring round the coil "
        "closed, with no opening"]


def bridged(bridge):
    def change(layout, cell):
        for layer, box in BRIDGES[bridge]:
            cell.shapes(layout.layer(*layer)).insert(
                kdb.Box(*[kit.um(value) for value in box]))
    return change


@pytest.mark.parametrize("bridge, failed", [
    (None, []),
    ("metal1", ["loop"]),
    ("activ", ["ring", "loop"]),
    ("gatpoly", ["loop"]),
])
def test_bridged_opening_fails_the_check(files, capsys, bridge, failed):
    name, gds, spice = files
    edited(gds, name, bridged(bridge))
    assert check.main([f"{name}={gds},{spice}"]) == (1 if failed else 0)
    lines = [line for line in capsys.readouterr().out.splitlines()
             if ": fail: " in line]
    assert [line.split("um, ")[1].split(":")[0] for line in lines] == failed


@pytest.mark.parametrize("widen, verdict", [(0.0, "ok"), (0.005, "fail")])
def test_opening_up_to_what_the_primitive_draws(files, widen, verdict):
    name, gds, spice = files
    edited(gds, name, reshape(kit.ACTIV, cut=[(110, 2, 110.3, 2 + widen)]))
    found = ring_fails(*files)
    assert (found == []) == (verdict == "ok")
    if found:
        assert "no ptap ring round the coil" in found[0]


def test_second_opening_fails(files):
    name, gds, spice = files
    edited(gds, name, reshape(kit.ACTIV, cut=[(-110.3, -40, -110, -39.5)]))
    found = ring_fails(*files)
    assert len(found) == 1 and "broken in 2 places" in found[0]


def test_side_missing_fails(files):
    name, gds, spice = files
    edited(gds, name, reshape(kit.ACTIV, cut=[(-111, -109, -109, 109)]))
    assert any("no ptap ring" in line for line in ring_fails(*files))


def test_contacts_off_the_coil_ring_do_not_tie_the_shield(files):
    """The ring's contacts removed and a ptap patch with contacts placed
    under a shield strip inside the coil: the shield reaches pSD Activ,
    but not the ring round the coil."""
    name, gds, spice = files

    def patch(layout, cell):
        cell.shapes(layout.layer(*kit.CONT)).clear()
        for layer, box in ((kit.ACTIV, (-0.5, -70, 0.5, -69)),
                           (kit.PSD, (-0.6, -70.1, 0.6, -68.9)),
                           (kit.CONT, (-0.08, -69.58, 0.08, -69.42))):
            cell.shapes(layout.layer(*layer)).insert(
                kdb.Box(*[kit.um(value) for value in box]))

    edited(gds, name, patch)
    found = failures(*files)
    assert any("not contacted to the coil's ring" in line for line in found)


@pytest.mark.parametrize("layer", [kit.IND_PIN, kit.IND_TEXT])
def test_coil_without_its_pins_is_found(files, layer):
    name, gds, spice = files
    edited(gds, name, lambda layout, cell: cell.shapes(
        layout.layer(*layer)).clear())
    found = failures(*files)
    assert len(found) == 1 and "text: no single LA and LB label" in found[0]


def test_coil_without_its_text_is_found(files):
    name, gds, spice = files
    edited(gds, name, lambda layout, cell: cell.shapes(
        layout.layer(*kit.TEXT)).clear())
    found = failures(*files)
    assert any("text: no inductor2 text" in line for line in found)


def test_unnamed_coil_beside_a_named_one_is_found(files, tmp_path):
    """A second coil with its IND marker but neither its text nor an
    inductor2 in the netlist."""
    name, gds, spice = files

    def add_unnamed(layout, cell):
        other = kit.new_layout()
        copy = COIL.layout(other)
        copy.flatten(True)
        for layer in (kit.TEXT,):
            found = other.find_layer(*layer)
            if found is not None:
                copy.shapes(found).clear()
        shift = kdb.Trans(kit.um(400), 0)
        for index in other.layer_indexes():
            info = other.get_info(index)
            target = layout.layer(info)
            cell.shapes(target).insert(
                kdb.Region(copy.shapes(index)).transformed(shift))

    edited(gds, name, add_unnamed)
    found = failures(*files)
    assert any("text: no inductor2 text" in line for line in found)
    assert len(check.read_coils(gds, name)) == 2


def test_missing_layout_fails(tmp_path):
    with pytest.raises(check.CheckError):
        check.read_coils(tmp_path / "none.gds", "cell")


def test_missing_cell_fails(files):
    with pytest.raises(check.CheckError):
        check.read_coils(files[1], "nokit_cell")


def test_main_exit_codes(files, tmp_path):
    name, gds, spice = files
    assert check.main([f"{name}={gds},{spice}"]) == 0
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(netlist_text(d="150u"))
    assert check.main([f"{name}={gds},{wrong}"]) == 1
    assert check.main([f"{name}={gds}"]) == 2


# ---------------------------------------------------------------------------
# Coils tied to their instances
# ---------------------------------------------------------------------------

PAIR_COILS = (Spiral(w=8.0, s=4.0, d=160.0, nr_r=2),
              Spiral(w=8.0, s=4.0, d=140.0, nr_r=2))


def pair_files(tmp_path, nets):
    """The two coils 400 um apart, LA of each labelled on TopMetal2 with
    its net from nets, and the netlist that places coil_a on NA."""
    layout = kit.new_layout()
    top = layout.create_cell("pair")
    for index, (device, net) in enumerate(zip(PAIR_COILS, nets)):
        cell, pins = device.draw(layout)
        x = 400.0 * index
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x, 0.0)))
        x0, y0, x1, y1 = pins["la"]
        top.shapes(layout.layer(*kit.TOPMETAL2_TEXT)).insert(kdb.Text(
            net, kdb.Trans(kit.um(x + (x0 + x1) / 2), kit.um((y0 + y1) / 2))))
    gds = tmp_path / "pair.gds"
    layout.write(str(gds))
    spice = tmp_path / "pair.spice"
    spice.write_text(PAIR_NETLIST)
    return f"pair={gds},{spice}"


@pytest.mark.parametrize("nets, code", [(("NA", "NB"), 0), (("NB", "NA"), 1)])
def test_coils_exchanged_in_place_fail(tmp_path, capsys, nets, code):
    """With the coils' labels exchanged, each coil is held against the
    instance on its own LA and fails on d, which best fit alone passes."""
    assert check.main([pair_files(tmp_path, nets)]) == code
    lines = [line for line in capsys.readouterr().out.splitlines()
             if " against " in line]
    held = {"d 160.000": "xb.xl1" if code else "xa.xl1",
            "d 140.000": "xa.xl1" if code else "xb.xl1"}
    assert len(lines) == 2
    for line in lines:
        drawn = next(size for size in held if size in line)
        assert f"against {held[drawn]}" in line
        assert line.startswith("pair: fail" if code else "pair: ok")
