# ---------------------------------------------------------------------------
# rings.py   every MOS gate inside a closed ptap ring on VSS
# ---------------------------------------------------------------------------

import klayout.db as kdb

from nargen import kit

# Conductors from the tap up, each joined to the next by the cut between
METALS = (kit.METAL1, kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5,
          kit.TOPMETAL1, kit.TOPMETAL2)
CUTS = (kit.VIA1, kit.VIA2, kit.VIA3, kit.VIA4, kit.TOPVIA1, kit.TOPVIA2)
LABELS = {kit.METAL1: (kit.METAL1_PIN, kit.METAL1_TEXT),
          kit.METAL2: (kit.METAL2_PIN, kit.METAL2_TEXT),
          kit.METAL3: (kit.METAL3_PIN, kit.METAL3_TEXT),
          kit.METAL4: (kit.METAL4_PIN, kit.METAL4_TEXT),
          kit.METAL5: (kit.METAL5_PIN, kit.METAL5_TEXT),
          kit.TOPMETAL1: (kit.TOPMETAL1_PIN, kit.TOPMETAL1_TEXT),
          kit.TOPMETAL2: (kit.TOPMETAL2_PIN, kit.TOPMETAL2_TEXT)}

# Conductors under Metal1, each joined to it by Cont
BELOW = (kit.ACTIV, kit.GATPOLY)

GROUND = "VSS"


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def point_on(polygon):
    """A point of the polygon itself, which its bounding box's corners
    need not be."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return kdb.Point(round(sum(point.x for point in points) / len(points)),
                     round(sum(point.y for point in points) / len(points)))


def closed_rings(layout, cell):
    """ptap rings with a hole: Activ with pSD outside every well."""
    taps = ((_region(layout, cell, kit.ACTIV)
             & _region(layout, cell, kit.PSD))
            - _region(layout, cell, kit.NWELL))
    return [polygon for polygon in taps.merged().each()
            if polygon.holes() > 0]


def _inside(polygon, region):
    """The part of region inside any hole of polygon."""
    holes = kdb.Region()
    for index in range(polygon.holes()):
        holes.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return region.inside(holes)


def stack_netlist(layout, cell, labels=True, below=False):
    """The nets of the metal stack of a cell, named by its labels where
    labels is set, and with Activ and GatPoly joined to Metal1 through
    Cont where below is set; returns the extraction and its conductors
    by kit layer."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    conductors = {layer: l2n.make_layer(layout.layer(*layer),
                                        f"metal_{layer[0]}")
                  for layer in METALS}
    metals = [conductors[layer] for layer in METALS]
    for metal in metals:
        l2n.connect(metal)
    for lower, upper, cut in zip(metals, metals[1:], CUTS):
        via = l2n.make_layer(layout.layer(*cut), f"cut_{cut[0]}")
        l2n.connect(via)
        l2n.connect(lower, via)
        l2n.connect(via, upper)

    # Activ outside pSD is n+ in this process, so every Activ conducts.
    # Only the channel under GatPoly is taken out of it.
    if below:
        activ = l2n.make_layer(layout.layer(*kit.ACTIV), "activ")
        poly = l2n.make_layer(layout.layer(*kit.GATPOLY), "gatpoly")
        diffusion = activ - poly
        l2n.register(diffusion, "diffusion")
        contact = l2n.make_layer(layout.layer(*kit.CONT), "cont")
        l2n.connect(contact)
        l2n.connect(contact, metals[0])
        for conductor in (diffusion, poly):
            l2n.connect(conductor)
            l2n.connect(contact, conductor)
        conductors[kit.ACTIV] = diffusion
        conductors[kit.GATPOLY] = poly

    if labels:
        for layer in METALS:
            for label in LABELS[layer]:
                index = layout.find_layer(*label)
                if index is None:
                    continue
                l2n.connect(conductors[layer], l2n.make_text_layer(
                    index, f"text_{label[0]}_{label[1]}"))
    l2n.extract_netlist()
    return l2n, conductors


def net_names(layout, cell, rings):
    """Name of the net that each ring's Metal1 reaches through the metal
    stack, or '' where no label reaches it."""
    l2n, conductors = stack_netlist(layout, cell)

    metal1 = _region(layout, cell, kit.METAL1)
    names = []
    for ring in rings:
        covered = (metal1 & kdb.Region(ring)).merged()
        if covered.is_empty():
            names.append("")
            continue
        net = l2n.probe_net(conductors[kit.METAL1],
                            point_on(next(covered.each())))
        names.append(net.name if net is not None and net.name else "")
    return names


def findings(layout, cell):
    """One line for each ring that holds MOS gates, and one for gates in
    no closed ring; the check passes when none starts 'fail'."""
    gates = (_region(layout, cell, kit.GATPOLY)
             & _region(layout, cell, kit.ACTIV)).merged()
    if gates.is_empty():
        return []
    rings = closed_rings(layout, cell)
    names = net_names(layout, cell, rings)

    # each gate to the smallest closed ring round it
    order = sorted(range(len(rings)), key=lambda index:
                   rings[index].bbox().area())
    left = gates
    lines = []
    for index in order:
        held = _inside(rings[index], left)
        if held.is_empty():
            continue
        left = left - held
        box = rings[index].bbox().to_dtype(kit.DBU_UM)
        place = (f"ptap ring ({box.left:.1f}, {box.bottom:.1f}) to "
                 f"({box.right:.1f}, {box.top:.1f}) um round "
                 f"{held.count()} MOS gate(s)")

        # A net with two labels is named by both, joined by commas
        if names[index] == GROUND:
            lines.append(f"ok: {place}, on {GROUND}")
        else:
            reached = names[index] or "no labelled net"
            lines.append(f"fail: {place}, on {reached}, not {GROUND} "
                         f"alone")
    if not left.is_empty():
        first = left.bbox().to_dtype(kit.DBU_UM)
        lines.append(f"fail: {left.count()} MOS gate(s) in no closed ptap "
                     f"ring, the first near ({first.left:.1f}, "
                     f"{first.bottom:.1f}) um")
    return lines


