# ---------------------------------------------------------------------------
# spiral.py   coils in a GDS against their inductor2 parameters
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from nargen import kit
from nargen.checks import rings
from nargen.primitives import spiral as spiral_primitive

# Drawn against netlist, relative, for every reading of w, s and d
TOLERANCE = 0.02

# Edge pairs closer to parallel than this, in degrees, are read
PARALLEL_DEG = 1

# An edge runs along the octagon side at its place when the sine of the
# angle between them is under this
ALONG_SIDE = 0.1

# Share of each quadrant of the coil's square that the shield's Metal1
# covers, held within this of what the spiral primitive draws there
COVER_TOLERANCE = 0.02
QUADRANTS = ("upper right", "upper left", "lower left", "lower right")

# Widest opening of a coil's ptap ring, as the primitive draws it (um)
RING_OPENING = spiral_primitive.RING_OPENING

# Half-size of the square cut from the shield's centre in the loop test
CENTRE_CUT = kit.um(0.5)

# Coil pins in the order of inductor2's la and lb
PINS = ("LA", "LB")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(meg|[fpnumk])?$", re.IGNORECASE)


class CheckError(RuntimeError):
    """An input the check cannot read."""


@dataclass(frozen=True)
class Reading:
    """One width, gap or inner diameter read from the layout, in um."""

    value: float
    at: tuple


@dataclass(frozen=True)
class Coil:
    """One drawn coil: every track width, every gap between neighbouring
    turns and the inner diameter across each pair of opposite sides.

    leads holds the label names that LA and LB reach, each a sorted tuple,
    and labels every label name of the cell; leads is None where they were
    not read.
    """

    centre: tuple
    widths: tuple
    gaps: tuple
    diameters: tuple
    nr_r: int
    shield: str
    ring: str
    text: str = "ok"
    cover: tuple = ()
    leads: tuple = None
    labels: frozenset = frozenset()

    @property
    def w(self):
        return _median(self.widths)

    @property
    def s(self):
        return _median(self.gaps)

    @property
    def d(self):
        return _median(self.diameters)


