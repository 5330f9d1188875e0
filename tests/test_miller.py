# ---------------------------------------------------------------------------
# test_miller.py   Miller factor measurement and M1 choice
# ---------------------------------------------------------------------------

import pytest

from nargen.sizing import design, miller
from nargen.study import runner

ONE_FINGER = {"m1_cgs": 1e-15, "m1_cgsol": 0.5e-15, "m1_cgd": 0.1e-15,
              "m1_cgdol": 0.4e-15, "m1_cgb": 0.2e-15, "m1_gm": 2e-3,
              "m2_gm": 1.8e-3, "m2_gmb": 0.2e-3}


# ---------------------------------------------------------------------------
# Hand estimate
# ---------------------------------------------------------------------------

def test_k_by_hand_of_known_values():
    # C_gs 1.5, C_gb 0.2 and C_gd 0.5 across a gain of 1, over C_gs
    assert miller.k_by_hand(ONE_FINGER, 10) == pytest.approx(2.7 / 1.5)


def test_k_by_hand_does_not_scale_with_fingers():
    assert miller.k_by_hand(ONE_FINGER, 3) == pytest.approx(
        miller.k_by_hand(ONE_FINGER, 40))


@pytest.mark.parametrize("names", [("m1_cgs", "m1_cgsol"),
                                   ("m1_cgd", "m1_cgdol"), ("m1_gm",)])
def test_k_by_hand_refuses_an_empty_value(names):
    figures = dict(ONE_FINGER)
    for name in names:
        figures[name] = 0.0
    with pytest.raises(runner.SimulationError):
        miller.k_by_hand(figures, 10)


def test_k_by_hand_needs_every_value():
    figures = dict(ONE_FINGER)
    del figures["m1_cgb"]
    with pytest.raises(KeyError):
        miller.k_by_hand(figures, 10)


# ---------------------------------------------------------------------------
# Gate bias search
# ---------------------------------------------------------------------------

def _square_law(monkeypatch):
    """Drain current of 10 mA/V^2 above 0.4 V, 1 nA under it."""
    def current(width, count, gate_bias, rf, corner, temp):
        return max(1e-9, 10e-3 * max(0.0, gate_bias - 0.4) ** 2)
    monkeypatch.setattr(miller, "_drain_current", current)


def test_bias_for_finds_the_square_law_voltage(monkeypatch):
    _square_law(monkeypatch)
    # 4 mA at 0.4 + sqrt(0.4) = 1.032456 V
    assert miller.bias_for(2.0, 48) == pytest.approx(1.032456, abs=1e-5)


@pytest.mark.parametrize("current, found", [
    (10e-3 * 0.8 ** 2 * (1 - 1e-6), True),
    (10e-3 * 0.8 ** 2 * (1 + 1e-6), False),
    (1e-9 * (1 + 1e-6),            True),
    (1e-9,                         False),
])
def test_bias_for_bracket_ends(monkeypatch, current, found):
    _square_law(monkeypatch)
    if found:
        assert 0.2 <= miller.bias_for(2.0, 48, current) <= 1.2
    else:
        with pytest.raises(runner.SimulationError, match="outside"):
            miller.bias_for(2.0, 48, current)


@pytest.mark.parametrize("current", ["4m", None, 0.0, -4e-3, float("nan")])
def test_bias_for_refuses_a_garbled_current(monkeypatch, current):
    _square_law(monkeypatch)
    with pytest.raises(ValueError):
        miller.bias_for(2.0, 48, current)


def test_one_finger_cannot_reach_4_ma():
    with pytest.raises(runner.SimulationError, match="outside"):
        miller.bias_for(2.0, 1)


def test_a_current_under_the_bracket_is_refused():
    with pytest.raises(runner.SimulationError, match="outside"):
        miller.bias_for(2.0, 1, current=1e-15)


def test_measure_stops_at_a_bias_outside_the_bracket():
    with pytest.raises(runner.SimulationError):
        miller.measure(2.0, 1)


# ---------------------------------------------------------------------------
# Finger search
# ---------------------------------------------------------------------------

def per_finger(count):
    return 2e-15 * count


@pytest.mark.parametrize("needed, fingers", [
    (per_finger(8) * (1 - 1e-9), 8),
    (per_finger(8),              8),
    (per_finger(8) * (1 + 1e-9), 9),
    (per_finger(1),              1),
    (per_finger(1) * 0.5,        1),
    (per_finger(200),            200),
])
def test_fingers_round_a_whole_count(needed, fingers):
    assert design.fingers_for(per_finger, needed) == fingers


@pytest.mark.parametrize("needed, fingers", [
    (per_finger(8) * (1 - 1e-9), None),
    (per_finger(8),              None),
    (per_finger(8) * (1 + 1e-9), 9),
])
def test_fingers_above_a_least_count(needed, fingers):
    if fingers is None:
        with pytest.raises(ValueError, match="fewer may do"):
            design.fingers_for(per_finger, needed, least=8)
    else:
        assert design.fingers_for(per_finger, needed, least=8) == fingers


@pytest.mark.parametrize("least, most", [(8, 8), (9, 8), (0, 8), (1.5, 8),
                                         (1, "200")])
def test_fingers_refuse_a_garbled_range(least, most):
    with pytest.raises(ValueError):
        design.fingers_for(per_finger, 16e-15, least, most)


def test_fingers_beyond_search_fail():
    with pytest.raises(ValueError, match="200 fingers"):
        design.fingers_for(per_finger, per_finger(200) * (1 + 1e-9))


@pytest.mark.parametrize("needed", [0.0, -1e-15, "16f", None,
                                    float("nan"), float("inf")])
def test_fingers_refuse_a_garbled_target(needed):
    with pytest.raises(ValueError):
        design.fingers_for(per_finger, needed)


@pytest.mark.parametrize("broken", [float("nan"), -1e-15, 0.0, "2f", None])
def test_fingers_refuse_a_garbled_capacitance(broken):
    with pytest.raises(ValueError, match="C_in"):
        design.fingers_for(lambda count: broken, 16e-15)


def test_fingers_need_the_capacitance_function():
    with pytest.raises(TypeError):
        design.fingers_for(16e-15)


def test_series_is_symmetric():
    assert design.series(1.0, 3.0) == design.series(3.0, 1.0) == 0.75


# ---------------------------------------------------------------------------
# One real run
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def small():
    # eight fingers at the current density of 46 fingers and 4.0 mA
    return miller.measure(2.0, 8, current=4.0e-3 * 8 / 46)


def test_measured_k_above_one(small):
    assert small.k > 1.0


def test_measured_k_near_hand_estimate(small):
    assert small.k == pytest.approx(small.k_hand, rel=0.15)


def test_fingers_carry_more_gate_capacitance(small):
    assert small.c_gg_fingers > 1.1 * small.c_gg_single


def test_measure_refuses_a_negative_capacitance(monkeypatch):
    figures = {"c_in": -1e-15, "c_gs": 1e-15, "g_m": 1e-3, "c_gg": 1e-15,
               "drain_current": 4e-3, "m2_gm": 1e-3, "m2_gmb": 1e-4,
               **{f"m1_{name}": 1e-15 for name in miller.OP_VALUES}}
    monkeypatch.setattr(miller, "bias_for",
                        lambda width, count, current, rf, corner, temp: 0.6)
    monkeypatch.setattr(miller, "_run",
                        lambda text, want, corner, temp: figures)
    with pytest.raises(runner.SimulationError):
        miller.measure(2.0, 8)
