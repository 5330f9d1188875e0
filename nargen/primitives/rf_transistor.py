# ---------------------------------------------------------------------------
# rf_transistor.py   multi-finger RF MOS, one instance per finger
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from typing import Optional

import hdl21 as h
from hdl21.prefix import µ

from nargen import kit
from nargen.kit import RULE
from nargen.primitives import draw
from nargen.primitives.views import one_module
from nargen.primitives.fingers import FingerRow, check_strap


# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------

# ihp_hdl21's IhpMosParams has no rfmode, and a netlist can't hold two
# external modules of one name, so every MOS of nargen is written through
# these. An rfmode of None is left off the instance line, which keeps the
# netlists of the earlier cells as they were.
@h.paramclass
class MosParams:
    """Instance parameters of sg13_lv_nmos and sg13_lv_pmos."""

    w = h.Param(dtype=h.Scalar, desc="finger width")
    l = h.Param(dtype=h.Scalar, desc="gate length")
    ng = h.Param(dtype=h.Scalar, desc="fingers", default=1)
    m = h.Param(dtype=h.Scalar, desc="multiplier", default=1)
    rfmode = h.Param(dtype=Optional[int], desc="kit RF card when 1",
                     default=None)


def _kit_mos(name):
    return h.ExternalModule(
        domain="ihp", name=name, desc=f"SG13G2 {name}",
        port_list=[h.Port(name=port) for port in ("d", "g", "s", "b")],
        paramtype=MosParams)


DEVICES = {"nmos": _kit_mos("sg13_lv_nmos"),
           "pmos": _kit_mos("sg13_lv_pmos")}
RFMODES = (0, 1)

# Gate tie outside the active area, one Metal1 width wide
SIDE_STRAP_WIDTH = 0.26
PAD_HALF = RULE["via1_size"] / 2 + RULE["m1_via1_endcap"]

# Gate landing: cut this far above the top bar, pad this wide on Metal2
GATE_PAD_LIFT = 0.1
GATE_PAD_HALF = 0.2


def finger_device(kind, finger_width, length, rfmode=0):
    """One kit finger; a size is written in metres for the kit's models."""
    params = MosParams(w=round(finger_width, 4) * µ,
                       l=round(length, 4) * µ, ng=1, m=1,
                       rfmode=rfmode or None)
    return DEVICES[kind](params)


@dataclass(frozen=True)
class RfTransistor:
    kind: str
    finger_width: float
    length: float
    fingers: int
    rfmode: int = 0

    def __post_init__(self):
        kit.check_mos(self.kind, self.finger_width, self.length)
        kit.check_count("fingers", self.fingers)
        check_strap(self.finger_width, 2)
        if type(self.rfmode) is not int or self.rfmode not in RFMODES:
            raise kit.ParameterError(
                f"rfmode must be 0 or 1, got {self.rfmode!r}")

    @property
    def cell_name(self):
        return (f"rf_{self.kind}_w{kit.tag(self.finger_width)}"
                f"_l{kit.tag(self.length)}_nf{self.fingers}")

    @property
    def name(self):
        """Schematic name; the RF card gets its own module, same cell."""
        suffix = "_rf" if self.rfmode else ""
        return self.cell_name + suffix

    # -----------------------------------------------------------------------
    # Schematic
    # -----------------------------------------------------------------------

    @one_module
    def schematic(self):
        module = h.Module(name=self.name)
        for port in ("d", "g", "s", "b"):
            module.add(h.Port(), name=port)
        for finger in range(self.fingers):
            device = finger_device(self.kind, self.finger_width, self.length,
                                   self.rfmode)
            module.add(device(d=module.d, g=module.g, s=module.s,
                              b=module.b), name=f"m{finger}")
        return module

    # -----------------------------------------------------------------------
    # Layout
    # -----------------------------------------------------------------------

    def layout(self, layout):
        return self.draw(layout)[0]

    def draw(self, layout):
        """The cell and its straps: {'s', 'd', 'g'} boxes in um."""
        cell = layout.create_cell(self.cell_name)
        row = FingerRow(cell, self.kind, self.finger_width, self.length,
                        self.fingers)
        bottom_band, top_band = row.bands(2)

        # gates strapped at both ends and tied at the sides
        top = row.gate_strap(0, self.fingers - 1, top=True)
        bottom = row.gate_strap(0, self.fingers - 1, top=False)
        clear = PAD_HALF + RULE["m1_space"] + SIDE_STRAP_WIDTH
        left = draw.snap(row.strip_x(0) - clear)
        right = draw.snap(row.strip_x(self.fingers) + clear)
        draw.box(cell, kit.METAL1, left, bottom[1],
                 left + SIDE_STRAP_WIDTH, top[3])
        draw.box(cell, kit.METAL1, right - SIDE_STRAP_WIDTH, bottom[1],
                 right, top[3])
        draw.box(cell, kit.METAL1, left, bottom[1], right, bottom[3])
        draw.box(cell, kit.METAL1, left, top[1], right, top[3])

        # sources on the lower rail, drains on the upper
        regions = range(self.fingers + 1)
        rails = {
            "s": row.rail(bottom_band, [r for r in regions if r % 2 == 0],
                          left, right),
            "d": row.rail(top_band, [r for r in regions if r % 2 == 1],
                          left, right),
            "g": (left, bottom[1], left + SIDE_STRAP_WIDTH, top[3]),
            "g_pad": self._gate_pad(cell, (top[0] + top[2]) / 2, top[3]),
        }
        return cell, rails

    @staticmethod
    def _gate_pad(cell, x, bar_top):
        """Metal2 landing above the top gate bar, clear of the drain rail."""
        half = RULE["via1_size"] / 2
        x = draw.snap(x)
        cut = (x - half, bar_top + GATE_PAD_LIFT,
               x + half, bar_top + GATE_PAD_LIFT + RULE["via1_size"])
        draw.box(cell, kit.METAL1, x - PAD_HALF, bar_top - 0.05,
                 x + PAD_HALF, cut[3] + RULE["m1_via1_endcap"])
        draw.via1_stack(cell, *cut)
        pad = (x - GATE_PAD_HALF, cut[1] - RULE["m2_via1_endcap"],
               x + GATE_PAD_HALF, cut[1] - RULE["m2_via1_endcap"]
               + 2 * GATE_PAD_HALF)
        draw.box(cell, kit.METAL2, *pad)
        return pad