def _median(readings):
    values = sorted(reading.value for reading in readings)
    if not values:
        raise CheckError("no reading to take the median of")
    return values[len(values) // 2]


@dataclass(frozen=True)
class Instance:
    """One inductor2 of the netlist, sizes in um, and the nets of its la,
    lb and sub in the checked cell where the netlist was read from it."""

    name: str
    w: float
    s: float
    d: float
    nr_r: int
    nets: tuple = None


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def value_of(text):
    """A SPICE number with an optional scale suffix; quotes are dropped."""
    match = NUMBER.match(text.strip().strip("'\""))
    if not match:
        raise CheckError(f"unparsed number {text!r}")
    number = float(match.group(1)) * SUFFIX[(match.group(2) or "").lower()]
    if not math.isfinite(number):
        raise CheckError(f"number {text!r} is not finite")
    return number


def statements(path):
    """SPICE statements of a netlist with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist {path} not found")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            if not joined:
                raise CheckError(f"{path}: continuation with no statement")
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def instance_of(words, nets=None):
    """The Instance of one inductor2 statement, split into words."""
    params = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if key.lower() in params:
                raise CheckError(f"{words[0]} gives {key} twice")
            params[key.lower()] = value
    missing = [key for key in ("w", "s", "d", "nr_r") if key not in params]
    if missing:
        raise CheckError(f"{words[0]} lacks {', '.join(missing)}")
    turns = value_of(params["nr_r"])
    if turns != int(turns) or turns < 1:
        raise CheckError(f"{words[0]} has nr_r = {params['nr_r']}")
    return Instance(words[0], value_of(params["w"]) * 1e6,
                    value_of(params["s"]) * 1e6,
                    value_of(params["d"]) * 1e6, int(turns), nets)


def _call(words):
    """Nets and model of an X statement."""
    nets = [word for word in words[1:] if "=" not in word]
    if not nets:
        raise CheckError(f"{words[0]} names no model")
    model = nets[-1].lower()
    if model != "inductor2" and "inductor2" in [word.lower()
                                                for word in nets]:
        raise CheckError(f"{words[0]} names inductor2 but ends its nets "
                         f"with {nets[-1]}")
    return nets[:-1], model


def read_netlist(path, top=None):
    """Every inductor2 of a SPICE netlist.

    Without top, each inductor2 statement is read once. With top, every
    inductor2 under that subckt is read through every level, named by its
    path, with the nets its la, lb and sub reach in top.
    """
    found, subckts, current = [], {}, None
    for statement in statements(path):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            if words[1].lower() in subckts:
                raise CheckError(f"{path}: subckt {words[1]} given twice")
            current = ([word for word in words[2:] if "=" not in word], [])
            subckts[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            if current is not None:
                current[1].append(words)
            if _call(words)[1] == "inductor2":
                found.append(instance_of(words))
    if top is None:
        return found
    if top.lower() not in subckts:
        raise CheckError(f"netlist {path} has no subckt {top}")

    def walk(name, mapping, prefix, depth):
        if depth > len(subckts):
            raise CheckError(f"subckt {name} calls itself")
        for words in subckts[name][1]:
            nets, model = _call(words)
            outer = [mapping.get(net.lower(), f"{prefix}{net}")
                     for net in nets]
            if model == "inductor2":
                if len(nets) != 3:
                    raise CheckError(f"{prefix}{words[0]} has {len(nets)} "
                                     f"nets, not la, lb and sub")
                yield instance_of([prefix + words[0]] + words[1:],
                                  tuple(outer))
            elif model in subckts:
                inner = subckts[model][0]
                if len(inner) != len(nets):
                    raise CheckError(f"{prefix}{words[0]} gives "
                                     f"{len(nets)} nets to {model} of "
                                     f"{len(inner)} ports")
                yield from walk(model, {port.lower(): net for port, net
                                        in zip(inner, outer)},
                                f"{prefix}{words[0]}.", depth + 1)

    ports = subckts[top.lower()][0]
    return list(walk(top.lower(), {port.lower(): port for port in ports},
                     "", 0))


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def merged(layout, cell, layer):
    """One layer of a cell and everything under it, merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, layer):
    """(string, position) of every text of a layer under the cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, text.trans.disp))
        iterator.next()
    return found


def _um(point):
    return (round(point.x * kit.DBU_UM, 3), round(point.y * kit.DBU_UM, 3))


def _along_side(edge, centre):
    """True when the edge runs along the octagon side of its sector, the
    sides being square to 0, 45, 90 ... degrees from the centre."""
    middle = (edge.p1 + edge.p2) * 0.5
    bearing = math.atan2(middle.y - centre.y, middle.x - centre.x)
    side = round(bearing / (math.pi / 4)) * (math.pi / 4)
    direction = math.atan2(edge.dy(), edge.dx())
    return abs(math.cos(direction - side)) < ALONG_SIDE


def _across(pair, centre):
    """True when the centre lies between the lines of a pair's edges."""
    normal = (-pair.first.dy(), pair.first.dx())

    def height(edge):
        return (normal[0] * (edge.p1.x - centre.x)
                + normal[1] * (edge.p1.y - centre.y))

    return height(pair.first) * height(pair.second) < 0


def _on_boundary(edge, boundary):
    return not (kdb.Edges([edge]) & boundary).is_empty()


def width_pairs(conductor, marker, centre):
    """Edge pairs across the tracks of one coil.

    A pair counts where metal fills the whole span between its edges and
    neither edge is the cut at the marker's boundary. A pair of short edges
    across the octagon's side is read only on a lead, whose span reaches
    the marker's boundary. Elsewhere it runs lengthwise between two steps,
    as between the ends of a wider stretch of track.
    """
    boundary = kdb.Region(marker).edges()
    found = []
    for pair in conductor.width_check(kit.um(1000.0), False,
                                      kdb.Metrics.Projection, PARALLEL_DEG,
                                      None, None, True).each():
        if (_on_boundary(pair.first, boundary)
                or _on_boundary(pair.second, boundary)):
            continue
        span = kdb.Region(pair.polygon(0))
        short = (max(pair.first.length(), pair.second.length())
                 < pair.distance())
        lead = not (span.edges() & boundary).is_empty()
        if short and not lead and not (_along_side(pair.first, centre)
                                       or _along_side(pair.second, centre)):
            continue
        if (span - conductor).is_empty():
            found.append(pair)
    return found


