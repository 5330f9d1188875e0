# ---------------------------------------------------------------------------
# switch_stack.py   series MOS switches on shared diffusion
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import hdl21 as h
import klayout.db as kdb

from nargen import kit
from nargen.kit import RULE
from nargen.primitives import draw
from nargen.primitives.fingers import FingerRow
from nargen.primitives.rf_transistor import finger_device
from nargen.primitives.views import one_module

# Space between the rows' Activ (um); the gates run on across it in poly
ROW_GAP       = 0.5

# Metal over each diffusion region, its full height (um)
STRIP_M1      = 0.25
STRIP_M2      = 0.29

# Magic reads cuts closer than 0.22 um as one contact, so the cuts along
# a strip keep a wider space and Metal1 to Metal3 share its current
STRIP_CUT_SPACE = 0.25

# Gate heads above the top row (um)
HEAD_SIZE     = 0.30
HEAD_LIFT     = RULE["cont_poly_to_activ"] + 0.06
PIN_LIFT      = 0.61
PIN_HEIGHT    = 0.72


@dataclass(frozen=True)
class SwitchStack:
    """Switches 1 to n in series, switch k between nodes t(k-1) and t(k).

    Each switch is one finger in every row. The rows sit one above the
    other, so a switch's fingers share one gate line and every node is one
    column of diffusion regions, strapped on Metal1 and Metal2.
    """

    kind: str
    finger_width: float
    length: float
    switches: int
    rows: int

    def __post_init__(self):
        kit.check_mos(self.kind, self.finger_width, self.length)
        kit.check_count("switches", self.switches)
        kit.check_count("rows", self.rows)
        least = RULE["cont_size"] + 2 * RULE["cont_activ_enc"]
        if self.finger_width < least - 1e-9:
            raise kit.ParameterError(
                f"finger width {self.finger_width} um holds no contact; "
                f"the least is {least:.2f} um")

    @property
    def name(self):
        return (f"stack_{self.kind}_w{kit.tag(self.finger_width)}"
                f"_l{kit.tag(self.length)}_s{self.switches}_r{self.rows}")

    def ports(self):
        nodes = [f"t{index}" for index in range(self.switches + 1)]
        gates = [f"g{index}" for index in range(1, self.switches + 1)]
        return nodes + gates + ["b"]

    # -----------------------------------------------------------------------
    # Schematic
    # -----------------------------------------------------------------------

    @one_module
    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports():
            module.add(h.Port(), name=port)
        for switch in range(1, self.switches + 1):
            drain = getattr(module, f"t{switch - 1}")
            source = getattr(module, f"t{switch}")
            gate = getattr(module, f"g{switch}")
            for row in range(self.rows):
                device = finger_device(self.kind, self.finger_width,
                                       self.length)
                module.add(device(d=drain, g=gate, s=source, b=module.b),
                           name=f"m{switch}_{row}")
        return module

    # -----------------------------------------------------------------------
    # Layout
    # -----------------------------------------------------------------------

    def layout(self, layout):
        return self.draw(layout)[0]

    def draw(self, layout):
        """The cell and its pins in um: each node's strip, the same box on
        Metal2 and Metal3 (t0 at the left), each gate's Metal2 pin above the stack (g1 to gn) and the
        box of the rows' Activ ('activ')."""
        cell = layout.create_cell(self.name)
        pitch = self.finger_width + ROW_GAP

        # one PCell row, repeated bottom up
        holder = layout.create_cell(f"{self.name}_row")
        first = FingerRow(holder, self.kind, self.finger_width, self.length,
                          self.switches)
        for index in range(self.rows):
            cell.insert(kdb.DCellInstArray(
                holder.cell_index(), kdb.DTrans(0, draw.snap(index * pitch))))
        bottom = first.activ[1]
        top = draw.snap(first.activ[3] + (self.rows - 1) * pitch)

        # gate lines across the gaps between rows
        for gate in first.gates:
            draw.box(cell, kit.GATPOLY, gate[0], bottom, gate[2], top)

        # node columns strapped on Metal1, Metal2 and Metal3 over every row
        pins = {}
        half1, half2 = STRIP_M1 / 2, STRIP_M2 / 2
        cut = RULE["via1_size"]
        for node in range(self.switches + 1):
            x = draw.snap(first.strip_x(node))
            draw.box(cell, kit.METAL1, x - half1, bottom, x + half1, top)
            pins[f"t{node}"] = (x - half2, bottom, x + half2, top)
            for layer, via in ((kit.METAL2, kit.VIA1), (kit.METAL3,
                                                        kit.VIA2)):
                draw.box(cell, layer, *pins[f"t{node}"])
                draw.cut_array(cell, via, cut, STRIP_CUT_SPACE,
                               x - cut / 2, bottom + RULE["m1_via1_endcap"],
                               x + cut / 2, top - RULE["m1_via1_endcap"])

        # gate heads, each with a Metal2 pin above it
        head = HEAD_SIZE / 2
        contact = RULE["cont_size"] / 2
        via = RULE["via1_size"] / 2
        base = draw.snap(top + HEAD_LIFT)
        for index, gate in enumerate(first.gates, 1):
            x = draw.snap((gate[0] + gate[2]) / 2)
            draw.box(cell, kit.GATPOLY, gate[0], top, gate[2], base)
            draw.box(cell, kit.GATPOLY, x - head, base, x + head,
                     base + HEAD_SIZE)
            middle = draw.snap(base + head)
            draw.box(cell, kit.CONT, x - contact, middle - contact,
                     x + contact, middle + contact)
            lift = draw.snap(base + PIN_LIFT)
            draw.box(cell, kit.METAL1, x - 0.13,
                     middle - contact - RULE["m1_cont_endcap"], x + 0.13,
                     lift + via + RULE["m1_via1_endcap"])
            draw.box(cell, kit.VIA1, x - via, lift - via, x + via, lift + via)
            pin = (x - 0.1, draw.snap(lift - PIN_HEIGHT / 2), x + 0.1,
                   draw.snap(lift + PIN_HEIGHT / 2))
            draw.box(cell, kit.METAL2, *pin)
            pins[f"g{index}"] = pin
        pins["activ"] = (first.activ[0], bottom, first.activ[2], top)
        return cell, pins
