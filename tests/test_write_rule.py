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


def test_both_axes_split_where_both_hold_a_large_share():
    assert measure.split_axes(1.0, 0.2) == [1]
    assert measure.split_axes(0.2, 1.0) == [2]
    assert measure.split_axes(1.0, 0.5) == [1, 2]
    assert measure.split_axes(0.5, 1.0) == [2, 1]
    assert measure.split_axes(1.0, 0.49) == [1]
    assert measure.split_axes(0.49, 1.0) == [2]


def misses(rows, columns, miss):
    return {(x, y): miss(x, y) for x in rows for y in columns}


def test_a_bend_along_one_axis_misses_down_its_row_or_column():
    # a column interval that misses in every row is a bend along index_2, and a row that misses in every
    # column one along index_1
    along_2 = misses((0.5, 1.5, 2.5), (0.5, 1.5), lambda x, y: 2.0 if y == 0.5 else 0.1)
    shares = measure.axis_shares(along_2, 1.5, 0.5)
    assert shares[1] > 2 * shares[0] and measure.split_axes(*shares) == [2]
    along_1 = misses((0.5, 1.5), (0.5, 1.5, 2.5), lambda x, y: 2.0 if x == 0.5 else 0.1)
    shares = measure.axis_shares(along_1, 0.5, 1.5)
    assert shares[0] > 2 * shares[1] and measure.split_axes(*shares) == [1]


def test_a_lone_miss_splits_both_axes():
    lone = misses((0.5, 1.5, 2.5), (0.5, 1.5, 2.5), lambda x, y: 3.0 if (x, y) == (1.5, 1.5) else 0.0)
    assert measure.axis_shares(lone, 1.5, 1.5) == (0.0, 0.0)
    assert measure.split_axes(*measure.axis_shares(lone, 1.5, 1.5)) == [1, 2]
    assert measure.axis_shares({(0.5, 0.5): -2.0}, 0.5, 0.5) == (2.0, 2.0)


def test_a_midpoint_outside_the_grid_fails():
    with pytest.raises(ValueError):
        measure.axis_shares(misses((0.5,), (0.5,), lambda x, y: 1.0), 1.5, 0.5)
    with pytest.raises(ValueError):
        measure.axis_shares({}, 0.5, 0.5)