def read_tracks(conductor, marker, centre):
    """Every track width, gap and inner diameter of one coil.

    conductor holds the coil's TopMetal2 and TopMetal1 inside its marker,
    so that a crossover reads as two whole tracks. Each pair of facing,
    parallel edges is read where their projections overlap. Widths are
    those of width_pairs. A gap counts where no metal lies in the span and
    both edges run along the octagon's sides, or where the span reaches
    the marker's boundary (the gap between the leads). A gap across the
    coil's centre is the inner diameter. Spaces between the slanted edges
    inside a crossover are not read.
    """
    boundary = kdb.Region(marker).edges()
    widths = tuple(Reading(round(pair.distance() * kit.DBU_UM, 4),
                           _um(pair.bbox().center()))
                   for pair in width_pairs(conductor, marker, centre))
    gaps, diameters = [], []
    for pair in conductor.space_check(kit.um(1000.0), False,
                                      kdb.Metrics.Projection, PARALLEL_DEG,
                                      None, None, True).each():
        span = kdb.Region(pair.polygon(0))
        if not (span & conductor).is_empty():
            continue
        reading = Reading(round(pair.distance() * kit.DBU_UM, 4),
                          _um(pair.bbox().center()))
        along = (_along_side(pair.first, centre)
                 and _along_side(pair.second, centre))
        if along and _across(pair, centre):
            diameters.append(reading)
        elif along or not (span.edges() & boundary).is_empty():
            gaps.append(reading)
    return widths, tuple(gaps), tuple(diameters)


def _surrounds(polygon, box):
    """True when a hole of the polygon holds the whole box."""
    for index in range(polygon.holes()):
        hole = kdb.Polygon(list(polygon.each_point_hole(index)))
        if kdb.Region(hole).covering(kdb.Region(box)).count():
            return True
    return False


def ring_round(rings, box):
    """The ptap piece that closes round the box, and a state.

    Gaps up to RING_OPENING are closed by growing every piece by half of
    it. The ring passes when one piece alone closes round the box that way
    and not before, so with exactly one opening. A piece closed as drawn is
    a shorted turn, and two pieces or more mean as many gaps.
    """
    grow = kit.um(RING_OPENING) // 2
    for closed in rings.sized(grow).merged().each():
        if not _surrounds(closed, box):
            continue
        pieces = rings.interacting(kdb.Region(closed))
        if any(_surrounds(piece, box) for piece in pieces.each()):
            return pieces, ("ptap ring round the coil closed, with no "
                            "opening")
        if pieces.count() == 1:
            return pieces, "ok"
        return pieces, (f"ptap ring round the coil broken in "
                        f"{pieces.count()} places")
    return kdb.Region(), (f"no ptap ring round the coil (none closed, or "
                          f"opened wider than {RING_OPENING:g} um)")


def quadrant_cover(metal1, centre, half):
    """(quadrant, share of it under Metal1) of the square of half-size
    half about centre, in database units."""
    x, y = centre.x, centre.y
    boxes = (kdb.Box(x, y, x + half, y + half),
             kdb.Box(x - half, y, x, y + half),
             kdb.Box(x - half, y - half, x, y),
             kdb.Box(x, y - half, x + half, y))
    return tuple((name, (metal1 & kdb.Region(box)).area() / box.area())
                 for name, box in zip(QUADRANTS, boxes))


