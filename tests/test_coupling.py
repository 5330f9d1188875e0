# ---------------------------------------------------------------------------
# test_coupling.py   mutual inductance between coils of a layout
# ---------------------------------------------------------------------------

import math

import klayout.db as kdb
import numpy as np
import pytest

from nargen import kit
from nargen.blocks import lna_top
from nargen.models import coupling, drawn, partial

MU0 = 4e-7 * math.pi
UM = 1e-6

# Polygon sides of a circular loop
CIRCLE_SIDES = 180

# Partial sum against Maxwell's coaxial circles, relative
COAXIAL_TOLERANCE = 1e-3

# Partial sum against the coplanar dipole estimate, relative. The next
# term of the expansion is about 1.5 % for squares 6 sizes apart.
DIPOLE_TOLERANCE = 0.03


def nearly(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


# ---------------------------------------------------------------------------
# Closed forms
# ---------------------------------------------------------------------------

def elliptic(m):
    """Complete elliptic integrals K(m) and E(m) of parameter m = k^2, by
    the arithmetic-geometric mean."""
    a, b, c = 1.0, math.sqrt(1 - m), math.sqrt(m)
    total, power = c * c / 2, 0.5
    while abs(c) > 1e-16:
        a, b, c = (a + b) / 2, math.sqrt(a * b), (a - b) / 2
        power *= 2
        total += power * c * c
    first = math.pi / (2 * a)
    return first, first * (1 - total)


def coaxial_circles(a, b, height):
    """Maxwell's formula for two coaxial circles, "A Treatise on
    Electricity and Magnetism" (Maxwell), Article 701."""
    m = 4 * a * b / ((a + b) ** 2 + height ** 2)
    k = math.sqrt(m)
    first, second = elliptic(m)
    return MU0 * math.sqrt(a * b) * ((2 / k - k) * first - 2 / k * second)


def coplanar_dipoles(area, other, distance):
    """Two small loops side by side in one plane, same winding sense."""
    return -MU0 * area * other / (4 * math.pi * distance ** 3)


def circle(radius, height):
    angles = np.linspace(0, 2 * math.pi, CIRCLE_SIDES + 1)
    points = [(radius * math.cos(t), radius * math.sin(t), height)
              for t in angles]
    return [partial.Segment(points[i], points[i + 1], 1e-7, 1e-7)
            for i in range(CIRCLE_SIDES)]


def square(x, side, width=1.0):
    """Counter-clockwise square path centred on (x, 0), in um."""
    half = side / 2
    corners = [(x + half, -half), (x + half, half), (x - half, half),
               (x - half, -half)]
    return [drawn.Track(corners[i], corners[(i + 1) % 4], width, "TopMetal2")
            for i in range(4)]


def reversed_path(tracks):
    return [drawn.Track(track.end, track.start, track.width, track.layer)
            for track in reversed(tracks)]


def closed(tracks):
    """A path closed straight across from its last end to its start."""
    return list(tracks) + [drawn.Track(tracks[-1].end, tracks[0].start,
                                       tracks[0].width, "TopMetal2")]


def moment(coil):
    """Signed area (m^2) of a coil's path closed across its pins."""
    points = [track.start for track in coil.tracks] + [coil.tracks[-1].end]
    x0, y0 = coil.centre
    area = 0.0
    for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]):
        area += ((ax - x0) * (by - y0) - (ay - y0) * (bx - x0)) / 2
    return area * UM ** 2


def test_elliptic_integrals_at_known_points():
    """K(0) = E(0) = pi / 2. At m = 1/2, K = Gamma(1/4)^2 / (4 sqrt(pi)),
    and Legendre's relation gives E = K / 2 + pi / (4 K)."""
    assert elliptic(0.0) == pytest.approx((math.pi / 2, math.pi / 2),
                                          abs=1e-12)
    first = math.gamma(0.25) ** 2 / (4 * math.sqrt(math.pi))
    assert elliptic(0.5) == pytest.approx(
        (first, first / 2 + math.pi / (4 * first)), abs=1e-12)


@pytest.mark.parametrize("height", [40 * UM, 150 * UM])
def test_coaxial_circles_against_maxwell(height):
    a, b = 100 * UM, 60 * UM
    total = partial.mutual_between(circle(a, 0.0), circle(b, height))
    assert total == nearly(coaxial_circles(a, b, height), COAXIAL_TOLERANCE)


