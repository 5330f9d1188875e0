# ---------------------------------------------------------------------------
# test_match.py   input network figures, searches and choices
# ---------------------------------------------------------------------------

import math
import tempfile
from pathlib import Path

import pytest

from nargen.models import inductor
from nargen.sizing import match, miller
from nargen.study import runner

BOLTZMANN = 1.380649e-23


# ---------------------------------------------------------------------------
# Coupling capacitor
# ---------------------------------------------------------------------------

def test_cmim_side_of_5_pf():
    # 1.5 a^2 + 0.16 a = 5000 fF gives a = 57.6817 um, 57.68 on the grid
    assert match.cmim_side(5e-12) == pytest.approx(57.68, abs=1e-9)
    assert match.cmim_capacitance(57.68) == pytest.approx(4.99970e-12,
                                                          rel=1e-5)


def test_bottom_plate_by_hand():
    # Metal5 58.88 um square, 5.09 um over the substrate, eps 3.6302e-11:
    # plate 1.15 eps 3466.85 um2 / 5.09 um = 28.434 fF, fringe
    # eps 1.4 (0.49 / 5.09)^0.222 = 0.83269 eps along 235.52 um = 7.119 fF
    assert match.METAL5_HEIGHT == pytest.approx(5.09e-6, rel=1e-9)
    assert match.bottom_plate(57.68) == pytest.approx(35.553e-15, rel=1e-3)


@pytest.mark.parametrize("value", [0, -5e-12, "5p", None, math.nan])
def test_coupling_capacitor_refuses_garbled_values(value):
    with pytest.raises(ValueError):
        match.cmim_side(value)
    with pytest.raises(ValueError):
        match.bottom_plate(value)


# ---------------------------------------------------------------------------
# Hand figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("z, expected", [(100, 1 / 3), (50, 0), (25, -1 / 3),
                                         (50j, 1j)])
def test_reflection(z, expected):
    assert match.reflection(z) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("z", [complex(math.nan, 0), math.inf, "50"])
def test_reflection_refuses_garbled_impedance(z):
    with pytest.raises((ValueError, TypeError)):
        match.reflection(z)


def test_source_degeneration_of_an_ideal_device():
    # C_gs 100 fF and g_m 30 mS alone: Z_in = g_m L_S / C_gs + j omega L_S
    # + 1 / (j omega C_gs) = 90 - j279.00 ohm with 0.3 nH at 5.5 GHz
    omega = 2 * math.pi * 5.5e9
    c_gs, g_m = 100e-15, 30e-3
    y = (1j * omega * c_gs, -1j * omega * c_gs, -1j * omega * c_gs - g_m,
         1j * omega * c_gs + g_m)
    z = match.source_degenerated(y, 0.3e-9, 5.5e9)
    assert z.real == pytest.approx(90.0, rel=1e-9)
    assert z.imag == pytest.approx(-279.00, abs=0.01)


def test_source_degeneration_refuses_garbled_input():
    y = (1j, -1j, -1j, 1j)
    with pytest.raises(ValueError):
        match.source_degenerated(y, 0.0, 5.5e9)
    with pytest.raises(ValueError):
        match.source_degenerated((1j, -1j, math.nan, 1j), 0.3e-9, 5.5e9)
    with pytest.raises(ValueError):
        match.source_degenerated(y[:3], 0.3e-9, 5.5e9)


def test_noise_figure_of_a_matched_load():
    # 50 ohm source into 50 ohm at 27 C: input noise 4kT 100 ohm, so
    # F = 1 + 300.15 / 290 = 2.0350, 3.0856 dB
    noise = math.sqrt(4 * BOLTZMANN * 300.15 * 100)
    assert match.noise_figure(noise, 27) == pytest.approx(3.0856, abs=1e-4)


def test_noise_figure_of_the_source_alone_at_290_k():
    noise = math.sqrt(4 * BOLTZMANN * 290 * 50)
    assert match.noise_figure(noise, 290 - 273.15) == pytest.approx(
        0.0, abs=1e-9)
    with pytest.raises(ValueError, match="under 1"):
        match.noise_figure(noise * 0.99, 290 - 273.15)


@pytest.mark.parametrize("noise, temp", [(0.0, 27), (-1e-9, 27),
                                         ("1n", 27), (1e-9, -300)])
def test_noise_figure_refuses_garbled_input(noise, temp):
    with pytest.raises(ValueError):
        match.noise_figure(noise, temp)


# ---------------------------------------------------------------------------
# Deck lines on known loads
# ---------------------------------------------------------------------------

def _load_run(load, points=3):
    text = "\n".join([
        "* known load behind the S11 and noise lines",
        "Vrf src 0 dc 0 ac 1",
        "Rrf src rfin 50",
        f"Rload rfin 0 {load}",
        ".control",
        f"ac lin {points} 5e9 6e9",
        *match.s11_lines(points),
        f"noise v(rfin) vrf lin {points} 5e9 6e9",
        *match.noise_lines(points),
        ".endc", ".end", ""])
    want = [f"{name}_{index}" for name in ("s11", "vn")
            for index in range(points)]
    with tempfile.TemporaryDirectory() as folder:
        empty = Path(folder) / "empty.spice"
        empty.write_text("* no cells\n")
        return match._simulate(text, want, library=empty)


def test_s11_lines_on_100_ohm():
    figures = _load_run(100)
    for index in range(3):
        assert figures[f"s11_{index}"] == pytest.approx(
            20 * math.log10(1 / 3), abs=1e-3)


