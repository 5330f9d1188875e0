# ---------------------------------------------------------------------------
# test_lna_top.py   ports, devices and bias point of lna_top
# ---------------------------------------------------------------------------

import tempfile
from pathlib import Path

import pytest

from nargen import kit
from nargen.blocks import lna_top
from nargen.models import inductor
from nargen.primitives.rf_transistor import RfTransistor
from nargen.primitives.spiral import Spiral
from nargen.study import lna, runner

PORTS = ["RFIN", "RFOUT", "VDDA", "VDDB", "VSS",
         "TRIM0", "TRIM1", "TRIM2", "TRIM3"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
COIL_PARTS = {"l_g": "L_G", "l_s": "L_S", "l_d": "L_D"}


@pytest.fixture(scope="module")
def top():
    from conftest import parse_spice
    return parse_spice(lna.netlist_text())


def parts(result, cell="lna_top"):
    return {device.name: device for device in result.instances
            if device.cell == cell}


def inside(result, cell):
    return [device for device in result.instances if device.cell == cell]


def micro(value):
    if not value.endswith("u"):
        raise ValueError(f"{value} is not in um")
    return float(value[:-1])


# ---------------------------------------------------------------------------
# Ports and hierarchy
# ---------------------------------------------------------------------------

def test_ports_in_order(top):
    assert list(lna_top.schematic().ports) == PORTS
    assert top.subckts["lna_top"] == PORTS


def test_only_kit_devices_coils_and_own_cells(top):
    known = set(top.subckts) | KIT_DEVICES | {inductor.SUBCKT}
    assert {device.model for device in top.instances} <= known

    # every card is a subcircuit call, so no R, C, L or source is written
    cards = [line.split()[0] for line in top.text.splitlines()
             if line.strip() and not line.startswith(("*", "+", "."))]
    assert cards and all(card.lower().startswith("x") for card in cards)
    assert not any(device.model.lower() in ("resistor", "capacitor",
                                            "inductor", "vsource",
                                            "isource")
                   for device in top.instances)


def test_ideal_element_would_be_seen(top):
    """An R card added inside lna_top breaks the card check above."""
    text = lna.with_parasitics(top.text, {"drain": 1e-15})
    cards = [line.split()[0] for line in text.splitlines()
             if line.strip() and not line.startswith(("*", "+", "."))]
    assert not all(card.lower().startswith("x") for card in cards)


# ---------------------------------------------------------------------------
# Cascode and replica
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("part, fingers", [("m1", 48), ("m2", 48),
                                           ("mb", 2), ("mbc", 2)])
def test_fingers_on_the_rf_card(top, part, fingers):
    cell = parts(top)[part].model
    devices = inside(top, cell)
    assert len(devices) == fingers
    for device in devices:
        assert device.model == "sg13_lv_nmos"
        assert device.params == {"w": "2u", "l": "0.13u", "ng": "1",
                                 "m": "1", "rfmode": "1"}


def test_replica_ratio_is_24():
    assert lna_top.M1.fingers // lna_top.MB.fingers == 24
    assert lna_top.M1.fingers % lna_top.MB.fingers == 0
    assert lna_top.MB.finger_width == lna_top.M1.finger_width
    assert lna_top.MB.length == lna_top.M1.length


def test_cascode_and_replica_nets(top):
    devices = parts(top)
    d, g, s, b = range(4)
    m1, m2 = devices["m1"].nets, devices["m2"].nets
    mb, mbc = devices["mb"].nets, devices["mbc"].nets
    assert m2[g] == mbc[g] == "VDDA"
    assert m2[s] == m1[d]
    assert mbc[s] == mb[d]
    assert mbc[d] == mb[g]
    assert mb[s] == "VSS"
    assert m2[d] == devices["l_d"].nets[1]
    assert devices["l_d"].nets[0] == "VDDA"


def test_bias_once_with_iout_on_the_replica(top):
    biases = [device for device in parts(top).values()
              if device.model == "lna_bias"]
    assert len(biases) == 1
    nets = dict(zip(top.subckts["lna_bias"], biases[0].nets))
    assert nets["IOUT"] == parts(top)["mb"].nets[1]
    assert nets["VDDB"] == "VDDB"
    assert [nets[f"TRIM{bit}"] for bit in range(4)] == \
        [f"TRIM{bit}" for bit in range(4)]


def test_r_b_feeds_the_gate_coil(top):
    devices = parts(top)
    gate_feed = devices["l_g"].nets[0]
    assert devices["l_g"].nets[1] == devices["m1"].nets[1]
    assert gate_feed in devices["c_in"].nets
    assert "RFIN" in devices["c_in"].nets
    ends = set(devices["r_b"].nets[:2])
    assert ends == {devices["mb"].nets[1], gate_feed}
    bars = [device for device in inside(top, devices["r_b"].model)
            if device.nets[0] != device.nets[1]]
    assert len(bars) == 1
    assert lna_top.R_B.values[0] == pytest.approx(10e3, rel=0.01)


# ---------------------------------------------------------------------------
# Coils
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("part", sorted(COIL_PARTS))
def test_coils_are_drawn_and_modelled(top, part):
    cell = parts(top)[part].model
    (coil,) = inside(top, cell)
    assert coil.model == inductor.SUBCKT
    sizes = {name: micro(coil.params[name]) for name in ("w", "s", "d")}
    turns = int(coil.params["nr_r"])
    assert 1 <= turns <= 3
    drawn = Spiral(nr_r=turns, **sizes)
    assert drawn.name == cell
    model = inductor.COILS[COIL_PARTS[part]]
    assert (model.w, model.s, model.d, model.nr_r) == pytest.approx(
        (drawn.w * 1e-6, drawn.s * 1e-6, drawn.d * 1e-6, drawn.nr_r))


def test_load_coil_is_off_its_least_diameter():
    from nargen.primitives.spiral import min_inner_diameter
    coil = lna_top.L_D
    assert coil.d > 1.1 * min_inner_diameter(coil.w, coil.s, coil.nr_r)


def test_a_coil_the_primitive_refuses_is_refused():
    with pytest.raises(kit.ParameterError):
        Spiral(w=10.0, s=3.0, d=90.0, nr_r=3)


# ---------------------------------------------------------------------------
# RF card option of rf_transistor
# ---------------------------------------------------------------------------

def test_default_writes_no_rfmode(netlist):
    result = netlist(RfTransistor("nmos", 2.0, 0.13, 2).schematic())
    assert all("rfmode" not in device.params for device in result.instances)


def test_rf_card_keeps_the_layout_cell_name():
    plain = RfTransistor("nmos", 2.0, 0.13, 2)
    rf = RfTransistor("nmos", 2.0, 0.13, 2, rfmode=1)
    assert rf.cell_name == plain.cell_name == plain.name
    assert rf.name != plain.name


@pytest.mark.parametrize("value", [2, -1, True, "1", 1.0])
def test_rfmode_garbled_is_refused(value):
    with pytest.raises(kit.ParameterError):
        RfTransistor("nmos", 2.0, 0.13, 2, rfmode=value)


# ---------------------------------------------------------------------------
# Study figures
# ---------------------------------------------------------------------------

def test_nearest_code_in_both_orders():
    rising = [(3.0 + 0.1 * code, 0.5) for code in range(16)]
    assert lna.nearest_code(rising) == 10
    falling = [(4.5 - 0.1 * code, 0.5) for code in range(16)]
    assert lna.nearest_code(falling) == 5
    tie = [(4.05 if code == 3 else 3.95 if code == 2 else 9.0, 0.5)
           for code in range(16)]
    assert lna.nearest_code(tie) == 2
    with pytest.raises(ValueError):
        lna.nearest_code(rising[:15])


def test_mu_by_hand():
    """Unilateral with |S22| = 0.5 gives 2, and feedback lowers it."""
    assert lna.mu(0.5, 0, 3, 0.5) == pytest.approx(2.0)
    assert lna.mu(0.5j, 0, 3, -0.5) == pytest.approx(2.0)
    assert lna.mu(0.5, 0.1, 3, 0.5) < 2.0
    assert lna.mu(0.99, 0.01, 3, 0.99) < 1.0


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

CODE = 8


def test_op_deck_sets_every_trim_bit():
    text = lna.op_deck(0b1010)
    assert "Vt0   trim0 0  0.0" in text
    assert "Vt1   trim1 0  1.2" in text
    assert "Vt3   trim3 0  1.2" in text
    assert text.count("Vt") == 4 and text.count("Vdda") == 1


def test_drain_current_at_a_fixed_code():
    with tempfile.TemporaryDirectory(prefix="nargen_test_") as folder:
        bench = Path(folder) / "op.sp"
        bench.write_text(lna.op_deck(CODE))
        cell = Path(folder) / "lna_top.spice"
        cell.write_text(lna.netlist_text())
        figures = runner.simulate(bench, cell, "tt", 27,
                                  want=("idda_ma", "iddb_ma")).figures
    assert 3.0 <= figures["idda_ma"] <= 5.0
    assert figures["idda_ma"] + figures["iddb_ma"] < 6.0
