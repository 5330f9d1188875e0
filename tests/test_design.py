# ---------------------------------------------------------------------------
# test_design.py   first-order input sizes from a given device
# ---------------------------------------------------------------------------

import math

import pytest

from nargen.sizing import design, miller

# Hand case. Band 8.1 to 10 GHz, so f_o = 9 GHz, omega = 5.654867e10 rad/s,
# omega^2 = 3.197732e21 and delta f / f_o = 1.9 / 9 = 0.211111. Each finger
# carries C_in 4 fF, C_gs 2 fF and g_m 1 mS (k = 2). C_IN is 1 pF.
#
# Search: L_TOTAL asks for k C_gs1 = 1 / (1/98 + 1/1000) = 89.25319 fF,
# so C_in must reach 98 fF: 24 fingers give 96 fF, 25 give 100 fF.
# At 25 fingers: C_in 100 fF, C_gs 50 fF, g_m 25 mS
#   L_G + L_S = 1 / (omega^2 * 1 / (1/100 + 1/1000) fF)
#             = 1 / (3.197732e21 * 90.90909e-15) = 3.439917 nH
#   L_S = 50 * 50 fF / 25 mS = 0.1 nH, L_G = 3.339917 nH
#   Q = omega (L_G + L_S) / 100 = 1.945227, Q_L = 2 k Q = 7.780908
#   window 2 k 1.414 = 5.656 to 2 k / (3 * 0.211111) = 6.315789
#   delta f = 50 / (3 pi 3.439917 nH) = 1.542236 GHz
BAND = (8.1e9, 10e9)
OMEGA = 2 * math.pi * 9e9
C_IN = 1e-12


def inductance_for(needed):
    """L_G + L_S that asks for a C_in of needed in series with C_IN."""
    return 1 / (OMEGA ** 2 / (1 / needed + 1 / C_IN))


L_TOTAL = inductance_for(98e-15)


def device(width, count):
    return miller.Input(width, count, 0.7, 4e-15 * count, 2e-15 * count,
                        1e-3 * count, 3e-15 * count, 2e-15 * count, 2.0)


def test_hand_case():
    chosen = design.choose(2.0, L_TOTAL, C_IN, BAND, measure=device)
    assert chosen.input.fingers == 25
    assert chosen.f_o == pytest.approx(9e9, rel=1e-12)
    assert chosen.l_total == pytest.approx(3.439917e-9, rel=1e-6)
    assert chosen.l_s == pytest.approx(0.1e-9, rel=1e-9)
    assert chosen.l_g == pytest.approx(3.339917e-9, rel=1e-6)
    assert chosen.q == pytest.approx(1.945227, rel=1e-6)
    assert chosen.q_l == pytest.approx(7.780908, rel=1e-6)
    assert chosen.window == pytest.approx((5.656, 6.315789), rel=1e-6)
    assert chosen.delta_f == pytest.approx(1.542236e9, rel=1e-6)
    low, high = chosen.matched
    assert high - low == pytest.approx(chosen.delta_f, rel=1e-9)


@pytest.mark.parametrize("needed, fingers", [
    (100e-15 * (1 - 1e-9), 25),
    (100e-15 * (1 + 1e-9), 26),
])
def test_finger_count_at_a_whole_number(needed, fingers):
    chosen = design.choose(2.0, inductance_for(needed), C_IN, BAND,
                           measure=device)
    assert chosen.input.fingers == fingers


def test_held_finger_count_skips_the_search():
    counts = []

    def counted(width, count):
        counts.append(count)
        return device(width, count)

    chosen = design.choose(2.0, L_TOTAL, C_IN, BAND, measure=counted,
                           fingers=48)
    assert counts == [48]
    assert chosen.l_s == pytest.approx(0.1e-9, rel=1e-9)


def test_coupling_capacitor_too_small():
    # k C_gs1 for L_TOTAL is 89.25 fF, which a 89 fF C_IN cannot leave
    with pytest.raises(ValueError, match="C_IN"):
        design.choose(2.0, L_TOTAL, 89e-15, BAND, measure=device)


@pytest.mark.parametrize("field", ["c_in", "c_gs", "g_m"])
@pytest.mark.parametrize("broken", [math.nan, -1e-15])
def test_garbled_measurement_fails(field, broken):
    def garbled(width, count):
        values = device(width, count).__dict__ | {field: broken * count}
        return miller.Input(**values)

    with pytest.raises(ValueError):
        design.choose(2.0, L_TOTAL, C_IN, BAND, measure=garbled)


@pytest.mark.parametrize("band", [(10e9, 8.1e9), (8.1e9,), None])
def test_garbled_band_fails(band):
    with pytest.raises((ValueError, TypeError)):
        design.choose(2.0, L_TOTAL, C_IN, band, measure=device)
