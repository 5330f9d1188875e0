# ---------------------------------------------------------------------------
# test_lna_bias.py   decoder logic, bench replicas, part list and layout
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from nargen import kit
from nargen.blocks import bias_layout, lna_bias
from nargen.kit import RULE
from nargen.primitives.rf_transistor import RfTransistor

ROOT = Path(__file__).resolve().parents[1]
STARTUP = ROOT / "benches" / "startup.sp"
DEVICE = re.compile(r"^X(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+"
                    r"(sg13_lv_[np]mos)\s+w=(\S+)u\s+l=(\S+)u\s+ng=(\d+)")


def switch_level(parts, levels):
    """Settle the logic parts as switches; nets driven from both sides fail."""
    logic = [part for part in parts.parts if part.group == "logic"]
    values = dict(levels, VDDB=1, VSS=0)
    for _ in range(len(logic) + 1):
        changed = False
        for part in logic:
            gate = values.get(part.nets["g"])
            if gate is None:
                continue
            on = gate == (1 if part.primitive.kind == "nmos" else 0)
            if not on:
                continue
            source, drain = part.nets["s"], part.nets["d"]
            for near, far in ((source, drain), (drain, source)):
                if near in values and values.get(far) != values[near]:
                    if far in values and far not in ("VDDB", "VSS"):
                        raise AssertionError(f"{far} driven both ways")
                    if far not in ("VDDB", "VSS"):
                        values[far] = values[near]
                        changed = True
        if not changed:
            return values
    raise AssertionError("logic did not settle")


# ---------------------------------------------------------------------------
# Decoder
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code", range(16))
def test_decoder_is_a_thermometer(code):
    levels = {f"TRIM{bit}": (code >> bit) & 1 for bit in range(4)}
    values = switch_level(lna_bias.parts(), levels)
    closed = [values[f"s{k}"] for k in range(1, 16)]
    assert closed == [int(code >= k) for k in range(1, 16)]


def test_each_segment_has_its_switch():
    """Switch k of the stack shorts segment k of the string, between the
    joints t(k-1) and t(k), and its gate is decoder output s(k)."""
    parts = {part.name: part for part in lna_bias.parts().parts}
    string, stack = parts["rseg"], parts["sw"]
    for k in range(1, 16):
        assert stack.nets[f"g{k}"] == f"s{k}"
    for node in range(16):
        assert stack.nets[f"t{node}"] == string.nets[f"t{node}"]
    assert stack.primitive.switches == len(lna_bias.SEGMENT_OHM)


def test_triode_fingers_share_their_nets():
    parts = {part.name: part for part in lna_bias.parts().parts}
    triodes = [part for name, part in parts.items()
               if name.startswith("mt")]
    assert len(triodes) == lna_bias.TRIODE_FINGERS
    assert all(part.nets == {"t0": "t15", "t1": "VSS", "g1": "VDDB",
                             "b": "VSS"} for part in triodes)


def test_stuck_bit_breaks_the_thermometer():
    bias = lna_bias.PartList(lna_bias.NAME, lna_bias.PORTS)
    lna_bias.decoder(bias, "TRIM0", "TRIM1", "VSS", "TRIM3")
    values = switch_level(bias, {"TRIM0": 0, "TRIM1": 0, "TRIM2": 1,
                                 "TRIM3": 0})
    assert values["s4"] == 0


# ---------------------------------------------------------------------------
# Trim values
# ---------------------------------------------------------------------------

def test_segments_fall_along_the_string():
    values = lna_bias.SEGMENT_OHM
    assert len(values) == 15
    assert all(high > low for high, low in zip(values, values[1:]))


# ---------------------------------------------------------------------------
# Start-up bench replicas
# ---------------------------------------------------------------------------

def replicas():
    found = {}
    for line in STARTUP.read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            name = match.group(1)
            found[name] = (match.group(6), float(match.group(7)),
                           float(match.group(8)), int(match.group(9)))
    return found


def as_finger(device):
    assert isinstance(device, RfTransistor)
    return (f"sg13_lv_{device.kind}", device.finger_width, device.length, 1)


def test_weak_stack_replica_matches():
    weak = [value for name, value in replicas().items()
            if name.startswith("weak")]
    assert weak == [as_finger(lna_bias.STARTUP_WEAK)] * (
        lna_bias.STARTUP_WEAK_COUNT * lna_bias.STARTUP_WEAK.fingers)


def test_kick_replica_matches():
    kick = [value for name, value in replicas().items()
            if name.startswith("kick")]
    assert kick == [as_finger(lna_bias.STARTUP_KICK)] * (
        lna_bias.STARTUP_KICK.fingers)


def test_reference_replica_matches_mn1():
    reference = [value for name, value in replicas().items()
                 if name.startswith("ref")]
    assert reference == [as_finger(lna_bias.MN1)] * lna_bias.MN1.fingers


