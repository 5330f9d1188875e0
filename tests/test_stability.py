# ---------------------------------------------------------------------------
# test_stability.py   lna_top bench mu against a hand figure
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from nargen import benches
from nargen.models import inductor
from nargen.study import runner, views
from nargen.study.runner import SimulationError

CELL   = runner.ROOT / "cells" / "lna_top.spice"
CORNER = ("tt", 27)

FREQUENCIES = 1e6 * np.arange(benches.SWEEP_MHZ[0],
                              benches.SWEEP_MHZ[1] + benches.STEP_MHZ,
                              benches.STEP_MHZ)

# S as re, im pairs in Touchstone order, then the bench's own mu
VECTORS  = ("s_1_1", "s_2_1", "s_1_2", "s_2_2", "mu")
COLUMNS  = 9
S21_REAL = 3

# mu_min is printed to seven digits, so 1e-5 leaves a margin of 20 over
# its rounding
TOLERANCE = 1e-5


def mu(s):
    """Edwards-Sinsky mu of (N, 2, 2) S, load side."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return ((1 - np.abs(s11) ** 2)
            / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)))


def sweep_deck(folder):
    """The sp bench as committed, its sweep also written out by wrdata."""
    data = folder / "sweep.txt"
    lines = (benches.FOLDER / "sp.sp").read_text().splitlines()
    assert lines.count(".endc") == 1
    end = lines.index(".endc")
    lines[end:end] = ["set wr_singlescale",
                      "set wr_vecnames",
                      "set numdgt=12",
                      f"wrdata {data} {' '.join(VECTORS)}"]
    path = folder / "sp_sweep.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, data


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stability")
    netlist = folder / "lna_top.spice"
    netlist.write_text(inductor.LIBRARY.read_text() + CELL.read_text())
    deck, data = sweep_deck(folder)
    run = runner.simulate(deck, netlist, *CORNER,
                          want=benches.FIGURES["sp"])
    text = data.read_text()
    columns = views.read_columns(text, FREQUENCIES, COLUMNS)
    return run, text, views.s_matrices(columns[:, :8]), columns[:, 8]


# ---------------------------------------------------------------------------
# Bench against hand figure
# ---------------------------------------------------------------------------

def test_bench_mu_min_matches_hand_mu(sweep):
    run, _, s, bench_mu = sweep
    hand = mu(s)
    worst = int(np.argmin(hand))

    assert run.figures["mu_min"] == pytest.approx(hand[worst],
                                                  rel=TOLERANCE)
    assert hand[worst] > 1
    assert int(np.argmin(bench_mu)) == worst


# ---------------------------------------------------------------------------
# Errors the comparison must catch
# ---------------------------------------------------------------------------

def test_swapped_ports_move_mu_past_the_tolerance(sweep):
    run, _, s, _ = sweep
    worst = int(np.argmin(mu(s)))

    # S12 and S21 enter mu only through their product, so swapping them
    # would go unseen. S11 and S22 are swapped instead, which needs a
    # two-port that is far from symmetric.
    assert abs(abs(s[worst, 0, 0]) - abs(s[worst, 1, 1])) > 0.01
    swapped = s.copy()
    swapped[:, 0, 0], swapped[:, 1, 1] = s[:, 1, 1], s[:, 0, 0]

    moved = mu(swapped)[worst] / run.figures["mu_min"] - 1
    assert abs(moved) > TOLERANCE


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan"])
def test_missing_or_garbled_column_fails(sweep, damage):
    _, text, _, _ = sweep
    lines = text.splitlines()
    assert lines[0].split()[0] == "frequency"

    middle = len(lines) // 2
    for row in range(1, len(lines)):
        words = lines[row].split()
        if damage == "missing":
            del words[S21_REAL]
        elif row == middle:
            words[S21_REAL] = {"garbled": "1.2.3e-1", "nan": "nan"}[damage]
        lines[row] = " ".join(words)

    with pytest.raises(SimulationError):
        views.read_columns("\n".join(lines), FREQUENCIES, COLUMNS)
