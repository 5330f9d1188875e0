# ---------------------------------------------------------------------------
# lna_layout.py   floorplan and wiring of lna_top
# ---------------------------------------------------------------------------

import klayout.db as kdb

from nargen import kit
from nargen.blocks import lna_bias, lna_core
from nargen.primitives import draw
from nargen.primitives.guard_ring import GuardRing
from nargen.primitives.wiring import bar, stack

# Floorplan (um). L_G sits left with its leads facing the core, L_D right
# with its leads facing the core, and L_S under the core with its leads up,
# so that the source lead is the shortest of the three. The L_G to L_D
# centres are kept about 510 um apart, where their coupling is small.
EDGE          = 8.0
COIL_GAP      = 10.0
BUS           = (2.0, 8.0)
BIAS_GAP      = 12.0
BIAS_TO_COIL  = 14.0
BIAS_X        = EDGE + 3.0
BIAS_RING     = (1.5, 1.0)
LEAD_OVERLAP  = 4.0

# Core against the coils: the gate lead of L_G lies level with the gate
# landing, the drain lead of L_D level with the drain plate
GATE_ABOVE    = 14.0
DRAIN_ABOVE   = 19.5
SOURCE_BELOW  = 125.5

# Placement of each coil: rotation and mirror of the primitive, whose
# leads leave its bottom side with LA on the left
L_G_TURN = kdb.DTrans(3, True, 0, 0)    # leads right, LA above LB
L_S_TURN = kdb.DTrans(2, False, 0, 0)   # leads up, LA right of LB
L_D_TURN = kdb.DTrans(3, False, 0, 0)   # leads left, LA above LB

# Passive row over the core, the tap and damping over the decap, and
# the VDDB decap under L_S (um)
ROW_ABOVE     = 26.0
PART_GAP      = 6.0
C_O2_INSET    = 22.0
DECAP_VDDB_AT = (4.0, 6.0)

# Lines under the passive row, above the drain line (um from the core)
REPLICA_LINE_AT = (19.5, 22.0)

# Landing tabs (um)
TAB           = 6.0

# RF ground (um). L_S's ground lead lands on a Metal5 riser beside the gate
# landing, which runs up through C_REPLICA's bottom plate and a Metal5 and
# TopMetal1 strap to a bar under the top edge. The bar holds a TopMetal2
# ground pin on each side of RFIN and of RFOUT.
GROUND_BAR    = 10.6
RISER_CLEAR   = 4.8
STRAP_INSET   = 2.0
TM1_CLEAR     = 2.1
RF_CLEAR      = 3.0
PIN_HEIGHT    = 6.0
PIN_WIDTH     = 12.0
PIN_GAP       = 4.0
TM2_WIDE_GAP  = 5.0
VDDA_PIN      = 10.0


def _box(transform, box):
    """A box in um through a DTrans."""
    moved = transform * kdb.DBox(*box)
    return (round(moved.left, 6), round(moved.bottom, 6),
            round(moved.right, 6), round(moved.top, 6))


def _place(top, cell, transform):
    top.insert(kdb.DCellInstArray(cell.cell_index(), transform))


def _turned(turn, x, y):
    return kdb.DTrans(x, y) * turn