def drawn_cover(instance):
    """Quadrant cover of the shield that the spiral primitive draws for
    an inductor2 of the netlist."""
    try:
        device = spiral_primitive.Spiral(
            w=round(instance.w, 4), s=round(instance.s, 4),
            d=round(instance.d, 4), nr_r=instance.nr_r)
    except kit.ParameterError as error:
        raise CheckError(f"{instance.name}: the spiral primitive cannot "
                         f"draw it: {error}")
    return quadrant_cover(device.shield(), kdb.Point(0, 0),
                          kit.um(device.outer / 2))


def _loops_round(shield, centre):
    """True when Metal1 closes a path round the centre.

    The centre is cut out first, so that metal over it cannot hide a ring
    round it, and any hole left around the centre is then such a path.
    """
    cut = kdb.Box(centre.x - CENTRE_CUT, centre.y - CENTRE_CUT,
                  centre.x + CENTRE_CUT, centre.y + CENTRE_CUT)
    point = kdb.Box(centre.x - 1, centre.y - 1, centre.x + 1, centre.y + 1)
    return any(_surrounds(polygon, point)
               for polygon in (shield - kdb.Region(cut)).each())


def open_cell(path, cell_name):
    """The layout of a GDS file and one cell of it."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"layout {path} not found")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"layout {path} unreadable: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    return layout, cell


def read_coils(path, cell_name):
    """Every coil under an IND marker; one without its inductor2 text is
    read too, and its text state says so."""
    return read_layout(*open_cell(path, cell_name))


def lead_names(layout, cell):
    """The label names that LA and LB of each coil reach, by marker centre,
    and every label name of the cell, all in capitals.

    The coils' own windings are taken out first, so that LA and LB are
    apart, and each lead is probed on its TopMetal2 where its IND_PIN
    shape leaves the marker. A coil without exactly one LA and one LB
    label, each on an IND_PIN shape, gets None.
    """
    copy, flat = rings.flat_without_coils(layout, cell)
    l2n, conductors = rings.stack_netlist(copy, flat)
    labels = frozenset(text.upper()
                       for layers in rings.LABELS.values()
                       for layer in layers
                       for text, _ in texts(copy, flat, layer))
    pins = merged(copy, flat, kit.IND_PIN)
    names = texts(copy, flat, kit.IND_TEXT)
    topmetal2 = merged(copy, flat, kit.TOPMETAL2)

    found = {}
    for marker in merged(copy, flat, kit.IND).each():
        leads = []
        for pin in PINS:
            points = [point for text, point in names
                      if text.upper() == pin and marker.inside(point)]
            shapes = [polygon for polygon in pins.each()
                      if any(polygon.inside(point) for point in points)]
            if len(points) != 1 or len(shapes) != 1:
                leads = None
                break
            lead = (kdb.Region(shapes[0]) - kdb.Region(marker)) & topmetal2
            if lead.is_empty():
                leads.append(())
                continue
            net = l2n.probe_net(conductors[kit.TOPMETAL2],
                                rings.point_on(next(lead.each())))
            reached = net.name if net is not None and net.name else ""
            leads.append(tuple(sorted({name.upper() for name
                                       in reached.split(",") if name})))
        found[_um(marker.bbox().center())] = (None if leads is None
                                              else tuple(leads))
    return found, labels


def read_layout(layout, cell):
    """Every coil of a cell already in memory, as read_coils gives them."""
    markers = merged(layout, cell, kit.IND)
    labels = [point for text, point in texts(layout, cell, kit.TEXT)
              if text.lower().startswith("inductor2")]
    topmetal2 = merged(layout, cell, kit.TOPMETAL2)
    topmetal1 = merged(layout, cell, kit.TOPMETAL1)
    metal1 = merged(layout, cell, kit.METAL1)
    rings = merged(layout, cell, kit.ACTIV) & merged(layout, cell, kit.PSD)
    contacts = merged(layout, cell, kit.CONT)
    leads, names = lead_names(layout, cell)

    coils = []
    for marker in markers.each():
        inside = kdb.Region(marker)
        place = f"coil at {_um(marker.bbox().center())} um"
        if not any(marker.inside(point) for point in labels):
            text_state = "no inductor2 text inside the IND marker"
        elif leads[_um(marker.bbox().center())] is None:
            text_state = ("no single LA and LB label, each on an IND_PIN "
                          "shape, inside the IND marker")
        else:
            text_state = "ok"
        coil = topmetal2 & inside
        if coil.is_empty():
            raise CheckError(f"marker at {marker.bbox().center()} holds no "
                             f"TopMetal2")

        # the deck counts each TopMetal2 piece as a turn; the marker is
        # centred on the coil, whose leads leave its bounding box off centre
        turns = coil.count()
        box = coil.bbox()
        centre = marker.bbox().center()
        conductor = ((coil + topmetal1) & inside).merged()
        widths, gaps, diameters = read_tracks(conductor, marker, centre)
        for what, found in (("track width", widths), ("gap", gaps),
                            ("inner diameter", diameters)):
            if not found:
                raise CheckError(f"{place}: no {what} could be read")

        # the coil's square: its leads reach past one side only
        half = min(box.right - centre.x, centre.x - box.left,
                   box.top - centre.y, centre.y - box.bottom)
        square = kdb.Box(centre.x - half, centre.y - half,
                         centre.x + half, centre.y + half)
        ring, ring_state = ring_round(rings, marker.bbox())

        # shield: Metal1 strips under the coil, each contacted to its ring
        shield = metal1 & kdb.Region(square)
        ties = contacts & ring & metal1
        if shield.is_empty():
            shield_state = "no ground shield (no Metal1 under the coil)"
        elif _loops_round(shield, centre):
            shield_state = "ground shield closes a loop round the coil"
        else:
            pieces = metal1.interacting(shield)
            floating = pieces.not_interacting(ties)
            if floating.count() == pieces.count():
                shield_state = ("ground shield not contacted to the coil's "
                                "ring: no Cont joins its Metal1 to the ptap "
                                "ring round the coil")
            elif floating.count():
                shield_state = (f"{floating.count()} piece(s) of the ground "
                                f"shield have no Cont to the coil's ring")
            else:
                shield_state = "ok"
        coils.append(Coil(_um(centre), widths, gaps, diameters, turns,
                          shield_state, ring_state, text_state,
                          quadrant_cover(metal1, centre, half),
                          leads[_um(centre)], names))
    return coils


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def errors(coil, instance):
    """(relative error, name, reading) of every reading against the
    netlist's size; None when the turns differ."""
    if coil.nr_r != instance.nr_r:
        return None
    found = []
    for name, readings, named in (("w", coil.widths, instance.w),
                                  ("s", coil.gaps, instance.s),
                                  ("d", coil.diameters, instance.d)):
        if named <= 0:
            raise CheckError(f"{instance.name} has a size of {named} um")
        if not readings:
            raise CheckError(f"coil at {coil.centre} has no {name} reading")
        found += [(abs(reading.value - named) / named, name, reading)
                  for reading in readings]
    return found