def test_noise_lines_on_100_ohm():
    # F = 1 + (T / T0) (50 / 100) = 1.51750 at 27 C, 1.8112 dB
    figures = _load_run(100)
    for index in range(3):
        assert match.noise_figure(figures[f"vn_{index}"], 27) == \
            pytest.approx(1.8112, abs=1e-3)


# ---------------------------------------------------------------------------
# Searches
# ---------------------------------------------------------------------------

def test_zero_on_grid_picks_the_nearer_point():
    assert match._zero_on_grid(lambda d: d - 100.004, 90.0, 110.0,
                               "test") == pytest.approx(100.0)
    assert match._zero_on_grid(lambda d: d - 100.006, 90.0, 110.0,
                               "test") == pytest.approx(100.01)


@pytest.mark.parametrize("low, high", [(101.0, 110.0), (90.0, 99.0)])
def test_zero_on_grid_checks_both_ends(low, high):
    with pytest.raises(runner.SimulationError, match="change sign"):
        match._zero_on_grid(lambda d: d - 100.0, low, high, "test")


def test_zero_on_grid_stops_by_count():
    # 2^24 grid steps take 24 halvings, 2^25 would take 25
    span = 2 ** match.D_STEPS * match.D_GRID_UM
    match._zero_on_grid(lambda d: d - 1.0, 0.0, span, "test")
    with pytest.raises(runner.SimulationError, match="grid steps"):
        match._zero_on_grid(lambda d: d - 1.0, 0.0, 2 * span, "test")


def test_diameter_for_the_model_inductance():
    d = match.diameter_for(12.0, 3.0, 3, 3.132e-9)
    assert inductor.inductance(match.drawn_coil(12.0, 3.0, d, 3)) == \
        pytest.approx(3.132e-9, rel=1e-4)
    assert d >= match.least_diameter(12.0, 3.0, 3)


@pytest.mark.parametrize("inductance", [0.1e-9, 1e-6, -1e-9, math.nan])
def test_diameter_for_refuses_out_of_range(inductance):
    with pytest.raises(ValueError):
        match.diameter_for(12.0, 3.0, 3, inductance)


def test_design_coils_are_drawable():
    for coil in match.design_coils():
        drawn = match.drawn_coil(coil.w * 1e6, coil.s * 1e6, coil.d * 1e6,
                           coil.nr_r)
        assert (drawn.w, drawn.s, drawn.d, drawn.nr_r) == pytest.approx(
            (coil.w, coil.s, coil.d, coil.nr_r), rel=1e-12)
    assert match.design_coils()[0].nr_r <= 3


# ---------------------------------------------------------------------------
# Choices
# ---------------------------------------------------------------------------

def _candidate(w, s11, nf):
    return match.Candidate(w, 180.0, s11, nf)


@pytest.mark.parametrize("s11, chosen", [(-12.0, 14.0), (-11.999, 12.0)])
def test_width_at_the_margin(s11, chosen):
    candidates = [_candidate(12.0, -12.4, 2.79), _candidate(14.0, s11, 2.74)]
    assert match.choose_width(candidates).w == chosen
    assert match.choose_width(candidates[::-1]).w == chosen


def test_width_tie_goes_to_lower_s11():
    candidates = [_candidate(10.0, -13.5, 2.8), _candidate(12.0, -12.5, 2.8)]
    assert match.choose_width(candidates).w == 10.0
    assert match.choose_width(candidates[::-1]).w == 10.0


def test_no_width_passes():
    with pytest.raises(ValueError, match="no L_G width"):
        match.choose_width([_candidate(16.0, -11.9, 2.7)])


@pytest.mark.parametrize("candidates", [
    [], [_candidate(12.0, math.nan, 2.8)], [_candidate(12.0, -13.0, "2.8")],
    [_candidate(12.0, -13.0, None)],
])
def test_garbled_candidates_fail(candidates):
    with pytest.raises(ValueError):
        match.choose_width(candidates)


def test_interpolate():
    assert match.interpolate((0, 1, 2), (10, 30, 70), 50) == pytest.approx(1.5)
    assert match.interpolate((0, 1, 2), (10, 30, 70), 70) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        match.interpolate((0, 1, 2), (10, 30, 70), 70.001)
    with pytest.raises(ValueError):
        match.interpolate((0, 1, 2), (10, 30, 70), 9.999)


# ---------------------------------------------------------------------------
# One real run
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def eight():
    # eight fingers at the current density of 48 and 4.0 mA
    bias = miller.bias_for(2.0, 8, 4.0e-3 * 8 / 48, rf=match.RFMODE)
    sweep = match.zin_sweep("tt", 27, match.design_coils()[1], bias=bias,
                            fingers=8)
    return bias, sweep, match.y_matrix(bias, fingers=8)


@pytest.mark.parametrize("index", [2, 4])
def test_direct_z_in_against_the_y_matrix(eight, index):
    _, sweep, y = eight
    hand = match.source_degenerated(y, match.L_S_SWEEP[index], match.F_ZIN)
    assert sweep.z[index].real == pytest.approx(hand.real, rel=0.01)
    assert sweep.z[index].imag == pytest.approx(hand.imag, rel=0.01)


def test_re_z_in_rises_with_l_s(eight):
    _, sweep, _ = eight
    real = [z.real for z in sweep.z]
    assert real == sorted(real)