def draw_block(target, block):
    """Draw lna_top from its part list; returns the cell and the places of
    its coils, core and parts in um."""
    parts = {part.name: part for part in block.parts}
    top = target.create_cell(block.name)

    # coils
    l_g, l_s, l_d = (parts[name].primitive for name in ("l_g", "l_s", "l_d"))
    half_g = l_g.ring.outer[2]
    half_s = l_s.ring.outer[2]
    half_d = l_d.ring.outer[2]

    # bias block at the lower left, under L_G
    bias_cell, bias_pins = lna_bias.draw_block(target)[:2]
    bias_box = bias_cell.dbbox()

    # heights from the bias up
    bias_bottom = BUS[1] + BIAS_GAP
    g_bottom = bias_bottom + bias_box.height() + BIAS_TO_COIL
    core_y = max(g_bottom + half_g - GATE_ABOVE,
                 BUS[1] + COIL_GAP + 2 * half_s + SOURCE_BELOW - half_s)
    core_y = draw.snap(core_y)

    x_g = EDGE + half_g
    x_s = x_g + half_g + COIL_GAP + half_s
    x_d = x_s + half_s + COIL_GAP + half_d
    y_g = core_y + GATE_ABOVE
    y_s = core_y - SOURCE_BELOW
    y_d = core_y + DRAIN_ABOVE

    coils = {}
    for name, device, turn, x, y in (("l_g", l_g, L_G_TURN, x_g, y_g),
                                     ("l_s", l_s, L_S_TURN, x_s, y_s),
                                     ("l_d", l_d, L_D_TURN, x_d, y_d)):
        cell, pins = device.draw(target)
        transform = _turned(turn, draw.snap(x), draw.snap(y))
        _place(top, cell, transform)
        coils[name] = {port: _box(transform, box)
                       for port, box in pins.items()}
        coils[name]["marker"] = _box(transform, device.marker)
        coils[name]["box"] = _box(transform, device.ring.outer)

    # core: M1's source over the LA lead of L_S
    core = lna_core.Core(parts["m1"].primitive, parts["m2"].primitive,
                         parts["mb"].primitive, parts["mbc"].primitive,
                         parts["dummy0"].primitive)
    core_cell, core_pins = core.draw(target)
    source_lead = coils["l_s"]["la"]
    lead_centre = (source_lead[0] + source_lead[2]) / 2
    plate = core_pins["source"]
    core_x = draw.snap(lead_centre - (plate[0] + plate[2]) / 2)
    core_at = kdb.DTrans(core_x, core_y)
    _place(top, core_cell, core_at)
    core_pins = {name: _box(core_at, box) for name, box in core_pins.items()}

    # passives over the core, left to right along the gap between L_G
    # and L_D
    row = core_y + ROW_ABOVE
    left = x_g + half_g + COIL_GAP
    placed = {}
    x = left
    for name in ("c_in", "r_b", "c_replica", "decap_vdda", "c_o1"):
        placed[name] = _place_part(top, target, parts[name].primitive, x,
                                   row)
        x = placed[name]["box"][2] + PART_GAP

    # output tap and damping over the decap
    decap = placed["decap_vdda"]["box"]
    row = decap[3] + PART_GAP
    placed["r_tap"] = _place_part(top, target, parts["r_tap"].primitive,
                                  decap[0], row)
    row = placed["r_tap"]["box"][3] + PART_GAP
    placed["c_o2"] = _place_part(top, target, parts["c_o2"].primitive,
                                 decap[2] - C_O2_INSET, row)
    placed["r_shunt"] = _place_part(top, target,
                                    parts["r_shunt"].primitive,
                                    placed["c_o2"]["box"][2] + 2.0, row)

    # bias and its own closed ring on VSS
    bias_at = kdb.DTrans(draw.snap(BIAS_X - bias_box.left),
                         draw.snap(bias_bottom - bias_box.bottom))
    _place(top, bias_cell, bias_at)
    bias_pins = {name: _box(bias_at, box) for name, box in bias_pins.items()}
    gap, width = BIAS_RING
    outline = _box(bias_at, (bias_box.left, bias_box.bottom, bias_box.right,
                             bias_box.top))
    ring = GuardRing("ptap", tuple(draw.snap(value) for value in (
        outline[0] - gap, outline[1] - gap, outline[2] + gap,
        outline[3] + gap)), width)
    top.insert(kdb.CellInstArray(ring.layout(target).cell_index(),
                                 kdb.Trans()))
    placed["bias"] = {"box": outline, "ring": ring.sides(), **bias_pins}
    placed["decap_vddb"] = _place_part(top, target,
                                       parts["decap_vddb"].primitive,
                                       x_s - half_s + DECAP_VDDB_AT[0],
                                       BUS[1] + DECAP_VDDB_AT[1])

    frame = {"core_y": core_y, "edge": y_g + half_g,
             "right": x_d + half_d + EDGE,
             "gap": (x_g + half_g, x_s - half_s)}
    wires = Wires(top, coils, core_pins, placed, frame)
    wires.source()
    wires.gate()
    wires.drain()
    wires.gate_feed()
    wires.rfin()
    wires.replica_gate()
    wires.output()
    wires.supply()
    wires.rf_ground()
    wires.ground()
    wires.bias()
    wires.labels()
    return top, {"coils": coils, "core": core_pins, "parts": placed,
                 "leads": wires.leads}


def _place_part(top, target, primitive, x, y):
    """Place a cmim or rppd array with its lower left corner at (x, y);
    returns its box and its landings in um."""
    drawn = primitive.draw(target)
    cell = drawn[0]
    box = cell.dbbox()
    at = kdb.DTrans(draw.snap(x - box.left), draw.snap(y - box.bottom))
    _place(top, cell, at)
    found = {"box": _box(at, (box.left, box.bottom, box.right, box.top))}
    for name, value in drawn[1].items():
        found[name] = _box(at, value)
    if len(drawn) > 2:
        found["ties"] = [_box(at, tie) for tie in drawn[2]]
    return found