def mismatch(coil, instance):
    """Largest relative error of any reading; None when the turns differ."""
    found = errors(coil, instance)
    return None if found is None else max(error for error, _, _ in found)


def _span(readings):
    values = [reading.value for reading in readings]
    return f"{min(values):.3f} to {max(values):.3f} ({len(values)})"


def _worst_of_each(found):
    """The worst reading of w, s and d, as text."""
    parts = []
    for name in ("w", "s", "d"):
        error, _, reading = max((row for row in found if row[1] == name),
                                key=lambda row: row[0])
        parts.append(f"{name} {reading.value:.3f} ({error:.2%}) at "
                     f"{reading.at}")
    return ", ".join(parts)


def cover_state(coil, instance):
    """'ok', or the quadrant whose shield cover lies furthest from what
    the primitive draws for the instance, past COVER_TOLERANCE."""
    drawn = dict(drawn_cover(instance))
    if sorted(name for name, _ in coil.cover) != sorted(QUADRANTS):
        raise CheckError(f"coil at {coil.centre} has no shield cover "
                         f"reading for each quadrant")
    name, share = max(coil.cover,
                      key=lambda reading: abs(reading[1] - drawn[reading[0]]))
    if abs(share - drawn[name]) <= COVER_TOLERANCE:
        return "ok"
    return (f"ground shield covers {share:.1%} of the {name} quadrant, where "
            f"the primitive draws {drawn[name]:.1%} (within "
            f"{COVER_TOLERANCE:.0%} of the quadrant)")


