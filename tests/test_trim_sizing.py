# ---------------------------------------------------------------------------
# test_trim_sizing.py   trim span and steps of lna_bias at nine points
# ---------------------------------------------------------------------------

import pytest

from nargen.study import runner, trim


@pytest.fixture(scope="module")
def table():
    return trim.dac_table()


def test_every_point_was_run(table):
    assert sorted(table) == sorted(runner.POINTS)


def test_span_covers_the_widened_spread(table):
    need = trim.SPAN_MARGIN * trim.widened(trim.spread(table))
    short = {point: round(trim.span(currents), 3)
             for point, currents in table.items()
             if trim.span(currents) < need}
    assert not short, f"span under {need:.3f} at {short}"


def test_largest_step_within_sizing_limit(table):
    high = {point: round(max(trim.steps(currents)), 2)
            for point, currents in table.items()
            if max(trim.steps(currents)) > trim.STEP_LIMIT_PCT}
    assert not high, f"steps over {trim.STEP_LIMIT_PCT} % at {high}"


def test_smallest_step_at_least_one_percent(table):
    low = {point: round(min(trim.steps(currents)), 2)
           for point, currents in table.items()
           if min(trim.steps(currents)) < 1.0}
    assert not low, f"steps under 1 % at {low}"


def test_tt_trims_well_inside_the_codes(table, targets):
    """The code nearest the target at tt, 27 C leaves four codes or more
    to either end."""
    assert 4 <= trim.pick_code(table[("tt", 27)], targets[("tt", 27)]) <= 11


@pytest.fixture(scope="module")
def targets():
    return trim.targets()


def test_target_lies_three_sigma_inside_both_end_codes(table, targets):
    faults = trim.centring_faults(table, targets)
    assert not faults, "; ".join(faults)


def test_targets_follow_n_24(targets):
    for point, target in targets.items():
        assert target == pytest.approx(4000.0 / 24, rel=0.05), point


@pytest.mark.parametrize("scale, met", [(0.999, True), (1.001, False)])
def test_centring_just_inside_and_just_past_the_sigma_it_holds(table,
                                                               targets,
                                                               scale, met):
    """The sigma at which code 0 or code 15 first meets its 3-sigma limit
    at one of the nine points: a sigma just under it passes and one just
    over it fails."""
    under = min((1 - table[point][0] / targets[point]) / 3 for point in table)
    over = min((table[point][15] / targets[point] - 1) / 3 for point in table)
    faults = trim.centring_faults(table, targets, scale * min(under, over))
    assert (faults == []) == met
