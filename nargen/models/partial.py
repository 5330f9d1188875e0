# ---------------------------------------------------------------------------
# partial.py   partial-inductance sum over straight segments
# ---------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

import numpy as np
from numpy.polynomial.legendre import leggauss

from nargen.kit import ParameterError, check_positive

MU0 = 4e-7 * math.pi

# Rectangular bar of "Design of Planar Rectangular Microelectronic
# Inductors" (Greenhouse, IEEE Trans. PHP, 1974), after Ruehli
BAR_CONSTANT = 0.50049

# Pair classification on the unit directions. A pair is taken as
# perpendicular below PERPENDICULAR in |cos| and as parallel below PARALLEL
# in |sin|. COLLINEAR is relative to the longer of the two segments.
PERPENDICULAR = 1e-12
PARALLEL      = 1e-9
COLLINEAR     = 1e-9

# Outer quadrature of skew pairs
LEGENDRE_NODES = 8
GRADING_RATIO  = 0.25
GRADING_LEVELS = 12
CHUNK_PAIRS    = 2048


# ---------------------------------------------------------------------------
# Segments
# ---------------------------------------------------------------------------

def _point(name, value):
    try:
        coordinates = tuple(value)
    except TypeError:
        raise ParameterError(f"{name} must be a point (x, y, z), "
                             f"got {value!r}") from None
    if len(coordinates) != 3:
        raise ParameterError(f"{name} must have three coordinates, "
                             f"got {value!r}")
    for coordinate in coordinates:
        if (not isinstance(coordinate, numbers.Real)
                or isinstance(coordinate, bool)
                or not math.isfinite(coordinate)):
            raise ParameterError(f"{name} must hold finite numbers, "
                                 f"got {value!r}")
    return tuple(float(coordinate) for coordinate in coordinates)


@dataclass(frozen=True)
class Segment:
    """Straight rectangular bar (m), carrying current from start to end.

    Mutual terms treat the bar as a filament on its centre line, so the
    distance between two parallel bars is their centre-to-centre distance
    and no geometric-mean-distance correction for the cross-section is
    applied. Width and thickness enter the self term only.
    """
    start: tuple
    end: tuple
    width: float
    thickness: float

    def __post_init__(self):
        object.__setattr__(self, "start", _point("start", self.start))
        object.__setattr__(self, "end", _point("end", self.end))
        check_positive("width", self.width)
        check_positive("thickness", self.thickness)
        if not self.length > 0:
            raise ParameterError(
                f"segment from {self.start} to {self.end} has no length")

    @property
    def length(self):
        return math.dist(self.start, self.end)

    @property
    def direction(self):
        length = self.length
        return tuple((b - a) / length for a, b in zip(self.start, self.end))


def _segments(name, segments):
    segments = list(segments)
    for segment in segments:
        if not isinstance(segment, Segment):
            raise ParameterError(f"{name} must hold Segment objects, "
                                 f"got {segment!r}")
    return segments


# ---------------------------------------------------------------------------
# Self term
# ---------------------------------------------------------------------------

def self_inductance(segment):
    """Partial self inductance (H) of a rectangular bar."""
    _segments("segment", [segment])
    length = segment.length
    section = segment.width + segment.thickness
    return MU0 * length / (2 * math.pi) * (
        math.log(2 * length / section) + BAR_CONSTANT
        + section / (3 * length))


# ---------------------------------------------------------------------------
# Parallel filaments
# ---------------------------------------------------------------------------

def _parallel(length_a, low, high, distance):
    """Neumann double integral of 1/r for parallel filaments.

    Filament a runs over [0, length_a] on its own axis, filament b over
    [low, high] on the same axis at a distance from it. This is the
    four-term form of "Inductance Calculations" (Grover) for filaments
    with any axial offset.
    """
    def primitive(z):
        return z * np.arcsinh(z / distance) - np.hypot(z, distance)

    return (primitive(high) - primitive(low)
            - primitive(high - length_a) + primitive(low - length_a))


def _collinear(length_a, low, high):
    """Limit of _parallel at zero distance, for segments that do not overlap.

    The terms linear in |z| cancel, so only |z| ln|z| is kept. Lengths are
    scaled by length_a first, which the same cancellation allows.
    """
    def primitive(z):
        size = np.abs(z / length_a)
        return np.where(size > 0, size * np.log(np.where(size > 0, size, 1)),
                        0.0)

    return length_a * (primitive(high) - primitive(low)
                       - primitive(high - length_a)
                       + primitive(low - length_a))


# ---------------------------------------------------------------------------
# Skew filaments
# ---------------------------------------------------------------------------

