# ---------------------------------------------------------------------------
# test_views.py   Touchstone writer, sweep reader and worst points
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
import pytest

from nargen.study import runner, views


@dataclass(frozen=True)
class Point:
    corner: str
    temp: int
    s21_gain_db: float
    s11_max_db: float


def at(run):
    return (run.corner, run.temp)


# ---------------------------------------------------------------------------
# Worst points
# ---------------------------------------------------------------------------

def test_least_gain_in_both_orders():
    low = Point("ss", 125, 13.0, -20.0)
    high = Point("ff", -40, 15.0, -12.0)
    for runs in ([low, high], [high, low]):
        gain, matched = views.worst_points(runs)
        assert at(gain) == ("ss", 125)
        assert at(matched) == ("ff", -40)


def test_largest_s11_in_both_orders():
    reference = Point("tt", 27, 12.0, -25.0)
    good = Point("ss", 125, 14.0, -18.0)
    poor = Point("ff", 125, 14.5, -11.0)
    for runs in ([reference, good, poor], [reference, poor, good]):
        gain, matched = views.worst_points(runs)
        assert at(gain) == ("tt", 27)
        assert at(matched) == ("ff", 125)


def test_match_pick_skips_the_gain_pick():
    both = Point("ss", 125, 12.0, -9.0)
    next_worst = Point("ss", -40, 14.0, -10.0)
    other = Point("ff", 27, 15.0, -20.0)
    gain, matched = views.worst_points([other, both, next_worst])
    assert at(gain) == ("ss", 125)
    assert at(matched) == ("ss", -40)


def test_ties_go_to_the_first_listed():
    first = Point("tt", -40, 13.0, -12.0)
    second = Point("ss", 27, 13.0, -12.0)
    third = Point("ff", 27, 13.0, -12.0)
    gain, matched = views.worst_points([first, second, third])
    assert at(gain) == ("tt", -40)
    assert at(matched) == ("ss", 27)
    gain, matched = views.worst_points([third, second, first])
    assert at(gain) == ("ff", 27)
    assert at(matched) == ("ss", 27)


def test_worst_points_refuse_bad_input():
    good = Point("tt", 27, 14.0, -15.0)
    with pytest.raises(ValueError):
        views.worst_points([])
    with pytest.raises(ValueError):
        views.worst_points([good])
    with pytest.raises(ValueError):
        views.worst_points([good, good])
    for bad in (math.nan, math.inf, None):
        with pytest.raises(ValueError):
            views.worst_points([good, Point("ss", 125, bad, -15.0)])
        with pytest.raises(ValueError):
            views.worst_points([good, Point("ss", 125, 14.0, bad)])


# ---------------------------------------------------------------------------
# Touchstone
# ---------------------------------------------------------------------------

FREQUENCIES = [5.15e9, 5.5e9]
MATRICES = [[[0.1 - 0.2j, 0.001 + 0.002j],
             [3.0 + 4.0j, -0.3 + 0.05j]],
            [[-0.15 + 0.25j, 0.003 - 0.004j],
             [-5.0 + 1.5j, 0.2 - 0.1j]]]


def written():
    return views.touchstone_text(FREQUENCIES, MATRICES,
                                 ["made from a known matrix", "two points"])


def test_writer_header_and_v1_order():
    lines = written().splitlines()
    assert lines[:3] == ["! made from a known matrix", "! two points",
                         "# Hz S RI R 50"]
    rows = [[float(word) for word in line.split()] for line in lines[3:]]
    assert len(rows) == 2
    for f, s, row in zip(FREQUENCIES, MATRICES, rows):
        (s11, s12), (s21, s22) = s
        expected = [f]
        for part in (s11, s21, s12, s22):
            expected += [part.real, part.imag]
        assert row == pytest.approx(expected, rel=1e-9, abs=1e-15)


def test_writer_reads_back():
    frequencies, matrices = views.read_touchstone(written())
    assert frequencies == pytest.approx(FREQUENCIES)
    assert np.allclose(matrices, np.array(MATRICES), rtol=1e-9, atol=0)


