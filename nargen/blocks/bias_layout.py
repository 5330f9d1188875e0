# ---------------------------------------------------------------------------
# bias_layout.py   floorplan and wiring of lna_bias
# ---------------------------------------------------------------------------

import klayout.db as kdb

from nargen import kit
from nargen.kit import RULE
from nargen.primitives import draw
from nargen.primitives.guard_ring import GuardRing
from nargen.primitives.wiring import ARRAY_LEAST, ARRAY_SPACE, bar, stack

CUT           = RULE["via1_size"]
CUT_SPACE     = 0.25
PLATE_INSET   = 0.15

# ---------------------------------------------------------------------------
# Trim region (um)
# ---------------------------------------------------------------------------

# The string lies along the bottom with t0 at its left end. The switch
# stack stands over it between the t7 and t8 joints, with R0 and one
# triode finger on its end plates, and the NMOS core and the start-up pair
# on its right. Every wire that carries the reference current is a plate
# or a strap, and each tap of the string keeps a level of its own.
JOINT_LIP     = 1.6
STACK_X       = 73.0
STACK_GAP     = 2.6
PLATE         = 2.0
TAP_WIDTH     = 3.0
TAP_PITCH     = 3.6
TAP_FIRST     = 0.5
DROP_WIDTH    = 3.0
DROP_INSET    = 4.0
DROP_PITCH    = 5.0
DROP_CLEAR    = 0.5
BAND_GAP      = 1.2

# Upper band: the row of the NMOS core, its VSS bus below it and the n1
# bar above it
ROW_GAP       = 0.8
BUS_HEIGHT    = 2.5
BUS_BELOW     = 0.4
N1_ABOVE      = 0.6
N1_HEIGHT     = 0.5
R0_GAP        = 1.0
R0_LIP        = 2.2
MT_GAP        = 0.07
MT_ABOVE      = 0.9
MT_STRAP      = 2.4
MT_GAP_STACK  = 0.6
STACK_RING    = 0.5
STACK_GUARD   = 0.8
STRAP         = 2.4

WIDE_SPACE    = 0.24
RING_WIDTH    = 0.6
RING_GAP      = 1.0


def _moved(box, dx, dy):
    return (round(box[0] + dx, 6), round(box[1] + dy, 6),
            round(box[2] + dx, 6), round(box[3] + dy, 6))


def _place(top, cell, x, y):
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x, y)))


def _plates(cell, box):
    """Metal1 and Metal2 over one box, joined by as many Via1 as fit."""
    bar(cell, "Metal1", *box)
    bar(cell, "Metal2", *box)
    x0, y0, x1, y1 = box
    _cuts(cell, kit.VIA1, (x0 + PLATE_INSET, y0 + PLATE_INSET,
                           x1 - PLATE_INSET, y1 - PLATE_INSET))


