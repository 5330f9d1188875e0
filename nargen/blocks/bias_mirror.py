# ---------------------------------------------------------------------------
# bias_mirror.py   1:1 PMOS distribution mirror of the LNA bias
# ---------------------------------------------------------------------------

import hdl21 as h

from nargen import kit
from nargen.kit import RULE
from nargen.primitives import draw
from nargen.primitives.guard_ring import GuardRing
from nargen.primitives.mirror import Mirror

NAME = "bias_mirror"
PORTS = ("VDD", "VSS", "IIN", "IOUT")

# Unit current about 167 uA; size set by the mirror_spread row
MIRROR = Mirror(kind="pmos", finger_width=5.0, length=1.0, units=(4, 4),
                dummies=1, style="common_centroid")

RING_WIDTH = 0.5
RING_GAP = 0.6
WELL_TO_PTAP = 0.6
PIN_LENGTH = 1.0


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def schematic(mirror=MIRROR):
    module = h.Module(name=NAME)
    for port in PORTS:
        module.add(h.Port(), name=port)
    unit = mirror.schematic()
    module.add(unit(s=module.VDD, da=module.IIN, db=module.IOUT,
                    b=module.VDD), name="mirror")
    return module


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def layout(target, mirror=MIRROR):
    return draw_block(target, mirror)[0]


def draw_block(target, mirror=MIRROR):
    """The top cell and its pin boxes in um: IIN, IOUT on Metal2, VDD, VSS on Metal1."""
    top = target.create_cell(NAME)
    core, rails = mirror.draw(target)
    top.insert(_instance(core))

    # ntap ring on VDD holds the well, ptap ring on VSS outside it
    bbox = core.dbbox()
    inner = _grown((bbox.left, bbox.bottom, bbox.right, bbox.top), RING_GAP)
    ntap = GuardRing("ntap", inner, RING_WIDTH)
    top.insert(_instance(ntap.layout(target)))
    well = _grown(ntap.outer, RULE["nwell_ntap_enc"])
    ptap = GuardRing("ptap", _grown(well, WELL_TO_PTAP), RING_WIDTH)
    top.insert(_instance(ptap.layout(target)))

    # sources to the ntap ring on both sides
    s_rail = rails["s"]
    half = RULE["via1_size"] / 2
    margin = RULE["m2_via1_endcap"]
    for side in (ntap.sides()[2], ntap.sides()[3]):
        draw.box(top, kit.METAL2, min(side[0], s_rail[0]), s_rail[1],
                 max(side[2], s_rail[2]), s_rail[3])
        centre = (side[0] + side[2]) / 2
        draw.via1_stack(top, centre - half, s_rail[1] + margin,
                        centre + half, s_rail[3] - margin)

    # IIN leaves on the left, IOUT on the right, over both rings
    outer = ptap.outer
    left = outer[0] - PIN_LENGTH
    right = outer[2] + PIN_LENGTH
    da, db = rails["da"], rails["db"]
    draw.box(top, kit.METAL2, left, da[1], da[2], da[3])
    draw.box(top, kit.METAL2, db[0], db[1], right, db[3])
    draw.pin(top, "Metal2", "IIN", left, da[1], left + PIN_LENGTH, da[3])
    draw.pin(top, "Metal2", "IOUT", right - PIN_LENGTH, db[1], right, db[3])

    pins = {"IIN": (left, da[1], left + PIN_LENGTH, da[3]),
            "IOUT": (right - PIN_LENGTH, db[1], right, db[3])}

    # supply pins on the rings' top sides
    for ring, net in ((ntap, "VDD"), (ptap, "VSS")):
        side = ring.sides()[1]
        mid = (side[0] + side[2]) / 2
        pins[net] = (mid - PIN_LENGTH / 2, side[1], mid + PIN_LENGTH / 2,
                     side[3])
        draw.pin(top, "Metal1", net, *pins[net])
    return top, pins


# ---------------------------------------------------------------------------
# Part of a larger block
# ---------------------------------------------------------------------------

class BiasMirror:
    """The block as a part of lna_bias, with one module for every use."""

    def __init__(self, mirror=MIRROR):
        self.mirror = mirror
        self._module = None

    def schematic(self):
        if self._module is None:
            self._module = schematic(self.mirror)
        return self._module

    def layout(self, target):
        return layout(target, self.mirror)

    def draw(self, target):
        return draw_block(target, self.mirror)


def _grown(box, by):
    x0, y0, x1, y1 = box
    return tuple(draw.snap(v) for v in (x0 - by, y0 - by, x1 + by, y1 + by))


def _instance(cell):
    import klayout.db as kdb

    return kdb.CellInstArray(cell.cell_index(), kdb.Trans())