@pytest.mark.parametrize("frequencies, matrices", [
    (FREQUENCIES, np.zeros((2, 2, 3))),
    (FREQUENCIES, np.zeros((3, 2, 2))),
    (FREQUENCIES, np.zeros((2, 4))),
    ([5.15e9], np.zeros((2, 2, 2))),
    ([], np.zeros((0, 2, 2))),
    (FREQUENCIES, [[[math.nan, 0], [0, 0]], [[0, 0], [0, 0]]]),
    (FREQUENCIES, [[[0, 0], [0, complex(0, math.inf)]], [[0, 0], [0, 0]]]),
    ([5.15e9, math.nan], np.zeros((2, 2, 2))),
    ([5.5e9, 5.15e9], np.zeros((2, 2, 2))),
    ([5.5e9, 5.5e9], np.zeros((2, 2, 2))),
    ([0.0, 5.5e9], np.zeros((2, 2, 2))),
    ([-1e9, 5.5e9], np.zeros((2, 2, 2))),
])
def test_writer_refuses_garbled_input(frequencies, matrices):
    with pytest.raises(ValueError):
        views.touchstone_text(frequencies, matrices, ["garbled"])


@pytest.mark.parametrize("comments", [[], ["one\ntwo"], ["one\rtwo"]])
def test_writer_refuses_bad_comments(comments):
    with pytest.raises(ValueError):
        views.touchstone_text(FREQUENCIES, MATRICES, comments)


def test_reader_refuses_garbled_files():
    text = written()
    lines = text.splitlines()
    cases = [
        "\n".join(line for line in lines if not line.startswith("#")),
        text.replace("# Hz S RI R 50", "# GHz S MA R 50"),
        "\n".join(lines[:3] + [lines[3] + " 0.5"]),
        "\n".join(lines[:3] + [lines[4], lines[3]]),
        "\n".join(lines[:3] + [lines[3].replace(lines[3].split()[1],
                                                "nan", 1)]),
        "\n".join(lines[:3]),
        "\n".join(lines + ["# Hz S RI R 50"]),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            views.read_touchstone(case)


# ---------------------------------------------------------------------------
# Grid and sweep data
# ---------------------------------------------------------------------------

def test_grid_holds_band_edges_and_centre():
    frequencies = views.grid()
    assert frequencies[0] == 1e9 and frequencies[-1] == 20e9
    for f in (5.15e9, 5.5e9, 5.825e9):
        assert f in frequencies
    assert len(views.grid(views.PLOT_STOP_MHZ)) == 361


def test_grid_refuses_an_end_off_the_step():
    with pytest.raises(ValueError):
        views.grid(10010)
    with pytest.raises(ValueError):
        views.grid(views.START_MHZ)


def sweep(frequencies, width=8):
    rows = [" frequency  S_1_1  S_1_1"]
    for k, f in enumerate(frequencies):
        values = " ".join(f"{0.01 * (k + column):.6e}"
                          for column in range(width))
        rows.append(f" {f:.12e} {values}")
    return "\n".join(rows) + "\n"


def test_sweep_read_on_the_grid():
    frequencies = np.array([1e9, 1.025e9, 1.05e9])
    drifted = frequencies + np.array([0.0, 0.9e3, -0.9e3])
    columns = views.read_columns(sweep(drifted), frequencies, 8)
    assert columns.shape == (3, 8)
    s = views.s_matrices(columns)
    assert s[1, 0, 0] == pytest.approx(0.01 + 0.02j)
    assert s[1, 1, 0] == pytest.approx(0.03 + 0.04j)
    assert s[1, 0, 1] == pytest.approx(0.05 + 0.06j)
    assert s[1, 1, 1] == pytest.approx(0.07 + 0.08j)


def test_sweep_refuses_garbled_data():
    frequencies = np.array([1e9, 1.025e9, 1.05e9])
    good = sweep(frequencies)
    cases = [
        sweep(frequencies + np.array([0.0, 1.1e3, 0.0])),
        sweep(frequencies[:2]),
        sweep(frequencies, width=7),
        good.replace(good.splitlines()[2].split()[3], "nan"),
        good.replace(good.splitlines()[2].split()[3], "x"),
        "",
    ]
    for case in cases:
        with pytest.raises(runner.SimulationError):
            views.read_columns(case, frequencies, 8)
