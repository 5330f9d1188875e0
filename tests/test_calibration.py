# ---------------------------------------------------------------------------
# test_calibration.py   trim search of the lna_top benches
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from nargen import benches
from nargen.study import runner
from nargen.study.runner import SimulationError

CASES = Path(__file__).parent / "cases" / "calibration"
OP = benches.FOLDER / "op.sp"
TRIM = CASES / "trim.spice"
FAILING = CASES / "failing.spice"

# one op for the bench's own figures
BENCH_OPS = 1


def calibrate(target_ma, netlist=TRIM, **params):
    if not isinstance(target_ma, str):
        target_ma = f"{target_ma!r}m"
    params = {"id1_target": target_ma, **params}
    return runner.simulate(OP, netlist, "tt", 27, params=params,
                           want=benches.FIGURES["op"])


def operating_points(run):
    return sum(line.startswith("Doing analysis") for line in run.lines)


def nearest(currents, target_ma):
    return min(range(len(currents)),
               key=lambda code: (abs(currents[code] - target_ma), code))


@pytest.fixture(scope="module")
def sweep():
    """I(VDDA) in mA of the stand-in at every code, code 0 first."""
    run = runner.simulate(CASES / "sweep.sp", TRIM, "tt", 27)
    found = {}
    for line in run.lines:
        words = line.split()
        if len(words) == 3 and words[0] == "sweep":
            found[int(words[1], 2)] = float(words[2])
    assert sorted(found) == list(range(benches.CODES))
    return [found[code] for code in range(benches.CODES)]


# ---------------------------------------------------------------------------
# Stand-in
# ---------------------------------------------------------------------------

def test_stand_in_rises_in_unequal_steps(sweep):
    steps = [high - low for low, high in zip(sweep, sweep[1:])]
    assert min(steps) > 0
    assert min(steps) < 0.7 * max(steps)


# ---------------------------------------------------------------------------
# Search against the full sweep
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("side", [-1, 1], ids=["nearer_lower",
                                                "nearer_upper"])
@pytest.mark.parametrize("interval", range(benches.CODES - 1))
def test_search_matches_full_sweep(sweep, interval, side):
    # just either side of the midpoint, where the nearer code changes
    low, high = sweep[interval], sweep[interval + 1]
    target = (low + high) / 2 + side * 0.05 * (high - low)
    expected = nearest(sweep, target)
    assert expected == (interval if side < 0 else interval + 1)

    run = calibrate(target)
    assert run.figures["code"] == expected
    assert run.figures["id1_cal_ma"] == pytest.approx(sweep[expected],
                                                      rel=1e-5)
    assert run.figures["id1_ma"] == pytest.approx(sweep[expected], rel=1e-5)
    assert operating_points(run) - BENCH_OPS <= benches.passes() - 1


@pytest.mark.parametrize("scale, code", [
    (0.5, 0),
    (0.999, 0),
    (1.001, 0),
    (0.999, 15),
    (1.001, 15),
    (2.0, 15),
])
def test_end_codes(sweep, scale, code):
    run = calibrate(sweep[code] * scale)
    assert run.figures["code"] == code
    assert run.figures["id1_ma"] == pytest.approx(sweep[code], rel=1e-5)


@pytest.mark.parametrize("code", [0, 15])
def test_target_outside_trim_takes_two_operating_points(sweep, code):
    run = calibrate(sweep[code] * (0.5 if code == 0 else 2.0))
    assert operating_points(run) - BENCH_OPS == 2


def test_nominal_target_is_4_ma(sweep):
    run = runner.simulate(OP, TRIM, "tt", 27, want=benches.FIGURES["op"])
    assert benches.TARGET_MA == 4.0
    assert run.figures["code"] == nearest(sweep, 4.0)


# ---------------------------------------------------------------------------
# Failed and garbled runs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 15, 7, 5])
def test_failed_operating_point_voids_the_run(code):
    # codes 0, 15, 7, 3, 5, 4 are solved on the way to 4 mA
    with pytest.raises(SimulationError,
                       match=f"operating point failed at code {code}$"):
        calibrate(4.0, FAILING, fail_code=code)


def test_failure_off_the_search_path_leaves_the_run(sweep):
    run = calibrate(4.0, FAILING, fail_code=12)
    assert run.figures["code"] == 4


def test_garbled_target_fails():
    with pytest.raises(SimulationError):
        calibrate("four")


def test_missing_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no lna_top\n")
    with pytest.raises(SimulationError):
        calibrate(4.0, empty)
