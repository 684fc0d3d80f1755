import json
import math

import pytest

from ifclockstudy import measure, study
from ifclockstudy.spiceout import RunError

CORNER = "tt_025C_1v80"


def table(*worst):
    return dict(pin="D", kind="setup", edge="rise", rounds=[dict(size=[3, 3], worst_midpoint=w, misses=0) for w in worst])


def test_half_the_bound_is_written_and_just_past_it_is_not():
    assert measure.MIDPOINT_BOUND == pytest.approx(1.5e-12)
    assert measure.write_rule(table(1.5e-12)) == (True, 1.5e-12)
    assert measure.write_rule(table(1.501e-12)) == (False, 1.501e-12)


def test_only_the_final_round_counts_in_either_order():
    assert measure.write_rule(table(2.9e-12, 1.2e-12))[0]
    assert not measure.write_rule(table(1.2e-12, 2.9e-12))[0]


@pytest.mark.parametrize("broken", [dict(pin="D"), dict(rounds=[]), table(math.nan), table(-1e-12), table("1.2")])
def test_missing_or_garbled_rounds_fail(broken):
    with pytest.raises(ValueError):
        measure.write_rule(broken)


# LIBERTY STAGE

def add_built_table(tmp_path, worst, source=None):
    path = tmp_path / "measure" / CORNER / "ulv_sdff_1.json"
    measured = json.loads(path.read_text())
    built = table(1.8e-12, worst)
    if source:
        built["source"] = source
    measured["constraints"] = dict(tables={"D_setup_rise": built}, load=2e-15)
    path.write_text(json.dumps(measured))


def written_constraints(tmp_path):
    text = (tmp_path / "lib" / CORNER / "ulv_sdff.lib").read_text()
    return text.count("rise_constraint"), text.count("fall_constraint")


def test_a_table_past_the_rule_is_left_out_and_listed(tmp_path, monkeypatch, stand_in):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    stand_in(tmp_path)
    add_built_table(tmp_path, 1.4e-12)
    study.liberty(CORNER, ["ulv_sdff_1"])
    kept = written_constraints(tmp_path)
    assert json.loads((tmp_path / "lib" / CORNER / "left_out_ulv.json").read_text()) == []

    add_built_table(tmp_path, 1.6e-12)
    study.liberty(CORNER, ["ulv_sdff_1"])
    assert written_constraints(tmp_path) == (kept[0] - 1, kept[1])
    (row,) = json.loads((tmp_path / "lib" / CORNER / "left_out_ulv.json").read_text())
    assert row["key"] == ["ulv_sdff_1", "D", "CLK", "setup_rising", "rise_constraint"]
    assert row["gate"] == "write rule"
    assert row["error"] == pytest.approx(1.6e-3) and row["limit"] == pytest.approx(1.5e-3)


def test_tables_read_from_committed_liberty_carry_no_rounds(tmp_path, monkeypatch, stand_in):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    stand_in(tmp_path)
    add_built_table(tmp_path, 1.6e-12, source="committed Liberty")
    study.liberty(CORNER, ["ulv_sdff_1"])
    assert json.loads((tmp_path / "lib" / CORNER / "left_out_ulv.json").read_text()) == []


def test_a_built_table_without_rounds_fails_the_stage(tmp_path, monkeypatch, stand_in):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    stand_in(tmp_path)
    path = tmp_path / "measure" / CORNER / "ulv_sdff_1.json"
    measured = json.loads(path.read_text())
    measured["constraints"] = dict(tables={"D_setup_rise": dict(pin="D", kind="setup", edge="rise")}, load=2e-15)
    path.write_text(json.dumps(measured))
    with pytest.raises(RunError, match="no midpoint rounds"):
        study.liberty(CORNER, ["ulv_sdff_1"])


# GROWTH

def grid(size_1, size_2):
    return dict(index_1=[float(i) for i in range(size_1)], index_2=[float(j) for j in range(size_2)])


@pytest.mark.parametrize("axis, other", [(1, "index_2"), (2, "index_1")])
def test_a_full_bent_axis_grows_the_other(monkeypatch, axis, other):
    monkeypatch.setattr(measure, "POINT_LIMIT", 4)
    full = grid(4, 3) if axis == 1 else grid(3, 4)
    assert measure.split(full, axis, 1.5, 0.5)
    assert full[other] == sorted(full[other]) and (0.5 if other == "index_2" else 1.5) in full[other]