def _graded_half():
    """Gauss-Legendre rule on [0, 1] with panels graded towards 0."""
    nodes, weights = leggauss(LEGENDRE_NODES)
    edges = np.append(GRADING_RATIO ** np.arange(GRADING_LEVELS + 1), 0.0)
    points, scaled = [], []
    for upper, lower in zip(edges[:-1], edges[1:]):
        half = (upper - lower) / 2
        points.append((upper + lower) / 2 + half * nodes)
        scaled.append(half * weights)
    return np.concatenate(points), np.concatenate(scaled)


HALF_NODES, HALF_WEIGHTS = _graded_half()


def _skew(start_a, direction_a, length_a, start_b, direction_b, length_b):
    """Neumann double integral of 1/r for non-parallel filaments.

    The integral over b is done in closed form and the one over a by
    quadrature. Every pair has the same node count to keep the arrays
    rectangular, so a is cut at five breakpoints: its ends, the feet of
    b's ends on a and the point of a nearest to b's line. Every piece is
    graded towards both of its ends, which covers the log singularity of a
    shared corner and the sharp peak where b passes close to a. Pieces that
    collapse to a point get zero weight.
    """
    offset = start_a - start_b
    cosine = np.einsum("ij,ij->i", direction_a, direction_b)
    along_b = np.einsum("ij,ij->i", offset, direction_b)
    along_a = np.einsum("ij,ij->i", offset, direction_a)

    # Distance to b's line as |moment + s turn|. Diagonals snapped to the
    # layout grid leave tracks a few microradians off parallel, and the
    # cross products keep their digits there where 1 - cos^2 would not.
    moment = np.cross(offset, direction_b)
    turn = np.cross(direction_a, direction_b)
    nearest = (-np.einsum("ij,ij->i", moment, turn)
               / np.einsum("ij,ij->i", turn, turn))

    # Breakpoints on a
    foot_start = -along_a
    foot_end = foot_start + length_b * cosine
    inner = np.stack([foot_start, foot_end, nearest], axis=1)
    inner = np.clip(inner, 0, length_a[:, None])
    edges = np.sort(np.column_stack(
        [np.zeros_like(length_a), inner, length_a]), axis=1)

    # Nodes, two graded halves per piece
    lower, upper = edges[:, :-1], edges[:, 1:]
    half = (upper - lower) / 2
    position = np.concatenate([
        lower[:, :, None] + half[:, :, None] * HALF_NODES,
        upper[:, :, None] - half[:, :, None] * HALF_NODES], axis=1)
    weight = np.concatenate([half[:, :, None] * HALF_WEIGHTS] * 2, axis=1)
    position = position.reshape(len(length_a), -1)
    weight = weight.reshape(len(length_a), -1)

    # Closed form over b
    x = along_b[:, None] + position * cosine[:, None]
    rho_squared = sum((moment[:, None, k] + position * turn[:, None, k]) ** 2
                      for k in range(3))
    remaining = length_b[:, None] - x
    to_start = np.sqrt(x ** 2 + rho_squared)
    to_end = np.sqrt(remaining ** 2 + rho_squared)

    # Nodes of a collapsed piece can sit exactly on b. Floor every log
    # argument so that they give a finite value times zero weight.
    tiny = np.finfo(float).tiny
    rho = np.maximum(np.sqrt(rho_squared), tiny)

    # asinh(u / rho) = sign(u) ln((|u| + sqrt(u^2 + rho^2)) / rho) keeps its
    # digits when rho is tiny. Both ln(rho) terms cancel when the foot of
    # the node lies outside b, so they are only added when it does not.
    sign_end = np.sign(remaining)
    sign_start = np.sign(x)
    inner_integral = (
        sign_end * np.log(np.maximum(np.abs(remaining) + to_end, tiny))
        + sign_start * np.log(np.maximum(np.abs(x) + to_start, tiny)))
    count = sign_end + sign_start
    inner_integral -= np.where(count != 0, count * np.log(rho), 0.0)

    return np.einsum("ij,ij->i", weight, inner_integral)


# ---------------------------------------------------------------------------
# Pairs
# ---------------------------------------------------------------------------

def _arrays(segments):
    start = np.array([segment.start for segment in segments], dtype=float)
    end = np.array([segment.end for segment in segments], dtype=float)
    length = np.linalg.norm(end - start, axis=1)
    return start, end, (end - start) / length[:, None], length