def test_squares_side_by_side_against_dipoles():
    """Squares of 100 and 60 um, 600 um apart, one way round: M < 0."""
    total = coupling.mutual(square(0, 100), square(600, 60))
    expected = coplanar_dipoles((100 * UM) ** 2, (60 * UM) ** 2, 600 * UM)
    assert expected < 0
    assert total == nearly(expected, DIPOLE_TOLERANCE)


def test_reversed_square_flips_the_sign():
    one = coupling.mutual(square(0, 100), square(600, 60))
    other = coupling.mutual(square(0, 100), reversed_path(square(600, 60)))
    assert other == nearly(-one, 1e-9)


@pytest.mark.parametrize("first, second", [(100, 60), (60, 100)])
def test_unequal_squares_in_both_orders(first, second):
    one, two = square(0, first), square(450, second)
    assert coupling.mutual(one, two) == nearly(coupling.mutual(two, one),
                                               1e-9)


# ---------------------------------------------------------------------------
# Coils of a floorplan
# ---------------------------------------------------------------------------

def lna_pair(where):
    """L_G at the origin and L_D at a placement, as one pair."""
    pair, = coupling.floorplan_couplings(
        [(lna_top.L_G, coupling.placement(0, 0)), (lna_top.L_D, where)])
    return pair


@pytest.fixture(scope="module")
def side_by_side():
    return lna_pair(coupling.placement(400, 0))


@pytest.fixture(scope="module")
def mirrored():
    return lna_pair(coupling.placement(400, 0, 180, True))


def test_pair_is_named_and_placed(side_by_side):
    assert side_by_side.first.name == "L_G"
    assert side_by_side.second.name == "L_D"
    assert side_by_side.first.size == "12/3/178.83/3"
    assert side_by_side.second.size == "12/3/130/3"
    assert side_by_side.distance == pytest.approx(400.0, abs=1e-6)


def test_path_runs_from_la_to_lb(side_by_side, mirrored):
    """LA is on the left of the unturned coil and on the right of the
    mirrored one, and LA to LB runs clockwise in the first."""
    for coil, la_side in ((side_by_side.first, -1), (mirrored.second, 1)):
        x = coil.centre[0]
        start, end = coil.tracks[0].start, coil.tracks[-1].end
        assert (start[0] - x) * la_side > 0 > (end[0] - x) * la_side
        for before, after in zip(coil.tracks, coil.tracks[1:]):
            assert math.dist(before.end, after.start) < 1e-6
    assert moment(side_by_side.first) < 0 < moment(mirrored.second)


