import pytest

from ifclockstudy import cells, corners, timestep
from ifclockstudy.spiceout import RunError

PS = 1e-12


def rows(setups, spreads=None):
    """Halving rows from 800 ps down, one setup figure and one spread each, in ps."""
    spreads = spreads or [0.1] * len(setups)
    return [dict(step=800 * PS / 2 ** k, figures=dict(setup=value * PS), spreads=dict(spread_fast=spread * PS))
            for k, (value, spread) in enumerate(zip(setups, spreads))]


def test_the_first_step_that_moves_less_than_a_tenth_of_the_bound_is_chosen():
    assert timestep.choose_step("constraint", rows([100.0, 101.0, 101.29, 101.3])) == (400 * PS, None)
    assert timestep.choose_step("constraint", rows([100.0, 101.0, 101.31, 101.3])) == (200 * PS, None)
    assert timestep.choose_step("constraint", rows([100.0, 101.0, 101.31, 101.62]))[1] is not None


def test_a_move_just_past_a_tenth_of_the_bound_is_not_settled():
    assert timestep.choose_step("constraint", rows([100.0, 100.29, 100.6]))[0] == 800 * PS
    step, move = timestep.choose_step("constraint", rows([100.0, 100.31, 100.62]))
    assert step == 800 * PS and move == pytest.approx(0.31 * PS)


def test_a_spread_past_the_bound_holds_the_step_back_in_either_order():
    steady = [100.0, 100.0, 100.0, 100.0]
    assert timestep.choose_step("constraint", rows(steady, [1.6, 0.2, 0.2, 0.2])) == (400 * PS, None)
    assert timestep.choose_step("constraint", rows(steady, [0.2, 1.6, 0.2, 0.2])) == (800 * PS, None)
    assert timestep.choose_step("constraint", rows(steady, [1.49, 0.2, 0.2, 0.2])) == (800 * PS, None)


def test_constraints_that_never_settle_stop_at_the_first_repeatable_step_and_report_the_move():
    step, move = timestep.choose_step("constraint", rows([100.0, 130.0, 150.0, 160.0], [2.0, 1.0, 0.5, 0.2]))
    assert step == 400 * PS and move == pytest.approx(20 * PS)
    step, move = timestep.choose_step("constraint", rows([100.0, 130.0, 150.0, 160.0], [2.0, 1.6, 0.5, 2.0]))
    assert step == 200 * PS and move == pytest.approx(10 * PS)


def test_delays_that_never_settle_and_constraints_that_never_repeat_fail():
    with pytest.raises(RunError):
        timestep.choose_step("delay", [dict(step=s * PS, figures=dict(delay=v * PS), spreads={})
                                       for s, v in ((800, 100.0), (400, 130.0), (200, 160.0))])
    with pytest.raises(RunError):
        timestep.choose_step("constraint", rows([100.0, 100.0, 100.0], [2.0, 2.0, 2.0]))


def test_missing_figures_or_a_lone_step_fail():
    broken = rows([100.0, 100.0, 100.0])
    del broken[1]["figures"]["setup"]
    with pytest.raises(RunError):
        timestep.choose_step("constraint", broken)
    with pytest.raises(RunError):
        timestep.choose_step("constraint", rows([100.0]))


def test_three_standard_deviations_of_the_repeats():
    assert timestep.spread([1.0, 2.0, 3.0]) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        timestep.spread([1.0])
    with pytest.raises(ValueError):
        timestep.spread([1.0, float("nan")])


def test_a_setup_search_that_drew_backward_times_fails_the_halving():
    cell = cells.get("ulv_sdff_1")
    corner = corners.parse("tt_025C_1v80")
    _, read = timestep.runs_for(cell, corner, "constraint", 75e-12, 0, 150e-12)
    rows = 2 * timestep.REPEATS
    figures = {f"{name}_{k}": 0.0 for k in range(rows) for name in ("failed", "disordered")}
    figures.update({f"result_{k}": 100e-12 + k * 1e-14 for k in range(rows)})
    assert read(dict(figures))["setup_D_rise_fast"] == pytest.approx(100e-12)
    figures[f"disordered_{rows - 1}"] = 1.0
    with pytest.raises(RunError, match="backwards"):
        read(figures)