def _cuts(cell, layer, box, size=CUT, space=CUT_SPACE):
    """One array of square cuts centred in box, at least one. An array of
    four or more each way keeps the wider space across its columns
    (V1.b1 to V4.b1). Magic reads cuts closer than 0.22 um as one contact,
    so the default space keeps them apart and the metals on either side
    share the current along the array."""
    x0, y0, x1, y1 = box
    if x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
        raise kit.ParameterError(
            f"no {size} um cut fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    columns = draw.cut_positions(x0, x1, size, space)
    rows = draw.cut_positions(y0, y1, size, space)
    if min(len(columns), len(rows)) >= ARRAY_LEAST:
        columns = draw.cut_positions(x0, x1, size, ARRAY_SPACE)
    for x in columns:
        for y in rows:
            draw.box(cell, layer, x - size / 2, y - size / 2, x + size / 2,
                     y + size / 2)


def _column(cell, box, bottom, top):
    """Plates on every metal from bottom to top over box, with the cuts
    between them inside it (Metal1 to Metal5)."""
    names = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
    vias = (kit.VIA1, kit.VIA2, kit.VIA3, kit.VIA4)
    low, high = names.index(bottom), names.index(top)
    x0, y0, x1, y1 = box
    for index in range(low, high + 1):
        bar(cell, names[index], *box)
    for index in range(low, high):
        _cuts(cell, vias[index], (x0 + 0.05, y0 + 0.05, x1 - 0.05,
                                  y1 - 0.05))


class Trim:
    """R_T, its switches and the NMOS core in one ptap ring on VSS."""

    def __init__(self, target, parts):
        self.target = target
        self.parts = parts
        self.cell = target.create_cell("lna_bias_trim")

    # -----------------------------------------------------------------------
    # Whole region
    # -----------------------------------------------------------------------

    def draw(self):
        self.string()
        self.stack()
        self.taps()
        self.core_row()
        self.resistor()
        self.triode()
        self.ring()
        return self.cell

    # -----------------------------------------------------------------------
    # String and its joints
    # -----------------------------------------------------------------------

    def string(self):
        string = self.parts["rseg"].primitive
        cell, terminals, ties = string.draw(self.target)
        _place(self.cell, cell, 0.0, 0.0)
        self.joints = {}
        self.string_box = (cell.dbbox().left, cell.dbbox().bottom,
                           cell.dbbox().right, cell.dbbox().top)
        for name, head in terminals.items():
            # the chain turns at the top on odd joints
            if int(name[1:]) % 2:
                lip = (head[0], head[3], head[2], head[3] + JOINT_LIP)
                plate = (head[0], head[1], head[2], lip[3])
            else:
                lip = (head[0], head[1] - JOINT_LIP, head[2], head[1])
                plate = (lip[0], lip[1], head[2], head[3])
            bar(self.cell, "Metal1", *plate)
            bar(self.cell, "Metal2", *plate)
            stack(self.cell, lip, "Metal1", "Metal2")
            self.joints[int(name[1:])] = plate
        self.ties = ties
        self.top_of_string = max(plate[3] for plate in self.joints.values())

    # -----------------------------------------------------------------------
    # Switch stack with a plate on each end column
    # -----------------------------------------------------------------------

    def stack(self):
        switches = self.parts["sw"].primitive
        cell, pins = switches.draw(self.target)
        self.stack_y = draw.snap(self.top_of_string + STACK_GAP)
        _place(self.cell, cell, STACK_X, self.stack_y)
        self.strips = {name: _moved(box, STACK_X, self.stack_y)
                       for name, box in pins.items()
                       if name.startswith("t")}
        self.count = switches.switches
        self.gates = {f"g{index}": _moved(pins[f"g{index}"], STACK_X,
                                          self.stack_y)
                      for index in range(1, self.count + 1)}
        activ = _moved(pins["activ"], STACK_X, self.stack_y)

        # end plates: Metal1 touches the end column, Metal2 keeps the wide
        # space from the next column's strip
        first, last = self.strips["t0"], self.strips[f"t{self.count}"]
        space = WIDE_SPACE
        left = (activ[0] - PLATE, activ[1], first[2] - 0.02, activ[3])
        right = (last[0] + 0.02, activ[1], activ[2] + PLATE, activ[3])
        bar(self.cell, "Metal1", *left)
        bar(self.cell, "Metal1", *right)
        self.left_plate = (left[0], left[1], first[0] - space, left[3])
        self.right_plate = (last[2] + space, right[1], right[2], right[3])
        for plate in (self.left_plate, self.right_plate):
            bar(self.cell, "Metal2", *plate)
            bar(self.cell, "Metal3", *plate)
            _cuts(self.cell, kit.VIA2, (plate[0] + PLATE_INSET, plate[1],
                                        plate[2] - PLATE_INSET, plate[3]))
        _cuts(self.cell, kit.VIA1, (left[0] + PLATE_INSET, left[1],
                                    activ[0] - 0.4, left[3]))
        _cuts(self.cell, kit.VIA1, (activ[2] + 0.4, right[1],
                                    right[2] - PLATE_INSET, right[3]))

        self.plate_m1 = (left, right)

        # ptap ring round the stack with R0 on its left and a triode finger
        # on its right, so that every part of the 43 um rows lies near a
        # tie (LU.b); it runs over the gate heads
        self.r0_drawn = self.parts["r0"].primitive.draw(self.target)
        self.mt_drawn = self.parts["mt0"].primitive.draw(self.target)
        self.mt_end_drawn = self.parts["mt1"].primitive.draw(self.target)
        r0 = self.r0_drawn[0].dbbox()
        self.r0_x = draw.snap(left[0] - R0_GAP - r0.right)
        pins_top = max(box[3] for box in self.gates.values())
        reach = right[2] + MT_GAP_STACK + self.mt_drawn[0].dbbox().width()
        inner = tuple(draw.snap(v) for v in (
            self.r0_x + r0.left - STACK_GUARD,
            activ[1] - STACK_GUARD - 0.18,
            reach + STACK_GUARD, pins_top + STACK_GUARD))
        self.stack_ring = GuardRing("ptap", inner, STACK_RING)
        self.cell.insert(kdb.CellInstArray(
            self.stack_ring.layout(self.target).cell_index(), kdb.Trans()))

    # -----------------------------------------------------------------------
    # Taps from the stack's columns to the joints
    # -----------------------------------------------------------------------

    def drops(self):
        """x span of each joint's drop, rising from the stack outward."""
        spans = {}
        low = self.joints[0][0] + 0.5
        spans[0] = (low, low + DROP_WIDTH)
        for node in range(1, self.count + 1):
            joint = self.joints[node]
            x = joint[0] + DROP_INSET
            previous = spans[node - 1][1] + DROP_PITCH - DROP_WIDTH
            if node > self.count // 2:
                x = max(x, previous, self.right_plate[2] + DROP_CLEAR)
            else:
                x = max(x, previous)
            if node == self.count:
                x = joint[2] - 0.5 - DROP_WIDTH
            spans[node] = (draw.snap(x), draw.snap(x + DROP_WIDTH))
            if spans[node][1] > joint[2] + 1e-9:
                raise kit.ParameterError(
                    f"the drop of t{node} at x = {spans[node]} leaves its "
                    f"joint {joint}")
        left = [spans[node][1] for node in range(self.count // 2 + 1)]
        if max(left) > self.left_plate[0] - DROP_CLEAR:
            raise kit.ParameterError("a left drop runs under the stack")
        return spans

    def taps(self):
        """Each tap on Metal4 from its column, doubled on Metal3 beyond the
        end plates and down its drop, and on Metal5 on the right."""
        spans = self.drops()
        half = self.count // 2
        self.tap_top = 0.0
        for node in range(self.count + 1):
            level = half - node if node <= half else node - half - 1
            y0 = draw.snap(self.stack_y + TAP_FIRST + level * TAP_PITCH)
            y1 = y0 + TAP_WIDTH
            self.tap_top = max(self.tap_top, y1)
            strip = self.strips[f"t{node}"]
            drop = spans[node]
            if node == 0:
                land = self.left_plate
                x0, x1 = drop[0], land[2]
            elif node == self.count:
                land = self.right_plate
                x0, x1 = land[0], drop[1]
            elif node <= half:
                land = strip
                x0, x1 = drop[0], strip[2] - 0.045
            else:
                land = strip
                x0, x1 = strip[0] + 0.045, drop[1]
            bar(self.cell, "Metal4", x0, y0, x1, y1)
            _cuts(self.cell, kit.VIA3,
                  (land[0] + 0.05, y0 + 0.05, land[2] - 0.05, y1 - 0.05))

            # the Metal3 half stops short of the end plates
            if node <= half:
                stop = self.left_plate[0] - WIDE_SPACE - 0.1
                outer = (drop[0], y0, stop, y1)
                join = (max(drop[0], stop - 2.5), y0, stop, y1)
            else:
                stop = self.right_plate[2] + WIDE_SPACE + 0.1
                outer = (stop, y0, drop[1], y1)
                join = (stop, y0, min(drop[1], stop + 2.5), y1)
            bar(self.cell, "Metal3", *outer)
            if node <= half:
                join = (max(join[0], drop[1] + 0.3), y0, join[2], y1)
            else:
                join = (join[0], y0, min(join[2], drop[0] - 0.3), y1)
            if join[2] - join[0] >= 0.3:
                _cuts(self.cell, kit.VIA3, (join[0] + 0.05, y0 + 0.05,
                                            join[2] - 0.05, y1 - 0.05))

            # right taps, which carry the highest codes, again on Metal5
            joint = self.joints[node]
            if node > half:
                bar(self.cell, "Metal5", x0, y0, x1, y1)
                bar(self.cell, "Metal5", drop[0], joint[1], drop[1], y1)
                for box in ((x0, y0, min(x0 + 2.5, drop[0] - 0.3), y1),
                            (drop[0], y0, drop[1], y1),
                            (drop[0], joint[1], drop[1], joint[3])):
                    if box[2] - box[0] >= 0.3:
                        _cuts(self.cell, kit.VIA4, (box[0] + 0.05,
                                                    box[1] + 0.05,
                                                    box[2] - 0.05,
                                                    box[3] - 0.05))

            # drop to the joint on both, over the string where the joint is
            # below
            for layer in ("Metal3", "Metal4"):
                bar(self.cell, layer, drop[0], joint[1], drop[1], y1)
            _cuts(self.cell, kit.VIA3, (drop[0] + 0.05, y0 + 0.05,
                                        drop[1] - 0.05, y1 - 0.05))
            inner = (drop[0] + 0.05, joint[1] + 0.05, drop[1] - 0.05,
                     joint[3] - 0.05)
            _cuts(self.cell, kit.VIA2, inner)
            _cuts(self.cell, kit.VIA3, inner)

    # -----------------------------------------------------------------------
    # NMOS core row with the start-up pair
    # -----------------------------------------------------------------------

    def core_row(self):
        """Left to right from the stack's ring: the start-up pair, then MN2,
        MN1 and MN3 between their dummies."""
        self.row_y = draw.snap(self.tap_top + BAND_GAP + BUS_HEIGHT
                               + BUS_BELOW + 0.47)
        ring = self.stack_ring
        x = draw.snap(ring.outer[2] + ROW_GAP + 0.5)
        self.row = {}
        for name in ("su_sense", "su_kick", "mn_dummy0", "mn2", "mn1",
                     "mn3", "mn_dummy1"):
            device = self.parts[name].primitive
            cell, rails = device.draw(self.target)
            box = cell.dbbox()
            dx = draw.snap(x - box.left)
            _place(self.cell, cell, dx, self.row_y)
            self.row[name] = {key: _moved(value, dx, self.row_y)
                              for key, value in rails.items()}
            self.row[name]["box"] = (x, self.row_y + box.bottom,
                                     x + box.width(), self.row_y + box.top)
            x = draw.snap(x + box.width() + ROW_GAP)
        self.row_right = x - ROW_GAP

        # VSS bus under the row
        bottom = draw.snap(self.row_y - 0.47 - BUS_BELOW - BUS_HEIGHT)
        bus = (ring.sides()[3][0], bottom, self.row_right,
               bottom + BUS_HEIGHT)
        _plates(self.cell, bus)
        self.bus = bus
        for name in ("su_sense", "su_kick", "mn1", "mn3", "mn_dummy0",
                     "mn_dummy1"):
            self._drop_to_bus(self.row[name]["s"])
        for name in ("mn_dummy0", "mn_dummy1"):
            rails = self.row[name]
            self._drop_to_bus(rails["d"])
            gate = rails["g"]
            bar(self.cell, "Metal1", gate[0], bus[1], gate[2], gate[3])

        # n1 bar over the gate pads of the sense device, MN2, MN1 and MN3
        pads = [self.row[name]["g_pad"] for name in ("su_sense", "mn2",
                                                     "mn1", "mn3")]
        top = max(pad[3] for pad in pads)
        n1 = (pads[0][0], draw.snap(top + N1_ABOVE), pads[-1][2],
              draw.snap(top + N1_ABOVE + N1_HEIGHT))
        bar(self.cell, "Metal3", *n1)
        for pad in pads:
            bar(self.cell, "Metal2", pad[0], pad[1], pad[2], n1[3])
            _cuts(self.cell, kit.VIA2, (pad[0] + 0.005, n1[1] + 0.05,
                                        pad[2] - 0.005, n1[3] - 0.05))

        # MN1 is the diode of n1
        drain, pad = self.row["mn1"]["d"], self.row["mn1"]["g_pad"]
        bar(self.cell, "Metal2", pad[0], drain[1], pad[2], pad[1])

        # kick: the sense device's drain to the kick device's gate
        sense = self.row["su_sense"]["d"]
        gate = self.row["su_kick"]["g_pad"]
        bar(self.cell, "Metal2", sense[2] - 0.4, sense[1], sense[2],
            gate[3])
        bar(self.cell, "Metal2", sense[2] - 0.4, gate[1], gate[2], gate[3])
        self.kick = gate

        # the kick device's drain onto n2, on Metal3 over the dummy
        drain = self.row["su_kick"]["d"]
        n2 = self.row["mn2"]["d"]
        low = draw.snap(n2[1] + 0.3)
        hop = (drain[2] - 0.4, low, n2[0] + 1.2, draw.snap(low + 0.6))
        bar(self.cell, "Metal3", *hop)
        bar(self.cell, "Metal2", drain[2] - 0.4, drain[1], drain[2], hop[3])
        for x in (drain[2] - 0.4, n2[0] + 0.6):
            _cuts(self.cell, kit.VIA2, (x + 0.05, hop[1] + 0.05, x + 0.55,
                                        hop[3] - 0.05))

    def _drop_to_bus(self, rail):
        """A Metal2 rail down to the VSS bus at its middle."""
        middle = draw.snap((rail[0] + rail[2]) / 2)
        width = min(rail[2] - rail[0], STRAP)
        bar(self.cell, "Metal2", middle - width / 2, self.bus[1],
            middle + width / 2, rail[3])

    # -----------------------------------------------------------------------
    # R0 from the left plate, and nr over the stack to MN2's sources
    # -----------------------------------------------------------------------

    def resistor(self):
        cell, terminals, _ = self.r0_drawn
        source = self.row["mn2"]["s"]
        x = self.r0_x
        y = draw.snap(source[1] + 0.3 - terminals["t0"][1])
        _place(self.cell, cell, x, y)
        low = _moved(terminals["t0"], x, y)
        high = _moved(terminals["t1"], x, y)

        # upper head straight onto the left plate
        lip = (high[0], high[1], self.plate_m1[0][0] + 0.5,
               high[3] + R0_LIP)
        bar(self.cell, "Metal1", *lip)
        bar(self.cell, "Metal2", high[0], high[3], self.left_plate[0] + 1.0,
            lip[3])
        _cuts(self.cell, kit.VIA1, (high[0] + PLATE_INSET, high[3] + 0.1,
                                    self.left_plate[0] - 0.3,
                                    lip[3] - PLATE_INSET))

        # lower head up to Metal5, and MN2's source rail likewise
        pad = (low[0], low[1] - R0_LIP, low[2], low[3])
        bar(self.cell, "Metal1", *pad)
        stack(self.cell, pad, "Metal1", "Metal5")
        rail = (source[0] + 0.4, source[1], source[0] + 6.4, source[3])
        stack(self.cell, rail, "Metal2", "Metal5")
        strap = (pad[0], rail[1], rail[2], rail[3])
        bar(self.cell, "Metal4", *strap)
        bar(self.cell, "Metal5", *strap)
        self.nr_strap = strap

    # -----------------------------------------------------------------------
    # Triode fingers on both ends of t15
    # -----------------------------------------------------------------------

    def triode(self):
        """One triode finger on the right plate and one on the string's
        end joint, so that code 15 and the lower codes each reach one over
        a short strap."""
        cell, pins = self.mt_drawn
        x = draw.snap(self.plate_m1[1][2] + MT_GAP_STACK)
        y = draw.snap(self.bus[3] + 0.6)
        _place(self.cell, cell, x, y)
        drain = _moved(pins["t0"], x, y)
        source = _moved(pins["t1"], x, y)
        bar(self.cell, "Metal1", self.plate_m1[1][2] - 0.5, drain[1],
            drain[2] - 0.02, drain[3])
        side = self.stack_ring.sides()[3]
        bar(self.cell, "Metal1", source[0] + 0.02, source[1], side[2],
            source[3])
        self.mt_gates = [_moved(pins["g1"], x, y)]

        cell, pins = self.mt_end_drawn
        joint = self.joints[self.count]
        x = draw.snap(joint[2] + MT_GAP - pins["t0"][0])
        y = draw.snap(self.string_box[3] + MT_ABOVE)
        _place(self.cell, cell, x, y)
        drain = _moved(pins["t0"], x, y)
        self.mt_source = _moved(pins["t1"], x, y)
        middle = draw.snap((drain[0] + drain[2]) / 2)
        bar(self.cell, "Metal1", middle - 0.125, joint[1], middle + 0.125,
            drain[3])
        bar(self.cell, "Metal1", joint[2] - 1.0, joint[1], middle + 0.125,
            joint[3])
        self.mt_gates.append(_moved(pins["g1"], x, y))

    # -----------------------------------------------------------------------
    # Ring
    # -----------------------------------------------------------------------

    def ring(self):
        box = self.cell.dbbox()
        inner = tuple(draw.snap(v) for v in (
            box.left - RING_GAP, box.bottom - RING_GAP,
            box.right + RING_GAP, box.top + RING_GAP))
        ring = GuardRing("ptap", inner, RING_WIDTH)
        self.cell.insert(kdb.CellInstArray(
            ring.layout(self.target).cell_index(), kdb.Trans()))
        self.guard = ring

        # string dummies sideways onto the ring
        for tie in self.ties:
            middle = draw.snap((tie[1] + tie[3]) / 2)
            if tie[0] - inner[0] < inner[2] - tie[2]:
                bar(self.cell, "Metal1", inner[0], middle - 0.5, tie[2],
                    middle + 0.5)
            else:
                bar(self.cell, "Metal1", tie[0], middle - 0.5, inner[2],
                    middle + 0.5)

        # VSS bus and the triode's source onto the ring's right side
        bus = self.bus
        _plates(self.cell, (bus[2], bus[1], inner[2] + RING_WIDTH / 2,
                            bus[3]))
        source = self.mt_source
        middle = draw.snap((source[1] + source[3]) / 2)
        bar(self.cell, "Metal1", source[0] + 0.02, source[1], inner[2] + 0.3,
            source[3])
        _plates(self.cell, (source[2] + 0.4, middle - MT_STRAP / 2,
                            inner[2] + RING_WIDTH / 2, middle + MT_STRAP / 2))


# ---------------------------------------------------------------------------
# Decoder rows (um)
# ---------------------------------------------------------------------------

# Each row holds the NMOS of some decoder gates in a ptap ring and their
# PMOS in an ntap ring, with a channel above for the logic nets. Supply
# sources go straight down to their own ring, so no channel carries a
# supply.
DECODER_ROWS = (("logic_n_1", "logic_p_1"),
                ("logic_n_2", "logic_p_2"))

# Highest decoder code in each row. The gates of the two-bit thermometers
# sit in the first.
LOGIC_CODES   = (6, 15)

PART_GAP      = 0.8
REGION_GAP    = 2.0
CHANNEL_GAP   = 1.5
CHANNEL_SPARE = 0.5
FLOOR_GAP     = 2.0
LANDING_HALF  = 0.2
TIE_HALF      = 0.2
SUPPLIES      = {"ptap": "VSS", "ntap": "VDDB"}


def region_of(part):
    """The decoder row region of a logic part, or the block that holds an
    analog part."""
    import re

    if part.group != "logic":
        return part.group
    side = "p" if part.primitive.kind == "pmos" else "n"
    code = re.match(r"s(\d+)", part.name)
    code = int(code.group(1)) if code else 0
    row = next(index for index, last in enumerate(LOGIC_CODES, 1)
               if code <= last)
    return f"logic_{side}_{row}"


class Floor:
    """One decoder row and the pins that its channel wires."""

    def __init__(self, top, base):
        self.top = top
        self.base = base
        self.pins = []
        self.left = None
        self.right = None
        self.height = base
        self.channel = None

    def cover(self, x0, x1, y1):
        self.left = x0 if self.left is None else min(self.left, x0)
        self.right = x1 if self.right is None else max(self.right, x1)
        self.height = max(self.height, y1)

    def add(self, net, box):
        from nargen.primitives.channel import Pin

        self.pins.append(Pin(net, box))

    def nets(self):
        return sorted({pin.net for pin in self.pins})

    def region(self, kind, members, x):
        """Logic parts from x to the right inside one ring; returns the
        ring's box."""
        target = self.top.layout()
        start = x
        ties, height = [], self.base
        for part in members:
            cell, rails = part.primitive.draw(target)
            box = cell.dbbox()
            dx = draw.snap(x - box.left)
            dy = draw.snap(self.base - box.bottom)
            _place(self.top, cell, dx, dy)
            rails = {key: _moved(value, dx, dy)
                     for key, value in rails.items()}
            nets = part.nets
            if nets["s"] == SUPPLIES[kind]:
                ties.append(rails["s"])
            else:
                self.add(nets["s"], _rail_end(rails["s"], True))
            self.add(nets["d"], _rail_end(rails["d"], False))
            self.add(nets["g"], rails["g_pad"])
            height = max(height, self.base + box.height())
            x = draw.snap(x + box.width() + PART_GAP)
        end = x - PART_GAP

        inner = tuple(draw.snap(v) for v in (
            start - RING_GAP, self.base - RING_GAP, end + RING_GAP,
            height + RING_GAP))
        guard = GuardRing(kind, inner, RING_WIDTH)
        self.top.insert(kdb.CellInstArray(
            guard.layout(target).cell_index(), kdb.Trans()))
        margin = (RULE["nwell_ntap_enc"] if kind == "ntap"
                  else RULE["psd_activ_enc"])
        outer = guard.outer
        self.cover(outer[0] - margin, outer[2] + margin, outer[3])

        # supply sources down onto the ring's bottom side
        side = guard.sides()[0]
        for rail in ties:
            x0 = draw.snap(rail[0] + 0.1)
            bar(self.top, "Metal2", x0, side[1], x0 + 2 * TIE_HALF, rail[3])
            middle = draw.snap((side[1] + side[3]) / 2)
            half = RULE["via1_size"] / 2
            draw.box(self.top, kit.VIA1, x0 + TIE_HALF - half,
                     middle - half, x0 + TIE_HALF + half, middle + half)
        return guard


def _rail_end(rail, at_left):
    x0, y0, x1, y1 = rail
    if at_left:
        return (x0, y0, x0 + 2 * LANDING_HALF, y1)
    return (x1 - 2 * LANDING_HALF, y0, x1, y1)


# ---------------------------------------------------------------------------
# Upper row (um)
# ---------------------------------------------------------------------------

# The start-up's weak PMOS stack, the reference's PMOS pair and the
# distribution mirror sit over the NMOS core, so that n1, n2, ncopy and
# kick rise to them straight up on Metal2 across the gate channel.
WEAK_GAP      = 1.3
WEAK_MARGIN   = 1.2
UPPER_GAP     = 2.0
UPPER_RING    = 0.6
MIRROR_RING   = 0.5
PAIR_FEED     = 1.6
TM1_WIDTH     = 3.0
TM1_FOOT      = 1.7
MIRROR_FEED   = 8.0


class Upper:
    """The upper row, placed over the core row of the trim region."""

    def __init__(self, top, parts, base, columns):
        self.top = top
        self.target = top.layout()
        self.parts = parts
        self.base = base
        self.columns = columns
        self.pins = {}

    def draw(self):
        self.weak()
        self.pair()
        self.mirror()
        box = max(self.boxes.values(), key=lambda box: box[3])
        self.height = box[3]
        return self.pins

    def weak(self):
        """Six weak PMOS in two rows of three, right to left along the
        lower row and back along the upper one, in an ntap ring. The chain
        only climbs between rows, so no strap crosses a rail."""
        names = [f"su_weak{index}" for index in range(6)]
        per_row = len(names) // 2
        device = self.parts[names[0]].primitive
        cell, rails = device.draw(self.target)
        box = cell.dbbox()
        pitch_x = draw.snap(box.width() + WEAK_GAP)
        pitch_y = draw.snap(box.height() + WEAK_GAP)
        width = per_row * pitch_x - WEAK_GAP
        right = draw.snap(self.columns["kick"] - WEAK_MARGIN)
        left = draw.snap(right - width)
        bottom = draw.snap(self.base + RING_GAP + UPPER_RING)
        placed = []
        for index, name in enumerate(names):
            level, step = divmod(index, per_row)
            column = per_row - 1 - step if level == 0 else step
            x = left + column * pitch_x
            y = bottom + level * pitch_y
            dx, dy = draw.snap(x - box.left), draw.snap(y - box.bottom)
            _place(self.top, cell, dx, dy)
            placed.append({key: _moved(value, dx, dy)
                           for key, value in rails.items()})
        ring = self._ring("ntap", (left, bottom, right + WEAK_MARGIN + 0.5,
                                   bottom + 2 * pitch_y - WEAK_GAP))

        # drain of each device to the source of the next, through the gap
        # between them, or straight up at the left end
        half = WEAK_GAP / 2
        for index in range(len(names) - 1):
            drain, source = placed[index]["d"], placed[index + 1]["s"]
            if index == per_row - 1:
                bar(self.top, "Metal2", drain[0], drain[1], drain[0] + 0.4,
                    source[3])
            elif index < per_row:
                x = draw.snap(drain[0] - half - 0.2)
                bar(self.top, "Metal2", x, drain[1], drain[0] + 0.4,
                    drain[3])
                bar(self.top, "Metal2", x, source[1], x + 0.4, drain[3])
                bar(self.top, "Metal2", source[2] - 0.4, source[1], x + 0.4,
                    source[3])
            else:
                x = draw.snap(drain[2] + half - 0.2)
                bar(self.top, "Metal2", drain[2] - 0.4, drain[1], x + 0.4,
                    drain[3])
                bar(self.top, "Metal2", x, source[1], x + 0.4, drain[3])
                bar(self.top, "Metal2", x, source[1], source[0] + 0.4,
                    source[3])

        # gates on VSS: pads up to a Metal3 line along each row, the lines
        # joined down the left
        x0 = draw.snap(left - 0.7)
        lines = []
        for level in range(2):
            pads = [placed[level * per_row + step]["g_pad"]
                    for step in range(per_row)]
            line = (x0, draw.snap(pads[0][3] + 0.3),
                    max(pad[2] for pad in pads), draw.snap(pads[0][3] + 0.8))
            bar(self.top, "Metal3", *line)
            for pad in pads:
                bar(self.top, "Metal2", pad[0], pad[1], pad[2], line[3])
                _cuts(self.top, kit.VIA2, (pad[0] + 0.005, line[1] + 0.05,
                                           pad[2] - 0.005, line[3] - 0.05),
                      RULE["via2_size"], RULE["via2_space"])
            lines.append(line)
        bar(self.top, "Metal3", x0, lines[0][1], x0 + 0.4, lines[1][3])
        self.pins["weak_gates"] = (x0, lines[0][1], x0 + 0.4, lines[0][3])

        # top of the stack down onto the ring
        source = placed[0]["s"]
        side = ring.sides()[0]
        middle = draw.snap((source[0] + source[2]) / 2)
        bar(self.top, "Metal2", middle - 0.2, side[1], middle + 0.2,
            source[3])
        _cuts(self.top, kit.VIA1, (middle - 0.15, side[1] + 0.1,
                                   middle + 0.15, side[3] - 0.1),
              RULE["via1_size"], RULE["via1_space"])
        self.pins["kick"] = placed[-1]["d"]
        self.pins["kick_x"] = draw.snap(right + WEAK_MARGIN / 2)
        self.pins["weak_ring"] = ring
        self.boxes = {"weak": ring.outer}

    def pair(self):
        """The reference's PMOS pair over MN2 and MN1, in an ntap ring."""
        device = self.parts["core_p"].primitive
        cell, rails = device.draw(self.target)
        box = cell.dbbox()
        centre = (self.columns["n2"] + self.columns["n1"]) / 2
        x = draw.snap(centre - box.width() / 2)
        y = draw.snap(self.base + RING_GAP + UPPER_RING)
        dx, dy = draw.snap(x - box.left), draw.snap(y - box.bottom)
        _place(self.top, cell, dx, dy)
        rails = {key: _moved(value, dx, dy) for key, value in rails.items()}
        ring = self._ring("ntap", (x, y, x + box.width(), y + box.height()))

        # sources out to both sides of the ring
        source = rails["s"]
        for side in ring.sides()[2:]:
            reach = (min(side[0], source[0]), source[1],
                     max(side[2], source[2]), source[3])
            bar(self.top, "Metal2", *reach)
            stack(self.top, (side[0], source[1], side[2], source[3]),
                  "Metal1", "Metal2")
        self.pins["pair"] = rails
        self.pins["pair_ring"] = ring
        self.boxes["pair"] = ring.outer

    def mirror(self):
        """bias_mirror with its IIN pin over MN3's drain."""
        cell, pins = self.parts["mirror"].primitive.draw(self.target)
        box = cell.dbbox()
        pin = pins["IIN"]
        x = draw.snap(self.columns["ncopy"] - (pin[0] + pin[2]) / 2)
        x = max(x, draw.snap(self.boxes["pair"][2] + UPPER_GAP - box.left))
        y = draw.snap(self.base - box.bottom)
        _place(self.top, cell, x, y)
        self.pins["mirror"] = {key: _moved(value, x, y)
                               for key, value in pins.items()}
        self.boxes["mirror"] = (x + box.left, y + box.bottom,
                                x + box.right, y + box.top)

    def _ring(self, kind, box):
        inner = tuple(draw.snap(v) for v in (
            box[0] - RING_GAP, box[1] - RING_GAP, box[2] + RING_GAP,
            box[3] + RING_GAP))
        ring = GuardRing(kind, inner, UPPER_RING)
        self.top.insert(kdb.CellInstArray(
            ring.layout(self.target).cell_index(), kdb.Trans()))
        return ring


# ---------------------------------------------------------------------------
# Block (um)
# ---------------------------------------------------------------------------

SPINE_GAP     = 4.0
PORT_PITCH    = 2.0
PORT_PAD      = 1.0
SUPPLY_PAD    = 2.5
SUPPLY_WIDTH  = 4.0
SUPPLY_GAP    = 2.0
PORT_GAP      = 1.0
TRIM_ABOVE    = 2.0
UPPER_ABOVE   = 1.5
STRAP_WIDTH   = 0.6
DECAP_AT      = (4.0, 14.0)


def draw_block(target, bias):
    """lna_bias from its part list: the cell, each port's Metal3 pad box
    in um from its lower left corner at the origin, and the nets that the
    channels route."""
    from nargen.primitives.channel import (SEPARATION, TRACK_PITCH, grid_up,
                                           route, spine)

    parts = {part.name: part for part in bias.parts}
    top = target.create_cell(bias.name)
    regions = {}
    for part in bias.parts:
        regions.setdefault(region_of(part), []).append(part)
    known = {name for row in DECODER_ROWS for name in row}
    known |= {"core", "trim", "startup", "mirror", "decap"}
    stray = sorted(set(regions) - known)
    if stray:
        raise ValueError(f"{bias.name}: regions in no row: {stray}")

    # 1. decoder rows from the bottom, each with its channel above
    floors, base, rings = [], 0.0, []
    for row in DECODER_ROWS:
        floor = Floor(top, base)
        x = 0.0
        for name, kind in zip(row, ("ptap", "ntap")):
            guard = floor.region(kind, regions.get(name, []), x)
            rings.append((kind, guard))
            x = draw.snap(guard.outer[2] + REGION_GAP + RING_GAP
                          + RING_WIDTH)
        low = draw.snap(floor.height + CHANNEL_GAP)
        high = low + grid_up(len(floor.nets()) * TRACK_PITCH + CHANNEL_SPARE)
        floor.channel = (low, round(high, 6))
        floors.append(floor)
        base = draw.snap(high + FLOOR_GAP + RING_GAP + RING_WIDTH
                         + RULE["nwell_ntap_enc"])

    # 2. trim region over the decoder
    trim = Trim(target, parts)
    trim_cell = trim.draw()
    box = trim_cell.dbbox()
    tx = draw.snap(-box.left + RING_WIDTH)
    ty = draw.snap(base + TRIM_ABOVE - box.bottom)
    _place(top, trim_cell, tx, ty)

    def at(value):
        return _moved(value, tx, ty)

    trim_top = ty + box.top

    # 3. gate channel over the trim region
    gates = Floor(top, trim_top)
    for index in range(1, trim.count + 1):
        gates.add(f"s{index}", at(trim.gates[f"g{index}"]))
    low = draw.snap(trim_top + CHANNEL_GAP)
    high = low + grid_up(len(gates.nets()) * TRACK_PITCH + CHANNEL_SPARE)
    gates.channel = (low, round(high, 6))

    # 4. upper row over the core row
    columns = {
        "n1": draw.snap((at(trim.row["mn1"]["g_pad"])[0]
                         + at(trim.row["mn1"]["g_pad"])[2]) / 2),
        "n2": draw.snap(at(trim.row["mn2"]["d"])[0] + 2.0),
        "ncopy": draw.snap(at(trim.row["mn3"]["d"])[2] - 1.0),
        "kick": draw.snap((at(trim.kick)[0] + at(trim.kick)[2]) / 2),
    }
    upper = Upper(top, parts, draw.snap(gates.channel[1] + UPPER_ABOVE),
                  columns)
    upper_pins = upper.draw()

    # 5. spine column right of everything, ports last
    channels = floors + [gates]
    rows_of = {}
    for index, floor in enumerate(channels):
        for net in floor.nets():
            rows_of.setdefault(net, []).append(index)
    shared = sorted((net for net, rows in rows_of.items()
                     if len(rows) > 1 and net not in bias.ports),
                    key=lambda net: (rows_of[net][0], rows_of[net][-1], net))
    edge = max([floor.right for floor in floors]
               + [tx + box.right]
               + [value[2] for value in upper.boxes.values()])
    column = draw.snap(edge + SPINE_GAP)
    spines = {net: round(column + index * SEPARATION, 6)
              for index, net in enumerate(shared)}
    x = draw.snap(column + len(shared) * SEPARATION + PORT_PITCH)
    pad_x = {}
    for port in bias.ports:
        supply = port in ("VDDB", "VSS")
        width = SUPPLY_WIDTH if supply else PORT_PAD
        pad_x[port] = (x, draw.snap(x + width))
        spines[port] = draw.snap(x + width / 2)
        gap = SUPPLY_GAP if supply else PORT_PITCH - PORT_PAD
        x = draw.snap(x + width + gap)

    # 6. channels, shared tracks ending on their spines
    left = min(floor.left for floor in floors)
    right = draw.snap(pad_x[bias.ports[-1]][1])
    centres = {}
    routed = set()
    for floor in channels:
        routed.update(floor.nets())
        exits = {net: spines[net] for net in floor.nets() if net in spines}
        channel = (left, floor.channel[0], right, floor.channel[1])
        tracks = route(top, floor.pins, channel, exits)
        for net in exits:
            centres.setdefault(net, []).append(
                round((tracks[net][1] + tracks[net][3]) / 2, 6))

    # 7. port pads on the top edge
    # A port that no part reaches still gets its pad and label, because
    # LVS compares every port of the schematic.
    bottom = draw.snap(upper.height + PORT_GAP)
    half = RULE["via3_size"] / 2
    pads = {}
    for port in bias.ports:
        x0, x1 = pad_x[port]
        height = SUPPLY_PAD
        pad = (x0, bottom, x1, draw.snap(bottom + height))
        draw.box(top, kit.METAL3, *pad)
        if port in centres:
            x = spines[port]
            middle = draw.snap(bottom + height / 2)
            draw.box(top, kit.VIA3, x - half, middle - half, x + half,
                     middle + half)
            spine(top, x, centres[port] + [middle])
        pads[port] = pad
    for net in shared:
        spine(top, spines[net], centres[net])

    # 8. wiring that carries DC, and the supplies
    straps = Straps(top, trim, at, upper, upper_pins, pads, rings, floors)
    middle = (gates.channel[0] + gates.channel[1]) / 2
    straps.turn = (draw.snap(middle - TM1_WIDTH / 2),
                   draw.snap(middle + TM1_WIDTH / 2))
    straps.draw()
    for port, pad in pads.items():
        draw.pin(top, "Metal3", port, *pad)

    # lower left corner to the origin
    outline = top.dbbox()
    shift = kdb.DTrans(-outline.left, -outline.bottom)
    top.transform(shift)
    pads = {port: tuple(round(v, 6) for v in _moved(
        pad, -outline.left, -outline.bottom)) for port, pad in pads.items()}
    return top, pads, routed


# ---------------------------------------------------------------------------
# Straps between the regions
# ---------------------------------------------------------------------------

class Straps:
    """Every wire between regions that carries DC, and the supplies."""

    def __init__(self, top, trim, at, upper, pins, pads, rings, floors):
        self.top = top
        self.trim = trim
        self.at = at
        self.upper = upper
        self.pins = pins
        self.pads = pads
        self.rings = rings
        self.floors = floors

    def draw(self):
        self.core_nets()
        self.kick()
        self.vss()
        self.vddb()
        self.triode_gate()
        self.iout()
        self.decoder_supplies()
        self.decap()

    # -----------------------------------------------------------------------
    # n1, n2 and ncopy straight up from the core row
    # -----------------------------------------------------------------------

    def core_nets(self):
        trim, at = self.trim, self.at
        pair = self.pins["pair"]
        half = STRAP_WIDTH / 2

        # n1: MN1's gate pad up to the pair's lower rail
        pad = at(trim.row["mn1"]["g_pad"])
        x = draw.snap((pad[0] + pad[2]) / 2)
        bar(self.top, "Metal2", x - half, pad[1], x + half, pair["db"][3])

        # n2: MN2's drain up, then Metal3 over the pair's lower rails
        drain = at(trim.row["mn2"]["d"])
        x = draw.snap(drain[0] + 2.0)
        ring = self.pins["pair_ring"].outer
        turn = draw.snap(ring[1] - 1.0)
        bar(self.top, "Metal2", x - half, drain[1], x + half, turn + 0.8)
        stack(self.top, (x - half, turn, x + half, turn + 0.8), "Metal2",
              "Metal3")
        rail = pair["da"]
        bar(self.top, "Metal3", x - half, turn, x + half, rail[3])
        stack(self.top, (x - half, rail[1], x + half, rail[3]), "Metal2",
              "Metal3")

        # ncopy: MN3's drain up to the mirror's input
        drain = at(trim.row["mn3"]["d"])
        iin = self.pins["mirror"]["IIN"]
        x = draw.snap(drain[2] - 1.0)
        bar(self.top, "Metal2", x - half, drain[1], x + half, iin[1] + 0.6)
        bar(self.top, "Metal2", min(x - half, iin[0]), iin[1],
            max(x + half, iin[2]), iin[1] + 0.6)

    def kick(self):
        gate = self.at(self.trim.kick)
        drain = self.pins["kick"]
        x = self.pins["kick_x"]
        bar(self.top, "Metal2", drain[2] - 0.4, drain[1], x + 0.4,
            drain[3])
        bar(self.top, "Metal2", x, gate[3] - 0.4, x + 0.4, drain[3])
        bar(self.top, "Metal2", min(x, gate[0]), gate[3] - 0.4,
            max(x + 0.4, gate[2]), gate[3])

    def triode_gate(self):
        """The triode's gates up to the VDDB line on Metal5."""
        strap = self.at(self.trim.nr_strap)
        for gate in self.trim.mt_gates:
            gate = self.at(gate)
            x = draw.snap((gate[0] + gate[2]) / 2)
            low = gate[1]
            if strap[0] < x < strap[2] and low < strap[3] + 0.6:
                # up on Metal2 past the nr strap first
                low = draw.snap(strap[3] + 0.6)
            foot = (x - 0.5, low, x + 0.5, low + 1.0)
            bar(self.top, "Metal2", x - 0.2, gate[1], x + 0.2, foot[3])
            bar(self.top, "Metal2", *foot)
            _column(self.top, foot, "Metal2", "Metal5")
            weak = self.pins["weak_ring"].sides()[1]
            if weak[0] + 1.0 < x < weak[2] - 1.0:
                # onto the weak stack's ring, which is on VDDB
                land = (x - 0.5, weak[1], x + 0.5, weak[3])
                _column(self.top, land, "Metal1", "Metal5")
            else:
                land = self._landing(x, self.mirror_feed, -MIRROR_FEED / 4)
            bar(self.top, "Metal5", foot[0], foot[1], foot[2], land[3])

    # -----------------------------------------------------------------------
    # Supplies
    # -----------------------------------------------------------------------

    def vss(self):
        """The VSS pad down and into the trim region's bus; the mirror's
        ptap ring and the weak stack's gates onto the trim region's ring."""
        pad = self.pads["VSS"]
        bus = self.at(self.trim.bus)
        ring = self.at(self.trim.guard.outer)
        _cuts(self.top, kit.VIA2, (pad[0] + 0.1, pad[1] + 0.1, pad[2] - 0.1,
                                   pad[3] - 0.1))
        _plates(self.top, (pad[0], bus[1], pad[2], pad[3]))
        bar(self.top, "Metal1", ring[2] - RING_WIDTH, bus[1], pad[0], bus[3])
        _plates(self.top, (ring[2], bus[1], pad[0], bus[3]))

        # and on TopMetal1 over the upper row, down onto the bus under MN1
        # and MN3, whose sources carry most of the VSS current
        _column(self.top, pad, "Metal3", "Metal5")
        stack(self.top, pad, "Metal5", "TopMetal1")
        low, high = self.turn
        mn1 = self.at(self.trim.row["mn1"]["box"])
        mn3 = self.at(self.trim.row["mn3"]["box"])
        land = (mn1[0], bus[1], mn3[2], bus[3])
        stack(self.top, land, "Metal2", "TopMetal1")
        bar(self.top, "TopMetal1", pad[0], low, pad[2], pad[3])
        bar(self.top, "TopMetal1", land[0], low, pad[2], high)
        bar(self.top, "TopMetal1", land[0], land[1], land[0] + TM1_WIDTH,
            high)

        # the mirror's outer ring, straight down from its lower side
        top_side = self.at(self.trim.guard.sides()[1])
        mirror = self.upper.boxes["mirror"]
        x = draw.snap(mirror[0] + 3.0)
        lower = (x - 0.5, mirror[1], x + 0.5, mirror[1] + MIRROR_RING)
        bar(self.top, "Metal2", x - 0.5, top_side[1], x + 0.5, lower[3])
        for side in (top_side, lower):
            _cuts(self.top, kit.VIA1, (x - 0.45, side[1] + 0.05, x + 0.45,
                                       side[3] - 0.05))

        # weak stack gates down on Metal3 to the trim region's ring
        gates = self.pins["weak_gates"]
        bar(self.top, "Metal3", gates[0], top_side[1], gates[2], gates[3])
        _column(self.top, (gates[0] - 0.3, top_side[1], gates[2] + 0.3,
                           top_side[3]), "Metal1", "Metal3")

    def vddb(self):
        """A line along the top edge from the VDDB pad over the upper row,
        with a drop onto each ring on VDDB, and the pair's own feed on
        TopMetal1. Every landing from Metal5 or TopMetal1 lies below the
        pads, so the band of the pads holds no other Metal3."""
        pad = self.pads["VDDB"]
        weak = self.pins["weak_ring"]
        line = (weak.outer[0], pad[1], pad[2], pad[3])
        _plates(self.top, line)
        _cuts(self.top, kit.VIA2, (pad[0] + 0.1, pad[1] + 0.1, pad[2] - 0.1,
                                   pad[3] - 0.1))
        self.line = line
        self._down(weak.sides()[1], line, 1.0)

        # the pair's source rail straight up from both ends
        source = self.pins["pair"]["s"]
        sides = self.pins["pair_ring"].sides()[2:]
        for side in sides:
            middle = draw.snap((side[0] + side[2]) / 2)
            bar(self.top, "Metal2", middle - PAIR_FEED / 2, source[1],
                middle + PAIR_FEED / 2, line[1])
        self.mirror_feed = self._down(self.pins["mirror"]["VDD"], line,
                                      MIRROR_FEED)

        # and on TopMetal1 from the pad, apart from the mirror's current
        _column(self.top, pad, "Metal3", "Metal5")
        stack(self.top, pad, "Metal5", "TopMetal1")
        first = draw.snap((sides[0][0] + sides[0][2]) / 2 - TM1_WIDTH / 2)
        bar(self.top, "TopMetal1", first, pad[1], pad[2], pad[3])
        above = self.pins["pair"]["da"][3] + 0.3
        for side in sides:
            middle = draw.snap((side[0] + side[2]) / 2)
            land = (middle - TM1_WIDTH / 2, above, middle + TM1_WIDTH / 2,
                    above + TM1_FOOT)
            bar(self.top, "Metal2", *land)
            stack(self.top, land, "Metal2", "TopMetal1")
            bar(self.top, "TopMetal1", land[0], land[1], land[2], pad[3])

    def _down(self, target, line, width):
        """Metal2 from the line down onto a Metal1 box, with Via1; returns
        the Metal2."""
        middle = draw.snap((target[0] + target[2]) / 2)
        box = (middle - width / 2, target[1], middle + width / 2, line[1])
        bar(self.top, "Metal2", *box)
        _cuts(self.top, kit.VIA1, (box[0] + 0.05, target[1] + 0.05,
                                   box[2] - 0.05, target[3] - 0.05))
        return box

    def _landing(self, x, box, offset):
        """A Metal5 column from x over onto the Metal2 of box, offset from
        its middle, just above its foot; returns its Metal5."""
        middle = draw.snap((box[0] + box[2]) / 2 + offset)
        land = (middle - 0.5, box[1] + 0.4, middle + 0.5, box[1] + 1.4)
        _column(self.top, land, "Metal2", "Metal5")
        bar(self.top, "Metal5", min(x - 0.5, land[0]), land[1],
            max(x + 0.5, land[2]), land[3])
        return land

    def iout(self):
        """The mirror's output to its pad on Metal5."""
        pin = self.pins["mirror"]["IOUT"]
        pad = self.pads["IOUT"]
        stack(self.top, pin, "Metal2", "Metal5")
        bar(self.top, "Metal5", pin[0], pin[1], pad[2], pin[3])
        bar(self.top, "Metal5", pad[0], pin[1], pad[2], pad[3])
        _column(self.top, pad, "Metal3", "Metal5")

    def decoder_supplies(self):
        """The decoder's rings: ptap rings up the left edge onto the trim
        region's ring, ntap rings out to the right and up on TopMetal1 to
        the VDDB line. Neither carries DC."""
        ring = self.at(self.trim.guard.outer)
        ptaps = [guard for kind, guard in self.rings if kind == "ptap"]
        ntaps = [guard for kind, guard in self.rings if kind == "ntap"]
        x0 = min(guard.outer[0] for guard in ptaps)
        column = (x0, ptaps[0].outer[1], x0 + RING_WIDTH, ring[1] + 0.6)
        bar(self.top, "Metal2", *column)
        bar(self.top, "Metal2", x0, ring[1], ring[0] + RING_WIDTH,
            ring[1] + 0.6)
        for guard in ptaps:
            side = guard.sides()[2]
            _cuts(self.top, kit.VIA1, (side[0] + 0.05, side[1] + 0.2,
                                       side[2] - 0.05, side[3] - 0.2),
                  RULE["via1_size"], RULE["via1_space"])
        _cuts(self.top, kit.VIA1, (ring[0] + 0.05, ring[1] + 0.05,
                                   ring[0] + RING_WIDTH - 0.05,
                                   ring[1] + 0.55),
              RULE["via1_size"], RULE["via1_space"])

        right = draw.snap(max([ring[2]] + [guard.outer[2] + RULE[
            "nwell_ntap_enc"] for guard in ntaps]) + 0.3)
        width = 1.7
        for guard in ntaps:
            side = guard.sides()[3]
            y0 = draw.snap((side[1] + side[3]) / 2 - width / 2)
            bar(self.top, "Metal2", side[0], y0, right + width, y0 + width)
            _cuts(self.top, kit.VIA1, (side[0] + 0.05, y0 + 0.05,
                                       side[2] - 0.05, y0 + width - 0.05),
                  RULE["via1_size"], RULE["via1_space"])
            _column(self.top, (right, y0, right + width, y0 + width),
                    "Metal2", "Metal5")
        low = min(guard.outer[1] for guard in ntaps)
        land = self._landing(right + width / 2, self.mirror_feed,
                             MIRROR_FEED / 4)
        bar(self.top, "Metal5", right, low, right + width, land[3])

    def decap(self):
        """The decap over the taps on the string's left half: its lower
        plate onto the trim region's ring, its upper plate up to the VDDB
        line on TopMetal1."""
        part = self.trim.parts["decap"].primitive
        cell, plates = part.draw(self.top.layout())
        box = cell.dbbox()
        ring = self.at(self.trim.guard.outer)
        x = draw.snap(ring[0] + RING_WIDTH + DECAP_AT[0] - box.left)
        y = draw.snap(ring[1] + DECAP_AT[1] - box.bottom)
        _place(self.top, cell, x, y)
        lower = _moved(plates["bottom"], x, y)
        upper = _moved(plates["top"], x, y)

        # lower plate out to the left on Metal5 and down to the ring
        middle = draw.snap((lower[1] + lower[3]) / 2)
        tab = (ring[0], middle - 1.0, lower[0] + 0.5, middle + 1.0)
        bar(self.top, "Metal5", *tab)
        stack(self.top, (ring[0], tab[1], ring[0] + RING_WIDTH, tab[3]),
              "Metal1", "Metal5")

        # upper plate up on TopMetal1 to a pad beside the weak stack's ring
        side = self.pins["weak_ring"].sides()[2]
        middle = draw.snap((side[1] + side[3]) / 2)
        land = (side[0] - TM1_WIDTH, middle - TM1_WIDTH / 2, side[0] + 0.3,
                middle + TM1_WIDTH / 2)
        bar(self.top, "Metal1", *land)
        stack(self.top, land, "Metal1", "TopMetal1")
        x0 = draw.snap((upper[0] + upper[2]) / 2 - 1.0)
        bar(self.top, "TopMetal1", x0, upper[1], x0 + 2.0, land[3])
        bar(self.top, "TopMetal1", min(x0, land[0]), land[1],
            max(x0 + 2.0, land[2]), land[3])