def net_clash(coil, instance):
    """Why the coil's leads cannot be the instance's la and lb, or '' when
    they can or either side was not read. A lead that reaches no label
    cannot be a net that the cell labels elsewhere."""
    if coil.leads is None or instance.nets is None:
        return ""
    for pin, names, net in zip(PINS, coil.leads, instance.nets):
        if names and names != (net.upper(),):
            return f"{pin} reaches {','.join(names)}, not {net}"
        if not names and net.upper() in coil.labels:
            return f"{pin} reaches no label, not {net}"
    return ""


def compare(coils, instances):
    """Findings, one line each; the check passes when none starts 'fail'."""
    findings = []
    if not coils and not instances:
        return ["fail: no coil in the layout and no inductor2 in the netlist"]
    left = list(instances)
    for coil in coils:
        place = f"coil at ({coil.centre[0]:.1f}, {coil.centre[1]:.1f}) um"
        drawn = (f"w {_span(coil.widths)} s {_span(coil.gaps)} "
                 f"d {_span(coil.diameters)} nr_r {coil.nr_r}")
        scored = [(mismatch(coil, instance), instance) for instance in left]
        scored = [(error, instance) for error, instance in scored
                  if error is not None]
        tied = [(error, instance) for error, instance in scored
                if not net_clash(coil, instance)]
        if not scored:
            findings.append(f"fail: {place}, {drawn}: no inductor2 of "
                            f"{coil.nr_r} turns in the netlist")
            cover = "no inductor2 to hold the shield cover against"
        elif not tied:
            _, nearest = min(scored, key=lambda pair: pair[0])
            findings.append(f"fail: {place}, {drawn}: no inductor2 of "
                            f"{coil.nr_r} turns on the nets of its leads, "
                            f"the nearest in size being {nearest.name} "
                            f"({net_clash(coil, nearest)})")
            cover = "no inductor2 to hold the shield cover against"
        else:
            error, best = min(tied, key=lambda pair: pair[0])
            left.remove(best)
            verdict = "ok" if error <= TOLERANCE else "fail"
            findings.append(f"{verdict}: {place}, {drawn} against "
                            f"{best.name} (w {best.w:g} s {best.s:g} d "
                            f"{best.d:g} nr_r {best.nr_r}), worst "
                            f"{error:.2%}; worst of each: "
                            f"{_worst_of_each(errors(coil, best))}")
            cover = cover_state(coil, best)
        for what, state in (("shield", coil.shield), ("cover", cover),
                            ("ring", coil.ring), ("text", coil.text)):
            findings.append(f"{'ok' if state == 'ok' else 'fail'}: {place}, "
                            f"{what}: {state}")
    for instance in left:
        findings.append(f"fail: {instance.name} of the netlist has no coil "
                        f"in the layout")
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nargen.checks.spiral")
    parser.add_argument("pairs", nargs="+",
                        help="CELL=GDS,NETLIST for each cell")
    args = parser.parse_args(argv)
    failed = False
    for pair in args.pairs:
        try:
            name, _, files = pair.partition("=")
            gds, _, netlist = files.partition(",")
            if not (name and gds and netlist):
                raise CheckError(f"expected CELL=GDS,NETLIST, got {pair!r}")
            layout, cell = open_cell(gds, name)
            coils = read_layout(layout, cell)
            findings = compare(coils, read_netlist(netlist, name))
            findings += rings.loop_findings(layout, cell,
                                            [coil.centre for coil in coils])
            findings += rings.findings(layout, cell)
        except CheckError as error:
            print(f"{pair}: cannot check: {error}")
            return 2
        for finding in findings:
            print(f"{name}: {finding}")
        failed = failed or any(line.startswith("fail") for line in findings)
    print("spiral check " + ("FAILED" if failed else "passed"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
