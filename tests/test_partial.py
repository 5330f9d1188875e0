# ---------------------------------------------------------------------------
# test_partial.py   partial-inductance sum against closed forms
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nargen.kit import ParameterError
from nargen.models import partial
from nargen.models.partial import Segment

UM = 1e-6
MU0 = 4e-7 * math.pi
WIDTH = 10 * UM
THICKNESS = 3 * UM


def nearly(expected, rel):
    """pytest.approx without its absolute floor, which swamps pH."""
    return pytest.approx(expected, rel=rel, abs=0)


def bar(start_um, end_um, width=WIDTH, thickness=THICKNESS):
    return Segment(tuple(v * UM for v in start_um),
                   tuple(v * UM for v in end_um), width, thickness)


def rotated(segment, angle):
    cosine, sine = math.cos(angle), math.sin(angle)

    def turn(point):
        x, y, z = point
        return (x * cosine - y * sine, x * sine + y * cosine, z)

    return Segment(turn(segment.start), turn(segment.end), segment.width,
                   segment.thickness)


# ---------------------------------------------------------------------------
# Reference formulas
# ---------------------------------------------------------------------------

def grover_parallel(length, distance):
    """Two parallel filaments of equal length side by side (H)."""
    ratio = length / distance
    return MU0 * length / (2 * math.pi) * (
        math.log(ratio + math.sqrt(1 + ratio ** 2))
        - math.sqrt(1 + (distance / length) ** 2) + distance / length)


def grover_corner(theta, first, second):
    """Two filaments leaving one corner at an angle theta (H)."""
    far = math.sqrt(first ** 2 + second ** 2
                    - 2 * first * second * math.cos(theta))
    return MU0 / (4 * math.pi) * 2 * math.cos(theta) * (
        first * math.atanh(second / (first + far))
        + second * math.atanh(first / (second + far)))


def bar_self(length, width, thickness):
    perimeter = width + thickness
    return MU0 * length / (2 * math.pi) * (
        math.log(2 * length / perimeter) + 0.50049
        + perimeter / (3 * length))


def neumann(a, b, nodes=400):
    """Brute double Gauss-Legendre sum of the Neumann integral (H)."""
    points, weights = np.polynomial.legendre.leggauss(nodes)
    points, weights = (points + 1) / 2, weights / 2
    start_a, end_a = np.array(a.start), np.array(a.end)
    start_b, end_b = np.array(b.start), np.array(b.end)
    on_a = start_a + points[:, None] * (end_a - start_a)
    on_b = start_b + points[:, None] * (end_b - start_b)
    distance = np.linalg.norm(on_a[:, None, :] - on_b[None, :, :], axis=2)
    total = weights @ (1 / distance) @ weights
    return MU0 / (4 * math.pi) * np.dot(end_a - start_a, end_b - start_b) \
        * total


# ---------------------------------------------------------------------------
# Parallel pairs
# ---------------------------------------------------------------------------

def test_parallel_pair_matches_grover():
    a = bar((0, 0, 0), (100, 0, 0))
    b = bar((0, 12, 0), (100, 12, 0))
    expected = grover_parallel(100 * UM, 12 * UM)
    assert partial.mutual_inductance(a, b) == nearly(expected, 1e-9)


def test_tilted_pair_takes_the_skew_path_and_agrees():
    # Tilt about the midpoint so that the mean distance stays 12 um
    tilt = 1e-3
    half = 50 * math.cos(tilt), 50 * math.sin(tilt)
    a = bar((0, 0, 0), (100, 0, 0))
    b = bar((50 - half[0], 12 - half[1], 0), (50 + half[0], 12 + half[1], 0))
    expected = grover_parallel(100 * UM, 12 * UM)
    assert partial.mutual_inductance(a, b) == nearly(expected, 5e-3)


def test_antiparallel_pair_is_negative():
    a = bar((0, 0, 0), (100, 0, 0))
    b = bar((100, 12, 0), (0, 12, 0))
    expected = -grover_parallel(100 * UM, 12 * UM)
    assert partial.mutual_inductance(a, b) == nearly(expected, 1e-9)


def test_parallel_pair_with_axial_offset():
    a = bar((0, 0, 0), (100, 0, 0))
    b = bar((60, 20, 0), (130, 20, 0))
    assert partial.mutual_inductance(a, b) == nearly(neumann(a, b), 1e-7)


def test_collinear_pair_end_to_end():
    first, second = 100 * UM, 40 * UM
    a = bar((0, 0, 0), (100, 0, 0))
    b = bar((100, 0, 0), (140, 0, 0))
    total = first + second
    expected = MU0 / (4 * math.pi) * (total * math.log(total)
                                      - first * math.log(first)
                                      - second * math.log(second))
    assert partial.mutual_inductance(a, b) == nearly(expected, 1e-9)