def test_the_bent_axis_grows_while_it_has_room(monkeypatch):
    monkeypatch.setattr(measure, "POINT_LIMIT", 4)
    table = grid(3, 3)
    assert measure.split(table, 1, 1.5, 0.5)
    assert table["index_1"] == [0.0, 1.0, 1.5, 2.0] and table["index_2"] == [0.0, 1.0, 2.0]


def test_no_growth_when_both_axes_are_full_or_the_point_is_in(monkeypatch):
    monkeypatch.setattr(measure, "POINT_LIMIT", 3)
    assert not measure.split(grid(3, 3), 1, 1.5, 0.5)
    table = grid(3, 2)
    table["index_1"].append(1.5)
    assert not measure.split(table, 1, 1.5, 0.5)


def test_the_larger_share_splits_and_the_other_only_past_half_the_rule():
    half = measure.MIDPOINT_BOUND / 2
    assert measure.split_axes(2e-12, 0.2e-12) == [1]
    assert measure.split_axes(0.2e-12, 2e-12) == [2]
    assert measure.split_axes(2e-12, -1.01 * half) == [1, 2]
    assert measure.split_axes(-1.01 * half, 2e-12) == [2, 1]
    assert measure.split_axes(2e-12, 0.99 * half) == [1]
    assert measure.split_axes(0.99 * half, -2e-12) == [2]


def cell(function, states=1):
    """A table of one cell on [0, 1] by [0, 10] with its centre and both edge points simulated."""
    points = [(0.0, 0.0), (0.0, 10.0), (1.0, 0.0), (1.0, 10.0), (0.5, 0.0), (0.5, 10.0), (0.5, 5.0)]
    entries = {p: dict(states=[function(*p) - k * 1e-12 for k in range(states)]) for p in points}
    return dict(index_1=[0.0, 1.0], index_2=[0.0, 10.0], entries=entries,
                spec=dict(states=[{}] * states))


def test_a_bend_along_one_axis_is_that_axis_share():
    along_1 = measure.edge_shares(cell(lambda x, y: 8e-12 * x * x + 0.1e-12 * y), 0.5, 5.0)
    assert along_1 == (pytest.approx(2e-12), pytest.approx(0.0))
    along_2 = measure.edge_shares(cell(lambda x, y: 8e-14 * y * y + 3e-12 * x), 0.5, 5.0)
    assert along_2 == (pytest.approx(0.0, abs=1e-24), pytest.approx(2e-12))


def test_the_shares_add_up_to_the_centre_miss():
    bent = cell(lambda x, y: 1e-12 * abs(x - 0.3) * (1 + y) + 2e-12 * min(y, 4.0), states=2)
    values = [[max(bent["entries"][(x, y)]["states"]) for y in (0.0, 10.0)] for x in (0.0, 1.0)]
    miss = measure.interpolate2([0.0, 1.0], [0.0, 10.0], values, 0.5, 5.0) - max(bent["entries"][(0.5, 5.0)]["states"])
    assert sum(measure.edge_shares(bent, 0.5, 5.0)) == pytest.approx(miss)
    assert all(abs(share) > 0.1e-12 for share in measure.edge_shares(bent, 0.5, 5.0))


def test_a_missing_edge_point_or_side_state_fails():
    lacking = cell(lambda x, y: 0.0)
    del lacking["entries"][(0.5, 10.0)]
    with pytest.raises(ValueError):
        measure.edge_shares(lacking, 0.5, 5.0)
    one_state = cell(lambda x, y: 0.0)
    one_state["spec"]["states"] = [{}, {}]
    with pytest.raises(ValueError):
        measure.edge_shares(one_state, 0.5, 5.0)


def test_edge_points_lie_on_the_lines_that_bound_the_cell():
    assert measure.edge_points([0.0, 1.0, 3.0, 7.0], 0.25, 5.0) == [(0.25, 3.0), (0.25, 7.0)]
    assert measure.edge_points([0.0, 1.0, 3.0, 7.0], 0.25, 0.5) == [(0.25, 0.0), (0.25, 1.0)]