def _pair_integrals(segments, first, second):
    """Signed Neumann integrals (m) of the pairs first[k], second[k].

    Every pair is put in one order by its coordinates first, so that the
    result does not depend on which of the two segments was named first.
    """
    start, end, direction, length = _arrays(segments)
    first = np.asarray(first, dtype=int)
    second = np.asarray(second, dtype=int)
    result = np.zeros(len(first))
    if not len(first):
        return result

    # One order per pair
    rank = np.empty(len(segments), dtype=int)
    keys = np.column_stack([start, end])
    rank[np.lexsort(keys.T[::-1])] = np.arange(len(segments))
    swap = rank[first] > rank[second]
    a = np.where(swap, second, first)
    b = np.where(swap, first, second)

    cosine = np.einsum("ij,ij->i", direction[a], direction[b])
    sine = np.linalg.norm(np.cross(direction[a], direction[b]), axis=1)
    parallel = (sine <= PARALLEL) & (np.abs(cosine) > PERPENDICULAR)
    skew = (sine > PARALLEL) & (np.abs(cosine) > PERPENDICULAR)

    # Parallel and antiparallel pairs
    if parallel.any():
        pa, pb = a[parallel], b[parallel]
        axis = direction[pa]
        foot_start = np.einsum("ij,ij->i", start[pb] - start[pa], axis)
        foot_end = np.einsum("ij,ij->i", end[pb] - start[pa], axis)
        low = np.minimum(foot_start, foot_end)
        high = np.maximum(foot_start, foot_end)
        centre = (start[pb] + end[pb]) / 2 - start[pa]
        distance = np.linalg.norm(
            centre - np.einsum("ij,ij->i", centre, axis)[:, None] * axis,
            axis=1)
        scale = np.maximum(length[pa], length[pb])
        collinear = distance <= COLLINEAR * scale
        overlap = np.minimum(high, length[pa]) - np.maximum(low, 0)
        clash = collinear & (overlap > COLLINEAR * scale)
        if clash.any():
            k = np.flatnonzero(clash)[0]
            raise ParameterError(
                f"collinear segments overlap: {segments[pa[k]]} and "
                f"{segments[pb[k]]}")
        value = np.empty(len(pa))
        value[collinear] = _collinear(
            length[pa][collinear], low[collinear], high[collinear])
        apart = ~collinear
        value[apart] = _parallel(
            length[pa][apart], low[apart], high[apart], distance[apart])
        result[parallel] = np.sign(cosine[parallel]) * value

    # Skew pairs, in chunks to bound memory
    chosen = np.flatnonzero(skew)
    for begin in range(0, len(chosen), CHUNK_PAIRS):
        k = chosen[begin:begin + CHUNK_PAIRS]
        integral = _skew(start[a[k]], direction[a[k]], length[a[k]],
                         start[b[k]], direction[b[k]], length[b[k]])
        result[k] = cosine[k] * integral

    return result


# ---------------------------------------------------------------------------
# Inductance
# ---------------------------------------------------------------------------

def mutual_inductance(a, b):
    """Signed mutual partial inductance (H) of two segments.

    Both are taken as filaments on their centre lines. Perpendicular pairs
    give exactly 0. Collinear segments that overlap raise ParameterError.
    """
    segments = _segments("segments", [a, b])
    return float(MU0 / (4 * math.pi) * _pair_integrals(segments, [0], [1])[0])


def mutual_between(group_a, group_b):
    """Sum of the mutual terms (H) of every segment of one group with every
    segment of the other, each pair taken once."""
    group_a = _segments("group_a", group_a)
    group_b = _segments("group_b", group_b)
    if not group_a or not group_b:
        return 0.0
    first, second = np.meshgrid(np.arange(len(group_a)),
                                len(group_a) + np.arange(len(group_b)),
                                indexing="ij")
    integrals = _pair_integrals(group_a + group_b, first.ravel(),
                                second.ravel())
    return float(MU0 / (4 * math.pi) * integrals.sum())


def inductance(segments):
    """Total inductance (H) of segments in series: every self term plus
    every mutual term, each unordered pair counted twice.

    Every segment should be several times longer than its width plus
    thickness. The mutual terms are taken between filaments, so a straight
    bar cut into short pieces comes out high (a 100 um bar of 10 um by
    3 um in ten pieces reads 12 % above the whole bar).
    """
    segments = _segments("segments", segments)
    if not segments:
        raise ParameterError("no segments to sum")
    first, second = np.triu_indices(len(segments), k=1)
    integrals = _pair_integrals(segments, first, second)
    own = sum(self_inductance(segment) for segment in segments)
    return float(own + 2 * MU0 / (4 * math.pi) * integrals.sum())
