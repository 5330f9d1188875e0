# ---------------------------------------------------------------------------
# test_blocks.py   block ports, pins and netlists
# ---------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from nargen import build, kit
from nargen.blocks import bias_mirror

PORTS = ["VDD", "VSS", "IIN", "IOUT"]
BLOCK_PORTS = {
    "bias_mirror":       PORTS,
    "lna_bias":          ["VDDB", "VSS", "TRIM0", "TRIM1", "TRIM2",
                          "TRIM3", "IOUT"],
    "lna_top":           ["RFIN", "RFOUT", "VDDA", "VDDB", "VSS", "TRIM0",
                          "TRIM1", "TRIM2", "TRIM3"],
    "prim_diff_pair":    ["DA", "DB", "GA", "GB", "S", "VSS"],
    "prim_rf_nmos":      ["D", "G", "S", "VSS"],
    "prim_rppd_array":   ["T0", "T1", "T2", "T3", "T4", "VSS"],
    "prim_cmim_array":   ["TOP", "BOT", "VSS"],
    "prim_spiral_1t":    ["LA", "LB", "VSS"],
    "prim_spiral_2t":    ["LA", "LB", "VSS"],
    "prim_spiral_3t":    ["LA", "LB", "VSS"],
    "prim_switch_stack": ["T0", "T1", "T2", "T3", "G1", "G2", "G3", "VSS"],
}
# Ports labelled more than once: lna_top's VSS on the bus along the bottom
# edge and on the strap beside RFIN
# the four ground pins beside RFIN and RFOUT, and the bus pin
SECOND_LABELS = {"lna_top": ["VSS"] * 4}

PIN_LAYERS = {
    kit.METAL1_PIN:    kit.METAL1,
    kit.METAL2_PIN:    kit.METAL2,
    kit.METAL3_PIN:    kit.METAL3,
    kit.METAL5_PIN:    kit.METAL5,
    kit.TOPMETAL1_PIN: kit.TOPMETAL1,
    kit.TOPMETAL2_PIN: kit.TOPMETAL2,
}


def test_every_built_cell_has_ports_listed():
    assert sorted(BLOCK_PORTS) == sorted(build.BLOCKS)


DRAWN = sorted(name for name in BLOCK_PORTS
               if hasattr(build.BLOCKS[name], "layout"))


@pytest.fixture(scope="module", params=DRAWN)
def block(request):
    return request.param


@pytest.fixture(scope="module")
def top(layout, block):
    return build.BLOCKS[block].layout(layout)


def labels(cell):
    """(text, pin layer, position) of every pin label in the cell itself."""
    found = []
    for pin_layer in PIN_LAYERS:
        index = cell.layout().layer(*pin_layer)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, pin_layer,
                              shape.text.trans.disp))
    return found


def touching(metal, point):
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1,
                               point.x + 1, point.y + 1))
    return metal.interacting(probe)


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def test_schematic_ports_in_order():
    assert list(bias_mirror.schematic().ports) == PORTS


def test_netlist_ports_and_mirror(netlist):
    result = netlist(bias_mirror.schematic())
    assert result.subckts["bias_mirror"] == PORTS
    placed = [i for i in result.instances if i.cell == "bias_mirror"]
    assert len(placed) == 1
    assert placed[0].model == bias_mirror.MIRROR.name
    assert placed[0].nets == ["VDD", "IIN", "IOUT", "VDD"]


def test_mirror_is_one_to_one_pmos():
    assert bias_mirror.MIRROR.kind == "pmos"
    assert bias_mirror.MIRROR.ratio == 1.0


@pytest.mark.parametrize("name", sorted(BLOCK_PORTS))
def test_every_block_has_its_ports(netlist, name):
    result = netlist(build.BLOCKS[name].schematic())
    assert result.subckts[name] == BLOCK_PORTS[name]


# ---------------------------------------------------------------------------
# Layout pins
# ---------------------------------------------------------------------------

def test_every_port_has_one_label(top, block):
    names = sorted(text for text, _, _ in labels(top))
    assert names == sorted(BLOCK_PORTS[block]
                           + SECOND_LABELS.get(block, []))


def test_labels_sit_on_their_metal(top, region):
    for text, pin_layer, point in labels(top):
        metal = region(top, PIN_LAYERS[pin_layer])
        assert touching(metal, point).count() == 1, text


def test_labels_sit_on_separate_nets(top, region):
    # a coil joins LA to LB through its own TopMetal2
    shapes = {}
    for text, pin_layer, point in labels(top):
        if pin_layer == kit.TOPMETAL2_PIN:
            continue
        metal = region(top, PIN_LAYERS[pin_layer])
        polygon = next(touching(metal, point).each())
        shapes.setdefault(pin_layer, []).append(str(polygon))
    for found in shapes.values():
        assert len(set(found)) == len(found)
