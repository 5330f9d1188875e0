# ---------------------------------------------------------------------------
# cell_switch_stack.py   switch stack with every node and gate pinned
# ---------------------------------------------------------------------------

from nargen.blocks.primitive_cells import ported_module, ringed
from nargen.primitives import draw
from nargen.primitives.switch_stack import SwitchStack

PIN_LENGTH = 1.0


class SwitchStackCell:
    """Three switches of two rows in series, in a ptap ring."""

    name = "prim_switch_stack"
    device = SwitchStack("nmos", finger_width=5.0, length=0.13, switches=3,
                         rows=2)
    ports = ("T0", "T1", "T2", "T3", "G1", "G2", "G3", "VSS")

    def schematic(self):
        module = ported_module(self.name, self.ports)
        nets = {port.lower(): getattr(module, port)
                for port in self.ports if port != "VSS"}
        stack = self.device.schematic()
        module.add(stack(**nets, b=module.VSS), name="sw")
        return module

    def layout(self, target):
        core, pins = self.device.draw(target)
        top, ring = ringed(target, self.name, core)
        for node in range(4):
            strip = pins[f"t{node}"]
            draw.pin(top, "Metal2", f"T{node}", strip[0], strip[1],
                     strip[2], strip[1] + PIN_LENGTH)
        for gate in range(1, 4):
            draw.pin(top, "Metal2", f"G{gate}", *pins[f"g{gate}"])
        side = ring.sides()[1]
        middle = (side[0] + side[2]) / 2
        draw.pin(top, "Metal1", "VSS", middle - PIN_LENGTH / 2, side[1],
                 middle + PIN_LENGTH / 2, side[3])
        return top