def test_side_by_side_coils_couple_negatively(side_by_side):
    assert side_by_side.mutual < 0
    assert side_by_side.k == nearly(
        side_by_side.mutual / math.sqrt(side_by_side.first_inductance
                                        * side_by_side.second_inductance),
        1e-12)
    assert side_by_side.first_inductance == nearly(
        drawn.drawn_inductance(lna_top.L_G), 1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_k_holds_m_over_both_inductances(order):
    """L_G and L_S, whose inductances differ about eightfold, in either
    order; each inductance is computed from its primitive alone."""
    devices = [(lna_top.L_G, coupling.placement(0, 0)),
               (lna_top.L_S, coupling.placement(400, 0))]
    pair, = coupling.floorplan_couplings([devices[index] for index in order])
    first, second = (drawn.drawn_inductance(devices[index][0])
                     for index in order)
    assert pair.first_inductance == nearly(first, 1e-6)
    assert pair.second_inductance == nearly(second, 1e-6)
    assert pair.k == nearly(pair.mutual / math.sqrt(first * second), 1e-6)
    assert max(first, second) > 4 * min(first, second)


def test_mirrored_coil_flips_the_sign(side_by_side, mirrored):
    """The mirrored coil differs from the turned-round one only in its
    crossovers."""
    assert mirrored.mutual > 0
    assert mirrored.mutual == nearly(-side_by_side.mutual, 1e-3)


def test_swapped_pins_flip_the_sign(side_by_side):
    layout, cell = coupling.floorplan(
        [(lna_top.L_G, coupling.placement(0, 0)),
         (lna_top.L_D, coupling.placement(400, 0))])
    device = layout.cell(lna_top.L_D.name)
    for shape in device.shapes(layout.layer(*kit.IND_TEXT)).each():
        shape.text_string = {"LA": "LB", "LB": "LA"}[shape.text_string]
    pair, = coupling.couplings(layout, cell)
    assert {pair.first.name, pair.second.name} == {"L_G", "L_D"}
    assert pair.mutual == nearly(-side_by_side.mutual, 1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_coils_in_both_orders(side_by_side, order):
    coils = (side_by_side.first, side_by_side.second)
    one, two = (coils[index] for index in order)
    assert coupling.mutual(one.tracks, two.tracks) == nearly(
        side_by_side.mutual, 1e-9)


def test_far_coils_against_dipoles():
    """Paths closed across their pins, 1500 um apart, against the dipoles
    of their own areas. The next term is about 1 %."""
    first, second = sorted(
        coupling.read_coils(*coupling.floorplan(
            [(lna_top.L_G, coupling.placement(0, 0)),
             (lna_top.L_D, coupling.placement(1500, 0))])),
        key=lambda coil: coil.centre[0])
    total = coupling.mutual(closed(first.tracks), closed(second.tracks))
    expected = coplanar_dipoles(moment(first), moment(second), 1500 * UM)
    assert total == nearly(expected, DIPOLE_TOLERANCE)


# ---------------------------------------------------------------------------
# Overlap and faults
# ---------------------------------------------------------------------------

def cell_width(device):
    layout = kdb.Layout()
    layout.dbu = kit.DBU_UM
    return device.layout(layout).dbbox().width()


def test_coils_at_one_place_are_refused():
    with pytest.raises(kit.ParameterError, match="overlaps"):
        coupling.floorplan([(lna_top.L_G, coupling.placement(0, 0)),
                            (lna_top.L_G, coupling.placement(0, 0))])


@pytest.mark.parametrize("gap, fits", [(0.0, True), (-0.01, False)])
def test_coils_may_touch_but_not_overlap(gap, fits):
    width = cell_width(lna_top.L_S) + gap
    placements = [(lna_top.L_S, coupling.placement(0, 0)),
                  (lna_top.L_S, coupling.placement(width, 0))]
    if not fits:
        with pytest.raises(kit.ParameterError, match="overlaps"):
            coupling.floorplan(placements)
        return
    coils = coupling.read_coils(*coupling.floorplan(placements))
    assert [coil.name for coil in coils] == ["L_S", "L_S"]


def test_overlapping_markers_fail():
    """Drawn over each other, two coils merge into one marker."""
    layout = kdb.Layout()
    layout.dbu = kit.DBU_UM
    top = layout.create_cell("stacked")
    device = lna_top.L_S.layout(layout)
    for x in (0.0, 100.0):
        top.insert(kdb.DCellInstArray(device.cell_index(),
                                      kdb.DTrans(x, 0.0)))
    with pytest.raises(coupling.ReadError, match="2 inductor2 texts"):
        coupling.read_coils(layout, top)


def single(device=lna_top.L_S):
    layout = kdb.Layout()
    layout.dbu = kit.DBU_UM
    top = layout.create_cell("single")
    top.insert(kdb.DCellInstArray(device.layout(layout).cell_index(),
                                  kdb.DTrans()))
    return layout, top


def test_one_coil_gives_no_pair():
    assert coupling.couplings(*single()) == []


def erase(layout, layer, keep=lambda shape: False):
    for cell in layout.each_cell():
        shapes = cell.shapes(layout.layer(*layer))
        for shape in [shape for shape in shapes.each() if not keep(shape)]:
            shapes.erase(shape)


@pytest.mark.parametrize("pin", ["LA", "LB"])
def test_coil_without_a_label_fails(pin):
    layout, top = single()
    erase(layout, kit.IND_TEXT, lambda shape: shape.text_string != pin)
    with pytest.raises(coupling.ReadError, match=f"0 {pin} labels"):
        coupling.read_coils(layout, top)


def test_labels_on_one_lead_fail():
    layout, top = single()
    layer = layout.layer(*kit.IND_TEXT)
    device = layout.cell(lna_top.L_S.name)
    where = {shape.text_string: shape.text_trans
             for shape in device.shapes(layer).each()}
    erase(layout, kit.IND_TEXT, lambda shape: shape.text_string != "LB")
    device.shapes(layer).insert(kdb.Text("LB", where["LA"]))
    with pytest.raises(coupling.ReadError, match="do not end under"):
        coupling.read_coils(layout, top)


@pytest.mark.parametrize("tracks, message", [
    (square(0, 100), "0 starts"),
    (square(0, 100)[::2], "2 starts"),
])
def test_path_that_is_no_single_chain_fails(tracks, message):
    with pytest.raises(coupling.ReadError, match=message):
        coupling._chain(tracks)


def test_coil_without_pin_shapes_fails():
    layout, top = single()
    erase(layout, kit.IND_PIN)
    with pytest.raises(coupling.ReadError, match="no IND_PIN shape"):
        coupling.read_coils(layout, top)


def test_marker_without_device_text_fails():
    layout, top = single()
    erase(layout, kit.TEXT)
    with pytest.raises(coupling.ReadError, match="0 inductor2 texts"):
        coupling.read_coils(layout, top)


def test_cell_without_coil_fails():
    layout = kdb.Layout()
    cell = layout.create_cell("empty")
    with pytest.raises(coupling.ReadError, match="no IND marker"):
        coupling.couplings(layout, cell)


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(coupling.ReadError, match="not found"):
        coupling.read_gds(tmp_path / "none.gds", "top")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout " * 20)
    with pytest.raises(coupling.ReadError, match="unreadable"):
        coupling.read_gds(garbled, "top")
    layout, _ = single()
    written = tmp_path / "single.gds"
    layout.write(str(written))
    with pytest.raises(coupling.ReadError, match="no cell"):
        coupling.read_gds(written, "lna_top")


@pytest.mark.parametrize("d, name", [(130.0 * 1.019, "L_D"),
                                     (130.0 * 1.021, "-"),
                                     (130.0 / 1.021, "-")])
def test_coil_named_within_the_check_tolerance(d, name):
    coil = coupling.Coil((0.0, 0.0), 12.0, 3.0, d, 3, ())
    assert coil.name == name


def test_rotation_off_the_right_angles_is_refused():
    with pytest.raises(kit.ParameterError, match="multiple of 90"):
        coupling.placement(0, 0, 45)


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def test_command_prints_the_pairs(tmp_path, capsys):
    layout, _ = coupling.floorplan(
        [(lna_top.L_D, coupling.placement(0, 0)),
         (lna_top.L_S, coupling.placement(0, 400, 90))])
    path = tmp_path / "floorplan.gds"
    layout.write(str(path))
    assert coupling.main([str(path), "floorplan"]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[0] == f"{coupling.COMMAND} {path} floorplan"
    row = lines[-1].split()
    assert {row[0], row[4]} == {"L_D", "L_S"}
    assert float(row[-3]) == pytest.approx(400.0, abs=0.05)
    assert float(row[-1]) < 0


def test_command_on_one_coil_says_no_pair(tmp_path, capsys):
    layout, _ = single()
    path = tmp_path / "single.gds"
    layout.write(str(path))
    assert coupling.main([str(path), "single"]) == 0
    assert "no pair" in capsys.readouterr().out


def test_command_on_a_missing_gds_fails(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "none.gds"), "top"]) == 1
    assert "not found" in capsys.readouterr().err


def test_every_arrangement_can_be_drawn():
    rows = coupling.arrangements()
    distances = [row[3] for row in rows
                 if row[:3] == ("L_G", "L_D", "side by side")]
    assert distances == [300, 350, 400, 450, 500, 550, 600]
    for row in rows:
        coupling.floorplan(row[-1])


def test_spacing_table_prints_its_rows(capsys):
    rows = coupling.arrangements()[:1]
    assert coupling.spacing(rows, jobs=1) == 0
    row = capsys.readouterr().out.strip().splitlines()[-1].split()
    assert row[:2] == ["L_G", "L_D"]
    assert float(row[-1]) < 0


def test_spacing_of_no_rows_fails():
    with pytest.raises(kit.ParameterError):
        coupling.spacing([])
