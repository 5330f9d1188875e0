# ---------------------------------------------------------------------------
# test_replica.py   replica MB against M1's drain current
# ---------------------------------------------------------------------------

import pytest

from nargen.blocks import lna_top
from nargen.sizing import match
from nargen.study import replica


def test_deck_holds_the_fingers_of_n_24():
    text = replica.deck_text(166.7e-6)
    lines = text.splitlines()
    assert replica.RATIO == 24
    assert sum(line.startswith("Xmb_") for line in lines) == 2
    assert sum(line.startswith("Xmbc_") for line in lines) == 2
    assert sum(line.startswith("Xm1_") for line in lines) == 48
    assert sum(line.startswith("Xm2_") for line in lines) == 48
    assert "Iout  0     top  1.667000e-04" in text


def test_fingers_are_those_that_lna_top_draws():
    """The replica study and the input sizing write their own decks, so
    their finger counts and sizes must follow the block."""
    assert replica.M1_FINGERS == match.FINGERS == lna_top.M1_FINGERS
    assert replica.MB_FINGERS == lna_top.MB_FINGERS
    assert replica.FINGER_WIDTH_UM == match.FINGER_WIDTH_UM \
        == lna_top.FINGER_WIDTH
    assert replica.LENGTH_UM == lna_top.LENGTH
    assert match.RFMODE == lna_top.M1.rfmode == lna_top.MB.rfmode


@pytest.mark.parametrize("value", [0.0, -1e-4, 2e-3, "166u", None])
def test_deck_refuses_a_garbled_current(value):
    with pytest.raises(ValueError):
        replica.deck_text(value)


def test_target_iout_by_hand():
    assert replica.target_iout(24.0) == pytest.approx(4e-3 / 24)
    assert replica.target_iout(25.0) < replica.target_iout(23.0)
    for garbled in (0.0, -24.0, float("nan"), "24"):
        with pytest.raises(ValueError):
            replica.target_iout(garbled)


def test_spread_by_hand():
    """Samples 3.9, 4.0, 4.1 mA: sigma 0.1 over a mean of 4.0."""
    assert replica.spread([3.9e-3, 4.0e-3, 4.1e-3]) == pytest.approx(0.025)
    with pytest.raises(ValueError):
        replica.spread([4e-3])
    with pytest.raises(ValueError):
        replica.spread([4e-3, 0.0])


def test_replica_sits_near_n_at_tt():
    """The replica's drain sits within 0.1 V of M1's and the ratio within
    5 % of 24, against a diode-connected MB, which sits 0.2 V high."""
    figures = replica.point("tt", 27)
    assert figures["ratio"] == pytest.approx(24.0, rel=0.05)
    assert abs(figures["drain_mb_v"] - figures["drain_m1_v"]) < 0.1
    assert figures["gate_v"] - figures["drain_m1_v"] > 0.1
