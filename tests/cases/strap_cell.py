# ---------------------------------------------------------------------------
# strap_cell.py   two rppd bars joined by one Metal1 strap, for a hand check
# ---------------------------------------------------------------------------

import io

import hdl21 as h
import klayout.db as kdb

from nargen import kit
from nargen.primitives import draw
from nargen.primitives.guard_ring import GuardRing
from nargen.primitives.rppd_array import RppdArray

NAME = "strap_cell"
PORTS = ("A", "B", "VSS")
BAR = RppdArray(segments=(200.0,), width=2.0, dummies=0, series=True)

# Metal1 strap between the bars' upper heads (um)
STRAP_LENGTH = 20.0
STRAP_WIDTH  = 0.5
RING_GAP     = 1.0
RING_WIDTH   = 0.6


def schematic():
    module = h.Module(name=NAME)
    for port in PORTS:
        module.add(h.Port(), name=port)
    middle = module.add(h.Signal(), name="M")
    bar = BAR.schematic()
    module.add(bar(t0=module.A, t1=middle, b=module.VSS), name="r1")
    module.add(bar(t0=module.B, t1=middle, b=module.VSS), name="r2")
    return module


def netlist_text():
    buffer = io.StringIO()
    h.netlist(schematic(), buffer, fmt="spice")
    return buffer.getvalue()


def layout(target):
    """The cell, with the strap's box and the Cont shapes of the upper head
    of each bar it joins."""
    top = target.create_cell(NAME)
    cell, terminals, _ = BAR.draw(target)
    width = cell.dbbox().width()
    pitch = draw.snap(width + STRAP_LENGTH)
    for x in (0.0, pitch):
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x, 0)))
    head = terminals["t1"]

    # strap from the first bar's head to the second's, on its lower edge
    strap = (head[2], head[1], pitch + head[0], head[1] + STRAP_WIDTH)
    draw.box(top, kit.METAL1, *strap)

    box = top.dbbox()
    inner = tuple(draw.snap(v) for v in (
        box.left - RING_GAP, box.bottom - RING_GAP, box.right + RING_GAP,
        box.top + RING_GAP))
    ring = GuardRing("ptap", inner, RING_WIDTH)
    top.insert(kdb.CellInstArray(ring.layout(target).cell_index(),
                                 kdb.Trans()))
    low = terminals["t0"]
    draw.pin(top, "Metal1", "A", *low)
    draw.pin(top, "Metal1", "B", low[0] + pitch, low[1], low[2] + pitch,
             low[3])
    side = ring.sides()[1]
    draw.pin(top, "Metal1", "VSS", side[0] + 1.0, side[1], side[0] + 2.0,
             side[3])

    region = kdb.DBox(*head)
    shapes = cell.begin_shapes_rec(target.layer(*kit.CONT))
    contacts = []
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        if region.contains(box.center()):
            contacts.append((box.left, box.bottom, box.right, box.top))
        shapes.next()
    return top, strap, contacts
