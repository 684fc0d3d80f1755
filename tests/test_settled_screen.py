import importlib.util
from pathlib import Path

import pytest

from ifclockstudy import cells
from ifclockstudy.spiceout import RunError

PATH = Path(__file__).parent.parent / "bench" / "settled_history.py"
spec = importlib.util.spec_from_file_location("settled_history", PATH)
screen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(screen)

PS = 1e-12
NS = 1e-9


def misses(grid, centre):
    return [(m * PS, 0.1 * NS, 0.2 * NS, True) for m in grid] + [(m * PS, 0.3 * NS, 0.4 * NS, False) for m in centre]


def test_a_grid_point_one_step_short_asks_for_growth_and_the_resolution_does_not():
    assert screen.verdict(misses([0.0, 0.5], [0.0]))["rebuild"]
    found = screen.verdict(misses([0.0, 0.25], [0.0]))
    assert not found["rebuild"] and found["grid"]["short"] == 0


def test_a_centre_asks_for_growth_only_past_the_write_rule():
    assert not screen.verdict(misses([0.0], [1.5]))["rebuild"]
    assert screen.verdict(misses([0.0], [1.75]))["rebuild"]


def test_the_worst_point_is_found_in_either_order():
    for grid in ([0.5, 2.0, 0.0], [2.0, 0.5, 0.0]):
        found = screen.verdict(misses(grid, [0.0]))
        assert found["grid"]["worst_ps"] == pytest.approx(2.0) and found["grid"]["short"] == 2


def test_a_table_with_no_centre_searched_fails():
    with pytest.raises(RunError):
        screen.verdict(misses([0.0], []))


def test_grid_points_and_centres_carry_the_table_and_its_interpolation():
    table = dict(index_1=[0.1, 0.3], index_2=[0.2, 0.6, 1.0], values=[[1.0, 2.0, 4.0], [3.0, 5.0, 9.0]])
    points = screen.points_of(table)
    assert len(points) == 6 + 2
    assert (0.3, 1.0, 9.0, True) in points
    last = [p for p in points if not p[3] and p[1] == pytest.approx(0.8)]
    assert last == [(pytest.approx(0.2), pytest.approx(0.8), pytest.approx((4.0 + 9.0 + 2.0 + 5.0) / 4), False)]


def test_a_when_condition_names_the_side_state_and_a_garbled_one_fails():
    cell = cells.get("ulv_sdff_1")
    assert screen.state_of("SI&!SE", cell, "D") == [dict(SI=1, SE=0)]
    assert len(screen.state_of(None, cell, "D")) == 2
    with pytest.raises(RunError):
        screen.state_of("SI&(SE", cell, "D")