def test_pair_on_two_levels_uses_3d_distance():
    # TopMetal1 underpass 5 um below a TopMetal2 track, 12 um to the side
    a = bar((0, 0, 5), (100, 0, 5))
    b = bar((0, 12, 0), (100, 12, 0))
    expected = grover_parallel(100 * UM, 13 * UM)
    assert partial.mutual_inductance(a, b) == nearly(expected, 1e-9)


# ---------------------------------------------------------------------------
# Skew pairs
# ---------------------------------------------------------------------------

# theta is the angle between the two current directions when both currents
# flow away from the shared corner, and M then has the sign of cos(theta).
# Along a coil the current flows into the corner and out again, which
# reverses one of them, so the octagon corner (theta = 135 degrees) couples
# with a positive sign.
@pytest.mark.parametrize("degrees", [45, 60, 135])
def test_corner_pair_matches_grover(degrees):
    theta = math.radians(degrees)
    first, second = 100 * UM, 37 * UM
    a = Segment((0, 0, 0), (first, 0, 0), WIDTH, THICKNESS)
    b = Segment((0, 0, 0), (second * math.cos(theta),
                            second * math.sin(theta), 0), WIDTH, THICKNESS)
    expected = grover_corner(theta, first, second)
    assert partial.mutual_inductance(a, b) == nearly(expected, 1e-5)
    assert partial.mutual_inductance(b, a) == nearly(expected, 1e-5)

    inward = Segment(a.end, a.start, WIDTH, THICKNESS)
    assert partial.mutual_inductance(inward, b) == nearly(-expected, 1e-5)


def test_perpendicular_pair_is_zero():
    a = bar((0, 0, 0), (100, 0, 0))
    beside = bar((120, -30, 0), (120, 40, 0))
    under = bar((50, -30, -5), (50, 30, -5))
    assert partial.mutual_inductance(a, beside) == 0.0
    assert partial.mutual_inductance(a, under) == 0.0


def test_skew_pair_matches_double_sum():
    a = bar((0, 0, 0), (100, 0, 0))
    b = bar((20, 40, 10), (90, -30, 10))
    assert partial.mutual_inductance(a, b) == nearly(neumann(a, b), 1e-7)


def test_mutual_is_symmetric():
    a = bar((0, 0, 0), (100, 20, 0))
    b = bar((30, 60, -5), (-10, 5, 0))
    assert partial.mutual_inductance(a, b) == partial.mutual_inductance(b, a)


# ---------------------------------------------------------------------------
# Loops
# ---------------------------------------------------------------------------

def square(side_um):
    corners = [(0, 0, 0), (side_um, 0, 0), (side_um, side_um, 0),
               (0, side_um, 0)]
    return [bar(corners[k], corners[(k + 1) % 4]) for k in range(4)]


def test_square_loop_by_hand():
    side = 100 * UM
    expected = (4 * bar_self(side, WIDTH, THICKNESS)
                - 4 * grover_parallel(side, side))
    loop = square(100)
    assert partial.inductance(loop) == nearly(expected, 1e-9)

    turned = [rotated(segment, math.radians(30)) for segment in loop]
    assert partial.inductance(turned) == nearly(expected, 1e-6)


def octagon(radius_um, centre_um=(0, 0)):
    corners = [(centre_um[0] + radius_um * math.cos(k * math.pi / 4),
                centre_um[1] + radius_um * math.sin(k * math.pi / 4), 0)
               for k in range(8)]
    return [bar(corners[k], corners[(k + 1) % 8]) for k in range(8)]


def test_octagon_turned_in_its_plane():
    loop = octagon(100)
    turned = [rotated(segment, math.radians(30)) for segment in loop]
    assert partial.inductance(turned) == nearly(partial.inductance(loop), 1e-6)


def test_groups_add_up():
    coil = square(100)
    ring = octagon(120, centre_um=(50, 50))
    mutual = partial.mutual_between(coil, ring)
    assert mutual > 0
    assert partial.inductance(coil + ring) == nearly(
        partial.inductance(coil) + partial.inductance(ring) + 2 * mutual,
        1e-12)


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("start, end, width, thickness", [
    ((0, 0, 0), (0, 0, 0), WIDTH, THICKNESS),
    ((0, 0, 0), (1e-4, 0, 0), -WIDTH, THICKNESS),
    ((0, 0, 0), (1e-4, 0, 0), WIDTH, 0.0),
    ((0, math.nan, 0), (1e-4, 0, 0), WIDTH, THICKNESS),
    ((0, 0), (1e-4, 0, 0), WIDTH, THICKNESS),
])
def test_garbled_segment_is_refused(start, end, width, thickness):
    with pytest.raises(ParameterError):
        Segment(start, end, width, thickness)


def test_empty_list_is_refused():
    with pytest.raises(ParameterError):
        partial.inductance([])


def test_overlapping_collinear_pair_is_refused():
    a = bar((0, 0, 0), (100, 0, 0))
    b = bar((150, 0, 0), (60, 0, 0))
    with pytest.raises(ParameterError):
        partial.mutual_inductance(a, b)
    with pytest.raises(ParameterError):
        partial.inductance([a, a])