class Wires:
    """Routes of lna_top between placed parts, one method a net."""

    def __init__(self, top, coils, core, parts, frame):
        self.top = top
        self.coils = coils
        self.core = core
        self.parts = parts
        self.edge = frame["edge"]
        self.right = frame["right"]
        self.lane = (frame["gap"][0] + 2.0, frame["gap"][0] + 4.0)
        self.line = tuple(frame["core_y"] + value
                          for value in REPLICA_LINE_AT)
        self.leads = {}

    def _lead(self, name, layer, start, end, width, branch=None):
        """One straight piece of a lead's centre line (um), in the
        direction of its current; pieces with a branch index form
        parallel paths after the shared ones."""
        lead = self.leads.setdefault(name, {"shared": [], "branches": []})
        piece = (layer, tuple(round(value, 4) for value in start),
                 tuple(round(value, 4) for value in end), round(width, 4))
        if branch is None:
            lead["shared"].append(piece)
            return
        while len(lead["branches"]) <= branch:
            lead["branches"].append([])
        lead["branches"][branch].append(piece)

    def source(self):
        """L_S's LA lead up under M1's source plate; LB onto the core ring."""
        lead = self.coils["l_s"]["la"]
        plate = self.core["source"]
        up = plate[1] + LEAD_OVERLAP
        bar(self.top, "TopMetal2", lead[0], lead[1], lead[2], up)
        stack(self.top, (lead[0], plate[1], lead[2], up), "Metal3",
              "TopMetal2")
        x = (lead[0] + lead[2]) / 2
        middle = plate[1] + LEAD_OVERLAP / 2
        rail = (plate[1] + lna_core.RING_GAP + lna_core.RING_WIDTH
                + lna_core.PLATE_REACH + lna_core.SOURCE_RAIL_MIDDLE)
        self._lead("source", "TopMetal2", (x, self.coils["l_s"]["marker"][3]),
                   (x, middle), lead[2] - lead[0])
        self._lead("source", "Metal3", (x, middle), (x, rail),
                   plate[2] - plate[0])

        # VSS lead: a Metal1 pad joining the core ring, clear of the plate
        lead = self.coils["l_s"]["lb"]
        ring = self.core["VSS"]
        right = plate[0] - 0.6
        bar(self.top, "TopMetal2", lead[0], lead[1], right, ring[1] - 0.1)
        bar(self.top, "Metal1", lead[0], lead[1] + 1.0, right, ring[3])
        stack(self.top, (lead[0] + 0.5, lead[1] + 1.0, right,
                         ring[1] - 0.1), "Metal1", "TopMetal2")

    def gate(self):
        """L_G's LB lead to a landing beside the core's gate feed."""
        lead = self.coils["l_g"]["lb"]
        feed = self.core["gate"]
        landing = (feed[0] - TAB, feed[1], feed[0] + 0.5, lead[1] + TAB)
        bar(self.top, "Metal2", *landing)
        stack(self.top, (landing[0], lead[1], feed[0], landing[3]),
              "Metal2", "TopMetal2")
        bar(self.top, "TopMetal2", lead[0], lead[1], feed[0], lead[3])
        y = (lead[1] + lead[3]) / 2
        self._lead("gate", "TopMetal2", (self.coils["l_g"]["marker"][2], y),
                   (feed[0], y), lead[3] - lead[1])

    def drain(self):
        """The core's drain plate to L_D's LB lead."""
        plate = self.core["drain"]
        lead = self.coils["l_d"]["lb"]
        stack(self.top, (plate[0], plate[3] - LEAD_OVERLAP, plate[2],
                         plate[3]), "Metal3", "TopMetal2")
        bar(self.top, "TopMetal2", plate[0], lead[1], lead[2], lead[3])
        y = (lead[1] + lead[3]) / 2
        self._lead("drain", "TopMetal2", (self.coils["l_d"]["marker"][0], y),
                   ((plate[0] + plate[2]) / 2, y), lead[3] - lead[1])

    def gate_feed(self):
        """L_G's LA lead to C_IN's top plate by a TopMetal1 tab."""
        lead = self.coils["l_g"]["la"]
        c_in = self.parts["c_in"]
        plate = c_in["top"]
        x0, x1 = plate[0] + TAB, plate[0] + 4 * TAB
        bar(self.top, "TopMetal1", x0, lead[1], x1, plate[1] + 1.0)
        stack(self.top, (x0, lead[1], x1, lead[3]), "TopMetal1", "TopMetal2")
        bar(self.top, "TopMetal2", lead[0], lead[1], x1, lead[3])

    def rfin(self):
        """C_IN's bottom plate up a Metal5 tab to the RFIN line."""
        bottom = self.parts["c_in"]["bottom"]
        plate = self.parts["c_in"]["top"]
        x0, x1 = bottom[0] + 2 * TAB, bottom[0] + 4 * TAB
        tab_top = plate[3] + 2.0 + TAB
        bar(self.top, "Metal5", x0, bottom[3] - 1.0, x1, tab_top)
        stack(self.top, (x0, tab_top - TAB, x1, tab_top), "Metal5",
              "TopMetal2")
        self.rfin_line = bar(self.top, "TopMetal2", x0, tab_top - TAB, x1,
                             self.edge)
        x, middle = (x0 + x1) / 2, tab_top - TAB / 2
        self._lead("rfin", "TopMetal2", (x, self.edge), (x, middle), x1 - x0)
        self._lead("rfin", "Metal5", (x, middle), (x, bottom[3]), x1 - x0)

    def _via1_pad(self, pad):
        """Via1 and a Metal2 pad on a thin rppd head."""
        x = draw.snap((pad[0] + pad[2]) / 2)
        y = draw.snap((pad[1] + pad[3]) / 2)
        half = 0.095
        draw.box(self.top, kit.VIA1, x - half, y - half, x + half, y + half)
        return bar(self.top, "Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)

    def replica_gate(self):
        """The core's replica gate plate, R_B's near end and C_REPLICA's
        top plate on one Metal4 line under the passive row."""
        plate = self.core["replica_gate"]
        r_b = self.parts["r_b"]
        c_rep = self.parts["c_replica"]
        low, high = self.line
        bar(self.top, "Metal3", plate[0], plate[1], plate[2], high)
        stack(self.top, (plate[0], low, plate[2], high), "Metal3", "Metal4")
        bar(self.top, "Metal4", self.lane[0], low, plate[2], high)

        # R_B: near end down to the line, far end up onto C_IN's plate
        pad = self._via1_pad(r_b["a0"])
        bar(self.top, "Metal2", pad[0], low, pad[2], pad[3])
        stack(self.top, (pad[0] - 0.3, low, pad[2] + 0.3, high), "Metal2",
              "Metal4")
        pad = self._via1_pad(r_b["b0"])
        reach = pad[3] + 4.0
        bar(self.top, "Metal2", pad[0] - 0.8, pad[1], pad[2] + 0.8, reach)
        stack(self.top, (pad[0] - 0.8, reach - 2.0, pad[2] + 0.8, reach),
              "Metal2", "TopMetal1")
        plate_in = self.parts["c_in"]["top"]
        bar(self.top, "TopMetal1", plate_in[2] - 1.0, reach - 2.0,
            pad[2] + 0.8, reach)

        # C_REPLICA's top plate down a TopMetal1 tab to the line, at the
        # plate's right end to leave the ground riser room
        top = c_rep["top"]
        x0 = top[2] - TAB - 2.0
        bar(self.top, "TopMetal1", x0, low, x0 + TAB, top[1] + 1.0)
        stack(self.top, (x0, low, x0 + TAB, high), "Metal4", "TopMetal1")

    def output(self):
        """C_O1's top plate onto the drain line, its bottom plate up to
        RFOUT, with R_TAP, C_O2 and R_SHUNT."""
        c_o1 = self.parts["c_o1"]
        top = c_o1["top"]
        drain = self.coils["l_d"]["lb"]
        x0, x1 = top[0] + 1.0, top[2] - 1.0
        bar(self.top, "TopMetal1", x0, drain[3] - TAB, x1, top[1] + 1.0)
        stack(self.top, (x0, drain[3] - TAB, x1, drain[3]), "TopMetal1",
              "TopMetal2")
        bottom = c_o1["bottom"]
        tab_top = bottom[3] + 3 * TAB
        bar(self.top, "Metal5", bottom[0], bottom[3] - 1.0, bottom[2],
            tab_top)
        stack(self.top, (bottom[0], tab_top - TAB, bottom[2], tab_top),
              "Metal5", "TopMetal2")
        self.rfout_line = bar(self.top, "TopMetal2", bottom[0],
                              tab_top - TAB, bottom[2], self.edge)
        rfout_x = (bottom[0] + 1.0, bottom[2] - 1.0)

        # R_TAP: heads below on RFOUT, heads above on the tap
        r_tap = self.parts["r_tap"]
        heads = [r_tap[f"a{index}"] for index in range(4)]
        bar(self.top, "Metal1", heads[0][0], heads[0][1], heads[-1][2],
            heads[0][3])
        pads = [self._via1_pad(head) for head in heads]
        y0, y1 = heads[0][1] - 1.0, heads[0][1] - 0.4
        bar(self.top, "Metal2", pads[0][0], y0, rfout_x[1], pads[0][3])
        for pad in pads[1:]:
            bar(self.top, "Metal2", pad[0], y0, pad[2], pad[3])
        stack(self.top, (rfout_x[0], y0 - 2.0, rfout_x[1], y1), "Metal2",
              "TopMetal2")
        x, width = (bottom[0] + bottom[2]) / 2, bottom[2] - bottom[0]
        middle, junction = tab_top - TAB / 2, (y0 - 2.0 + y1) / 2
        self._lead("rfout_plate", "Metal5", (x, bottom[3]), (x, middle),
                   width)
        self._lead("rfout_plate", "TopMetal2", (x, middle), (x, junction),
                   width)
        self._lead("rfout_pin", "TopMetal2", (x, junction), (x, self.edge),
                   width)
        heads = [r_tap[f"b{index}"] for index in range(4)]
        bar(self.top, "Metal1", heads[0][0], heads[0][1], heads[-1][2],
            heads[0][3])
        pads = [self._via1_pad(head) for head in heads]

        # C_O2's top plate down a tab onto the tap
        c_o2 = self.parts["c_o2"]
        plate = c_o2["top"]
        x0 = plate[0] + 2.0
        tab = (x0, pads[-1][1], x0 + 4.0, pads[-1][1] + 2.5)
        bar(self.top, "TopMetal1", x0, tab[1], x0 + 4.0, plate[1] + 1.0)
        stack(self.top, tab, "Metal2", "TopMetal1")
        bar(self.top, "Metal2", pads[0][0], pads[0][1], x0 + 4.0,
            pads[0][3])
        for pad in pads[1:]:
            bar(self.top, "Metal2", pad[0], pad[1], pad[2], pads[0][3])

        # R_SHUNT from RFOUT to the Metal5 of C_O2's bottom plate
        r_shunt = self.parts["r_shunt"]
        pad = self._via1_pad(r_shunt["a0"])
        bar(self.top, "Metal2", pad[0], pad[1] - 2.5, rfout_x[1], pad[3])
        stack(self.top, (rfout_x[0], pad[1] - 2.5, rfout_x[1], pad[3]),
              "Metal2", "TopMetal2")
        pad = self._via1_pad(r_shunt["b0"])
        bottom = c_o2["bottom"]
        bar(self.top, "Metal2", pad[0] - 0.3, pad[1], pad[2] + 0.3,
            pad[3] + 3.0)
        stack(self.top, (pad[0] - 0.3, pad[3], pad[2] + 0.3, pad[3] + 3.0),
              "Metal2", "Metal5")
        bar(self.top, "Metal5", bottom[2] - 1.0, pad[3], pad[2] + 0.3,
            pad[3] + 3.0)

    def supply(self):
        """VDDA from L_D's LA lead along a Metal4 line to the core's gate
        bias pin and the decap; VSS up from the core ring."""
        lead = self.coils["l_d"]["la"]
        vdda = self.core["VDDA"]
        decap = self.parts["decap_vdda"]
        low, high = self.line

        # core's VDDA pin up to the line
        riser = (vdda[2], vdda[1], vdda[2] + 3.0, high)
        bar(self.top, "Metal2", vdda[0], vdda[1], riser[2], vdda[3])
        bar(self.top, "Metal2", *riser)
        stack(self.top, (riser[0], low, riser[2], high), "Metal2", "Metal4")
        x_lead = lead[0] - 12.0
        bar(self.top, "Metal4", riser[0], low, x_lead + 10.0, high)

        # decap's top plate down a tab to the line
        top = decap["top"]
        x0 = riser[2] + 2.0
        bar(self.top, "TopMetal1", x0, low, x0 + TAB, top[1] + 1.0)
        stack(self.top, (x0, low, x0 + TAB, high), "Metal4", "TopMetal1")

        # L_D's lead: a stub left, down onto the line, and up under the
        # ground bar, then right past the ground pin beside RFOUT to its pin
        bar(self.top, "TopMetal2", x_lead, lead[1], lead[2], lead[3])
        turn = self.edge - PIN_HEIGHT - TM2_WIDE_GAP
        bar(self.top, "TopMetal2", x_lead, lead[1], x_lead + 10.0, turn)
        bar(self.top, "Metal4", x_lead, low, x_lead + 10.0, lead[1] + TAB)
        stack(self.top, (x_lead, lead[1], x_lead + 10.0, lead[1] + TAB),
              "Metal4", "TopMetal2")
        pin_x = (self.rfout_line[2] + PIN_GAP + PIN_WIDTH + TM2_WIDE_GAP
                 + 3.0)
        bar(self.top, "TopMetal2", x_lead, turn - TAB, pin_x + VDDA_PIN,
            turn)
        self.vdda_line = bar(self.top, "TopMetal2", pin_x, turn - TAB,
                             pin_x + VDDA_PIN, self.edge)

        # VSS: the MIM bottom plates of the row joined on Metal5. They reach
        # the core's ring only through the RF ground at L_S's lead, because
        # a second tie would put the ring in parallel with the return.
        bottom = decap["bottom"]
        c_rep = self.parts["c_replica"]["bottom"]
        bar(self.top, "Metal5", c_rep[2] - 1.0, c_rep[1], bottom[0] + 1.0,
            c_rep[1] + 4.0)
        c_o2 = self.parts["c_o2"]["bottom"]
        bar(self.top, "Metal5", c_o2[2] - 4.0, bottom[3] - 1.0, c_o2[2],
            c_o2[1] + 1.0)


        # R_B's dummies: both ties joined on Metal3, onto C_REPLICA's plate
        ties = self.parts["r_b"]["ties"]
        middle = (ties[0][1] + ties[0][3]) / 2
        for tie in ties:
            stack(self.top, (tie[0], middle - 1.0, tie[2], middle + 1.0),
                  "Metal1", "Metal3")
        bar(self.top, "Metal3", ties[0][0], middle - 1.0, ties[1][2],
            middle + 1.0)
        stack(self.top, (ties[1][2] + 1.0, middle - 1.0, ties[1][2] + 3.0,
                         middle + 1.0), "Metal3", "Metal5")
        bar(self.top, "Metal3", ties[1][0], middle - 1.0, ties[1][2] + 3.0,
            middle + 1.0)
        bar(self.top, "Metal5", ties[1][2] + 1.0, middle - 1.0,
            c_rep[0] + 1.0, middle + 1.0)

    def rf_ground(self):
        """L_S's ground lead, C_REPLICA's and C_O2's bottom plates and the
        ground pins beside RFIN and RFOUT on one wide Metal5 and TopMetal1
        path; the core's ring keeps only its DC tie at the lead."""
        lead = self.coils["l_s"]["lb"]
        gate_lead = self.coils["l_g"]["lb"]
        landing = self.core["gate"][0] - TAB
        c_rep = self.parts["c_replica"]
        plate = c_rep["bottom"]
        edge = self.edge
        bar_low = edge - GROUND_BAR

        # lead pad on TopMetal2, down to a Metal5 riser under the gate line
        x0 = plate[0] + RISER_CLEAR
        x1 = landing - RISER_CLEAR
        pad_top = gate_lead[1] - TM2_WIDE_GAP
        bar(self.top, "TopMetal2", x0, lead[1], lead[2], pad_top)
        stack(self.top, (x0, lead[1], x1, pad_top), "Metal5", "TopMetal2")
        bar(self.top, "Metal5", x0, lead[1], x1, plate[1] + 1.0)
        x_lead, x_riser = (lead[0] + lead[2]) / 2, (x0 + x1) / 2
        middle = (lead[1] + pad_top) / 2
        marker = self.coils["l_s"]["marker"]
        self._lead("return_in", "TopMetal2", (x_lead, marker[3]),
                   (x_lead, middle), lead[2] - lead[0])
        self._lead("return_in", "TopMetal2", (x_lead, middle),
                   (x_riser, middle), pad_top - lead[1])
        self._lead("return_in", "Metal5", (x_riser, middle),
                   (x_riser, plate[1]), x1 - x0)
        x_plate = (plate[0] + plate[2]) / 2
        self._lead("return_in", "Metal5", (x_plate, plate[1]),
                   (x_plate, plate[3]), plate[2] - plate[0])

        # strap from C_REPLICA's bottom plate up to the bar
        x0, x1 = plate[0] + STRAP_INSET, plate[2] - STRAP_INSET
        tm1_low = c_rep["top"][3] + TM1_CLEAR
        bar(self.top, "Metal5", x0, plate[3] - 1.0, x1, bar_low + 1.0)
        bar(self.top, "TopMetal1", x0, tm1_low, x1, bar_low + 1.0)
        stack(self.top, (x0, tm1_low, x1, bar_low), "Metal5", "TopMetal1")
        x_strap, y_bar = (x0 + x1) / 2, edge - GROUND_BAR / 2
        self._lead("return_in", "Metal5+TopMetal1", (x_strap, plate[3]),
                   (x_strap, y_bar), x1 - x0)

        # ground pins beside RFIN and RFOUT
        rfin, rfout = self.rfin_line, self.rfout_line
        pin_low = edge - PIN_HEIGHT
        self.ground_pins = [
            bar(self.top, "TopMetal2", rfin[0] - PIN_GAP - PIN_WIDTH,
                pin_low, rfin[0] - PIN_GAP, edge),
            bar(self.top, "TopMetal2", rfin[2] + PIN_GAP, pin_low,
                rfin[2] + PIN_GAP + PIN_WIDTH, edge),
            bar(self.top, "TopMetal2", rfout[0] - PIN_GAP - PIN_WIDTH,
                pin_low, rfout[0] - PIN_GAP, edge),
            bar(self.top, "TopMetal2", rfout[2] + PIN_GAP, pin_low,
                rfout[2] + PIN_GAP + PIN_WIDTH, edge)]
        self.vss_strap = bar(self.top, "TopMetal2", rfin[2] + PIN_GAP,
                             pin_low, rfout[0] - PIN_GAP, edge)

        # bar: Metal5 whole, TopMetal1 clear of the RF lines
        left = self.ground_pins[0][0]
        right = self.ground_pins[3][2]
        bar(self.top, "Metal5", left, bar_low, right, edge)
        pieces = ((left, rfin[0] - RF_CLEAR),
                  (rfin[2] + RF_CLEAR, rfout[0] - RF_CLEAR),
                  (rfout[2] + RF_CLEAR, right))
        for low, high in pieces:
            bar(self.top, "TopMetal1", low, bar_low, high, edge)
            stack(self.top, (low, bar_low, high, pin_low - 0.5), "Metal5",
                  "TopMetal1")
        for pin in self.ground_pins[:1] + self.ground_pins[3:]:
            stack(self.top, pin, "TopMetal1", "TopMetal2")
        stack(self.top, self.vss_strap, "TopMetal1", "TopMetal2")

        # C_O2's bottom plate, the output tap's ground, into the bar
        c_o2 = self.parts["c_o2"]["bottom"]
        bar(self.top, "Metal5", c_o2[0], c_o2[3] - 1.0, c_o2[2],
            bar_low + 1.0)
        x_plate = (c_o2[0] + c_o2[2]) / 2
        self._lead("return_out", "Metal5", (x_plate, (c_o2[1] + c_o2[3]) / 2),
                   (x_plate, y_bar), c_o2[2] - c_o2[0])

        # along the bar to each ground pin beside the RF line
        for name, start, pins in (("return_in", x_strap,
                                   self.ground_pins[:2]),
                                  ("return_out", x_plate,
                                   self.ground_pins[2:])):
            for branch, pin in enumerate(pins):
                self._lead(name, "Metal5+TopMetal1", (start, y_bar),
                           ((pin[0] + pin[2]) / 2, y_bar), GROUND_BAR,
                           branch)

    def ground(self):
        """The VSS bus along the bottom edge and one tap to it from each
        coil ring and from the core, so that no VSS loop closes round a
        coil."""
        low, high = BUS
        self.bus = bar(self.top, "Metal2", 1.0, low, self.right - 1.0, high)

        # L_G from the middle of its left side, down the left edge
        side = self.coils["l_g"]["vss"]
        y = draw.snap((side[1] + side[3]) / 2)
        bar(self.top, "Metal1", 1.0, y - 2.0, side[2], y + 2.0)
        stack(self.top, (1.0, y - 2.0, 5.0, y + 2.0), "Metal1", "Metal2")
        bar(self.top, "Metal2", 1.0, low, 5.0, y + 2.0)

        # L_S from the middle of its bottom side
        side = self.coils["l_s"]["vss"]
        x = draw.snap((side[0] + side[2]) / 2)
        bar(self.top, "Metal1", x - 2.0, low, x + 2.0, side[3])
        stack(self.top, (x - 2.0, low, x + 2.0, high), "Metal1", "Metal2")

        # L_D from the middle of its right side, down the right edge
        side = self.coils["l_d"]["vss"]
        y = draw.snap((side[1] + side[3]) / 2)
        right = self.right - 1.0
        bar(self.top, "Metal1", side[0], y - 2.0, right, y + 2.0)
        stack(self.top, (right - 4.0, y - 2.0, right, y + 2.0), "Metal1",
              "Metal2")
        bar(self.top, "Metal2", right - 4.0, low, right, y + 2.0)

        # core: from the pad under L_S's VSS lead, along the top of L_S
        # and down the gap between L_G and L_S
        lead = self.coils["l_s"]["lb"]
        lane = (self.lane[1] + 1.5, self.lane[1] + 5.0)
        y0, y1 = lead[1] + 1.5, lead[1] + 4.5
        bar(self.top, "Metal2", lane[0], y0, lead[0] + 4.0, y1)
        bar(self.top, "Metal2", lane[0], low, lane[1], y1)

    def bias(self):
        """The bias pads: IOUT on Metal4 up the gap to the replica line,
        the others on Metal3 in nested turns to columns right of the
        block, down to the bottom edge (VSS to the bus)."""
        bias = self.parts["bias"]
        top = bias["IOUT"][3]
        low, high = BUS

        # IOUT: the block's Metal4 spine already reaches its pad
        pad = bias["IOUT"]
        turn = top + 9.5
        bar(self.top, "Metal4", pad[0], pad[1], pad[2], turn + 1.0)
        bar(self.top, "Metal4", pad[0], turn, self.lane[1], turn + 1.0)
        bar(self.top, "Metal4", self.lane[0], turn, self.lane[1],
            self.line[1])

        # the rest, the rightmost pad turning lowest
        names = ("TRIM3", "TRIM2", "TRIM1", "TRIM0", "VSS", "VDDB")
        first = bias["ring"][3][2] + 2.0
        self.columns = {}
        for index, name in enumerate(names):
            pad = bias[name]
            y = top + 1.0 + 1.2 * index
            x = first + 1.6 * index
            bar(self.top, "Metal3", pad[0] + 0.2, pad[1], pad[2] - 0.2,
                y + 0.6)
            bar(self.top, "Metal3", pad[0] + 0.2, y, x + 0.8, y + 0.6)
            end = low if name == "VSS" else 0.0
            self.columns[name] = bar(self.top, "Metal3", x, end, x + 0.8,
                                     y + 0.6)
        column = self.columns["VSS"]
        stack(self.top, (column[0] - 0.3, low, column[2] + 0.3, high),
              "Metal2", "Metal3")

        # the block's ring onto the bus
        side = bias["ring"][0]
        x = side[0] + 10.0
        bar(self.top, "Metal1", x, low, x + 4.0, side[3])
        stack(self.top, (x, low, x + 4.0, high), "Metal1", "Metal2")

        # VDDB decap beside, under L_S
        decap = self.parts["decap_vddb"]
        column = self.columns["VDDB"]
        plate = decap["top"]
        y0 = (plate[1] + plate[3]) / 2 - 1.5
        tab = decap["bottom"][0] - 4.0
        bar(self.top, "Metal3", column[0], y0, tab + 3.0, y0 + 3.0)
        stack(self.top, (tab, y0, tab + 3.0, y0 + 3.0), "Metal3",
              "TopMetal1")
        bar(self.top, "TopMetal1", tab, y0, plate[0] + 2.0, y0 + 3.0)
        bottom = decap["bottom"]
        stack(self.top, (bottom[0] + 2.0, low, bottom[0] + 6.0,
                         bottom[1] + 1.0), "Metal2", "Metal5")

    def labels(self):
        """Port labels on the top cell, each on its own net's metal."""
        for net, line in (("RFIN", self.rfin_line),
                          ("RFOUT", self.rfout_line),
                          ("VDDA", self.vdda_line)):
            draw.pin(self.top, "TopMetal2", net, line[0], line[3] - 1.0,
                     line[2], line[3])
        bus = self.bus
        draw.pin(self.top, "Metal2", "VSS", bus[0], bus[1], bus[0] + 4.0,
                 bus[3])
        for pin in self.ground_pins:
            draw.pin(self.top, "TopMetal2", "VSS", pin[0], pin[3] - 1.0,
                     pin[2], pin[3])
        for net in ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "VDDB"):
            column = self.columns[net]
            draw.pin(self.top, "Metal3", net, column[0], 0.0, column[2],
                     1.0)