def test_replica_parser_sees_every_device():
    assert len(replicas()) == (lna_bias.STARTUP_WEAK_COUNT
                               + lna_bias.STARTUP_KICK.fingers
                               + lna_bias.MN1.fingers)


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(layout):
    return lna_bias.draw_block(layout)


def row_of(region):
    return next(index for index, row in enumerate(bias_layout.DECODER_ROWS)
                if region in row)


def test_block_within_the_folded_outline(drawn):
    box = drawn[0].dbbox()
    assert (box.left, box.bottom) == (0, 0)
    assert max(box.width(), box.height()) <= 3 * min(box.width(),
                                                     box.height())
    assert box.width() <= 219.03
    assert box.height() <= 142.355


def test_ports_labelled_once_on_metal3_at_the_top(drawn, region):
    top, pads = drawn[:2]
    edge = top.dbbox().top
    metal = region(top, kit.METAL3)
    index = top.layout().layer(*kit.METAL3_PIN)
    labels = [(shape.text.string, shape.text.trans.disp)
              for shape in top.shapes(index).each() if shape.is_text()]
    assert sorted(text for text, _ in labels) == sorted(lna_bias.PORTS)
    for text, point in labels:
        pad = kdb.Box(*(kit.um(v) for v in pads[text]))
        assert pad.contains(point), text
        assert pad.top == kit.um(edge)
        under = metal.interacting(kdb.Region(pad))
        assert [polygon.bbox() for polygon in under.each()] == [pad], text


def test_pads_keep_the_port_order(drawn):
    pads = drawn[1]
    xs = [pads[port][0] for port in lna_bias.PORTS]
    assert xs == sorted(xs)


def test_nothing_else_on_metal3_by_the_pads(drawn, region):
    top, pads = drawn[:2]
    box = top.dbbox()
    low = min(pad[1] for pad in pads.values()) - RULE["m3_space"]
    band = kdb.Region(kdb.Box(0, kit.um(low), kit.um(box.right),
                              kit.um(box.top)))
    found = region(top, kit.METAL3) & band
    drawn_pads = kdb.Region()
    for pad in pads.values():
        drawn_pads.insert(kdb.Box(*(kit.um(v) for v in pad)))
    assert (found ^ drawn_pads).is_empty()


# nets that carry DC, each wired on its own straps
DC_NETS = ({"VDDB", "VSS", "IOUT", "n1", "n2", "ncopy", "nr", "kick"}
           | {f"t{node}" for node in range(16)}
           | {f"su{index}" for index in range(5)})


def test_channels_carry_only_logic_nets(drawn):
    routed = drawn[2]
    logic = {net for part in lna_bias.parts().parts
             if part.group == "logic" for net in part.nets.values()}
    assert routed
    assert not routed & DC_NETS
    assert routed <= logic | {f"s{k}" for k in range(1, 16)}


def test_every_logic_part_has_a_row_and_every_other_a_block():
    blocks = {"core", "trim", "startup", "mirror", "decap"}
    for part in lna_bias.parts().parts:
        region = bias_layout.region_of(part)
        if part.group == "logic":
            row_of(region)
        else:
            assert region in blocks


def test_region_left_out_refused(monkeypatch):
    monkeypatch.setattr(bias_layout, "DECODER_ROWS",
                        bias_layout.DECODER_ROWS[:-1])
    with pytest.raises(ValueError, match="regions in no row"):
        lna_bias.draw_block(kit.new_layout())


@pytest.mark.parametrize("name, region", [
    ("lo1n_na", "logic_n_1"),
    ("hi3_p",   "logic_p_1"),
    ("s2_n",    "logic_n_1"),
    ("s6n_pa",  "logic_p_1"),
    ("s7_n",    "logic_n_2"),
    ("s9n_pc",  "logic_p_2"),
    ("s15_n",   "logic_n_2"),
])
def test_decoder_rows_split_at_their_codes(name, region):
    part = next(part for part in lna_bias.parts().parts
                if part.name == name)
    assert bias_layout.region_of(part) == region


def test_each_gate_in_one_row():
    rows = {}
    for part in lna_bias.parts().parts:
        if part.group == "logic":
            gate = part.name.rsplit("_", 1)[0]
            rows.setdefault(gate, set()).add(
                row_of(bias_layout.region_of(part)))
    assert all(len(found) == 1 for found in rows.values()), rows


@pytest.mark.parametrize("names", [("mn1", "mn2", "mn3", "mn_dummy0",
                                    "mn_dummy1"),
                                   ("r0", "rseg", "sw", "mt0", "mt1")])
def test_matched_parts_share_a_region(names):
    parts = {part.name: part for part in lna_bias.parts().parts}
    regions = {bias_layout.region_of(parts[name]) for name in names}
    assert len(regions) == 1