# ---------------------------------------------------------------------------
# Loops round a coil
# ---------------------------------------------------------------------------

# Width of the cut along the ray, and how far beside it a side is probed,
# in database units
SLIT = 10
PROBE = 20


def windings(layout, cell):
    """TopMetal2 and TopMetal1 of the coils' own windings in a flat cell:
    inside each IND marker, what TopVia2 joins to the TopMetal2 under the
    coil's IND_PIN shapes. A marker without pins gives none."""
    def shapes(layer):
        return kdb.Region(cell.shapes(layout.layer(*layer))).merged()

    pins = shapes(kit.IND_PIN)
    stack = [shapes(layer) for layer in (kit.TOPMETAL2, kit.TOPMETAL1,
                                         kit.TOPVIA2)]
    upper, lower = kdb.Region(), kdb.Region()
    for marker in shapes(kit.IND).each():
        inside = kdb.Region(marker)
        topmetal2, topmetal1, vias = (region & inside for region in stack)
        found = topmetal2.interacting(pins & inside)
        while True:
            joined = topmetal1.interacting(vias.interacting(found))
            more = (found + topmetal2.interacting(
                vias.interacting(joined))).merged()
            if more.count() == found.count():
                break
            found = more
        upper += found
        lower += joined
    return upper.merged(), lower.merged()


def flat_without_coils(layout, cell):
    """A flat copy of the cell with the coils' own windings taken out, as
    the kit's LVS deck takes the coils out. Other TopMetal1 and TopMetal2
    inside a marker stays."""
    copy = kdb.Layout()
    copy.dbu = layout.dbu
    copy.assign(layout)
    flat = copy.cell(cell.name)
    flat.flatten(True)
    for layer, coil in zip((kit.TOPMETAL2, kit.TOPMETAL1),
                           windings(copy, flat)):
        shapes = flat.shapes(copy.layer(*layer))
        kept = kdb.Region(shapes) - coil
        shapes.clear()
        shapes.insert(kept)
    return copy, flat


def loops_round(layout, cell, centre):
    """Crossings of a conductor that closes a loop round centre (a
    kdb.Point), the coils' own windings left out; an empty list when none
    does.

    A loop round the point crosses every ray from it. The conductors are
    cut along a ray at 45 degrees, which no Manhattan wire runs along and
    which passes between the quarters of a coil's shield, and a piece that
    the ray crosses closes a loop when its two sides are still one net.
    Activ and GatPoly count as well as the metals, joined to Metal1 through
    Cont.
    """
    copy, flat = flat_without_coils(layout, cell)
    box = flat.bbox()
    reach = 2 * max(box.width(), box.height()) + 4 * max(
        abs(centre.x - box.center().x), abs(centre.y - box.center().y))
    end = kdb.Point(centre.x + reach, centre.y + reach)
    slit = kdb.Region(kdb.Path([centre, end], SLIT).polygon())

    def cut(layer):
        shapes = flat.shapes(copy.layer(*layer))
        whole = kdb.Region(shapes).merged()
        shapes.clear()
        shapes.insert(whole - slit)
        return whole

    # crossings on every conductor, Activ off the gates
    crossings = []
    poly = cut(kit.GATPOLY)
    for layer in METALS + BELOW:
        whole = poly if layer == kit.GATPOLY else cut(layer)
        if layer == kit.ACTIV:
            whole -= poly
        crossings += [(layer, piece) for piece in (whole & slit).each()]
    for layer in CUTS + (kit.CONT,):
        cut(layer)
    if not crossings:
        return []

    # Activ and GatPoly under a metal crossing that closes a loop close the
    # same loop, so they are named only where no such metal lies.
    l2n, conductors = stack_netlist(copy, flat, labels=False, below=True)
    found, named = [], kdb.Region()
    for layer, piece in crossings:
        if layer in BELOW and not named.interacting(
                kdb.Region(piece)).is_empty():
            continue
        middle = piece.bbox().center()
        above = kdb.Point(middle.x - PROBE, middle.y + PROBE)
        below = kdb.Point(middle.x + PROBE, middle.y - PROBE)
        first = l2n.probe_net(conductors[layer], above)
        second = l2n.probe_net(conductors[layer], below)
        if first is not None and second is not None \
                and first.cluster_id == second.cluster_id:
            point = middle.to_dtype(kit.DBU_UM)
            found.append((layer, (round(point.x, 3), round(point.y, 3))))
            named.insert(piece)
    return found


def loop_findings(layout, cell, centres):
    """One line for each coil centre (um), 'ok' where no conductor but the
    coil's own closes a loop round it."""
    lines = []
    for x, y in centres:
        place = f"coil at ({x:.1f}, {y:.1f}) um"
        found = loops_round(layout, cell, kdb.Point(kit.um(x), kit.um(y)))
        if not found:
            lines.append(f"ok: {place}, loop: no conductor closes a loop "
                         f"round the coil")
            continue
        for layer, point in found:
            lines.append(f"fail: {place}, loop: layer {layer[0]}/{layer[1]} "
                         f"near {point} um closes a loop round the coil")
    return lines
