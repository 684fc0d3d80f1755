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

def synthetic(functions, index=(1.0, 4.0, 16.0)):
    """One table whose side states are the given surfaces, and an evaluator that stands in for the searches."""
    spec = dict(pin="D", kind="setup", edge="rise", states=[dict(SI=s) for s in range(len(functions))])
    tables = {"D_setup_rise": dict(spec=spec, index_1=list(index), index_2=list(index),
                                   seed=lambda rs, cs, s: 0.0)}
    calls = []

    def evaluate(stage, prefix, tables):
        wanted = False
        for table in tables.values():
            for point in table["wanted"]:
                wanted = True
                entry = table["entries"].setdefault(point, dict(states=[], steps=[]))
                for state in table["spec"]["states"]:
                    entry["states"].append(functions[state["SI"]](*point))
                    entry["steps"].append(7)
        if wanted:
            calls.append(stage)
        return wanted

    return tables, evaluate, calls


def bend(miss):
    """A surface that follows the logarithm of index_1 and is straight along index_2, like setup against a
    transition, whose midpoints miss by the given amount on the 3 by 3 grid."""
    return lambda x, y: miss / math.log(5 / 4) * math.log(x) + 3e-12 * y


def test_a_smooth_table_missing_40_ps_is_written_at_13_points():
    tables, evaluate, _ = synthetic([bend(40e-12)])
    measure.grow(tables, evaluate)
    table = tables["D_setup_rise"]
    assert len(table["index_1"]) == 13 and len(table["index_2"]) == 3
    assert [r["size"] for r in table["rounds"]] == [[3, 3], [13, 3]]
    assert table["index_1"][1] == pytest.approx(4 ** (1 / 6)) and table["index_1"][6] == 4.0
    assert table["rounds"][-1]["worst_midpoint"] == pytest.approx(1.19e-12, abs=0.01e-12)
    assert measure.write_rule(table)[0]


def test_a_smooth_table_missing_80_ps_is_left_out_after_its_first_round():
    tables, evaluate, calls = synthetic([bend(80e-12)])
    measure.grow(tables, evaluate)
    table = tables["D_setup_rise"]
    assert len(table["rounds"]) == 1 and table["index_1"] == [1.0, 4.0, 16.0]
    assert table["rounds"][0]["stopped"] == "index_1 needs 16 intervals, more than 14"
    assert measure.write_rule(table) == (False, pytest.approx(80e-12))
    assert calls == ["constraint0", "edges0"]


def test_a_miss_no_interval_can_close_stops_before_the_edge_searches():
    tables, evaluate, calls = synthetic([bend(6.5e-9)])
    measure.grow(tables, evaluate)
    table = tables["D_setup_rise"]
    assert calls == ["constraint0"] and len(table["entries"]) == 13
    assert table["rounds"][0]["stopped"] == ("the worst midpoint needs 66 parts in one interval, more than either "
                                            "axis has room for")
    assert not measure.write_rule(table)[0]


@pytest.mark.parametrize("miss, searched", [(253.5e-12, True), (253.6e-12, False)])
def test_the_early_stop_lies_at_thirteen_parts(miss, searched):
    tables, evaluate, calls = synthetic([bend(miss)])
    measure.grow(tables, evaluate)
    assert ("edges0" in calls) == searched


def test_the_early_stop_needs_both_axes_short_of_room():
    along_2 = bend(40e-12)
    tables, evaluate, calls = synthetic([lambda x, y: along_2(y, x)])
    tables["D_setup_rise"]["index_1"] = [4.0 ** (k / 6) for k in range(13)]
    measure.grow(tables, evaluate)
    assert "edges0" in calls and len(tables["D_setup_rise"]["index_2"]) == 13


@pytest.mark.parametrize("miss, grown", [(73.4e-12, True), (73.6e-12, False)])
def test_the_stopping_line_lies_at_seven_parts_an_interval(miss, grown):
    tables, evaluate, _ = synthetic([bend(miss)])
    measure.grow(tables, evaluate)
    first = tables["D_setup_rise"]["rounds"][0]
    assert ("stopped" not in first) == grown
    assert tables["D_setup_rise"]["rounds"][-1]["size"][0] == (15 if grown else 3)


def test_parts_follow_the_square_root_of_the_miss():
    assert measure.parts_needed(1.51e-12) == 2
    assert measure.parts_needed(6.0e-12) == 2
    assert measure.parts_needed(6.01e-12) == 3
    assert measure.parts_needed(40e-12) == 6


def test_a_split_that_gained_less_than_half_of_k_squared_takes_k_from_its_gain():
    assert measure.parts_needed(10.0e-12, 4.5, 3) == 3
    assert measure.parts_needed(10.0e-12, 4.49, 3) == 5
    assert measure.parts_needed(4e-12, 3.0, 3) == 3
    assert measure.parts_needed(12e-12, 1.0, 3) == math.inf
    assert measure.parts_needed(13e-12, 12 / 13, 3) == math.inf


@pytest.mark.parametrize("along, axis_1", [((0.8e-12, 2.2e-12), (2, 0.8e-12)), ((4e-12, 0.2e-12), (6, 4e-12)),
                                            ((6.5e-12, 0.2e-12), (math.inf, 6.5e-12))])
def test_the_gain_compares_one_axis_share_before_and_after(monkeypatch, along, axis_1):
    table = dict(index_1=[1.0, 2.0, 4.0], index_2=[1.0, 4.0], origins={1: {(1.0, 2.0): (6e-12, 2)}, 2: {}},
                 missed=[(1.5, 2.5, 3e-12)])
    monkeypatch.setattr(measure, "edge_shares", lambda table, x, y: along)
    needs = measure.interval_needs(table)
    assert needs[1] == {0: axis_1}
    if along[1] > measure.MIDPOINT_BOUND / 2:
        assert needs[2] == {0: (2, along[1])}


def test_no_gain_is_measured_on_a_share_within_the_rule_before_its_split(monkeypatch):
    table = dict(index_1=[1.0, 2.0, 4.0], index_2=[1.0, 4.0], origins={1: {(1.0, 2.0): (1.5e-12, 2)}, 2: {}},
                 missed=[(1.5, 2.5, 3e-12)])
    monkeypatch.setattr(measure, "edge_shares", lambda table, x, y: (3e-12, 0.0))
    assert measure.interval_needs(table)[1] == {0: (2, 3e-12)}
    table["origins"][1][(1.0, 2.0)] = (1.51e-12, 2)
    assert measure.interval_needs(table)[1] == {0: (math.inf, 3e-12)}


def test_an_interval_that_gains_nothing_stops_the_table():
    step = lambda x, y: (10e-12 if x > 2.2 else 0.0) + 1e-12 * y
    tables, evaluate, _ = synthetic([step])
    measure.grow(tables, evaluate)
    table = tables["D_setup_rise"]
    assert not measure.write_rule(table)[0]
    assert [r["size"] for r in table["rounds"]] == [[3, 3], [4, 3]]
    assert table["rounds"][-1]["stopped"] == "index_1 needs inf intervals, more than 14"


# SIDE STATES

def crossing(lead):
    """Two planes that cross along the diagonal, so the larger side state swaps inside the table."""
    return [lambda x, y: 10e-12 * (x - y) * lead, lambda x, y: 10e-12 * (y - x) * lead]


def test_a_table_whose_larger_state_changes_splits_by_state():
    tables, evaluate, _ = synthetic(crossing(1))
    measure.grow(tables, evaluate)
    assert sorted(tables) == ["D_setup_rise_SI0", "D_setup_rise_SI1"]
    assert [tables[n]["when"] for n in sorted(tables)] == ["!SI", "SI"]
    for table in tables.values():
        assert len(table["spec"]["states"]) == 1 and measure.write_rule(table)[0]
        assert all(len(e["states"]) == 1 == len(e["steps"]) for e in table["entries"].values())
    low = tables["D_setup_rise_SI0"]["entries"][(16.0, 1.0)]["states"]
    assert low == [pytest.approx(150e-12)]


def test_states_apart_by_no_more_than_a_search_step_stay_one_table():
    near = [lambda x, y: 2e-12 * x, lambda x, y: 2e-12 * x + 0.2e-12 * (y - 8.5) / 7.5]
    tables, evaluate, _ = synthetic(near)
    measure.grow(tables, evaluate)
    assert list(tables) == ["D_setup_rise"] and "when" not in tables["D_setup_rise"]


def test_one_state_always_larger_stays_one_table_in_either_order():
    above = [lambda x, y: 5e-12 + x * 1e-12, lambda x, y: x * 1e-12]
    for functions in (above, above[::-1]):
        tables, evaluate, _ = synthetic(functions)
        measure.grow(tables, evaluate)
        assert list(tables) == ["D_setup_rise"]
        assert tables["D_setup_rise"]["rounds"][-1]["worst_midpoint"] == pytest.approx(0.0, abs=1e-24)


def test_leaders_name_the_state_that_stands_clear():
    entries = [dict(states=[1e-12, 0.0]), dict(states=[0.0, 1e-12]), dict(states=[0.1e-12, 0.0])]
    assert measure.leaders(entries) == {0, 1, None}
    assert measure.leaders(entries[::-1]) == {0, 1, None}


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


def test_a_split_keeps_equal_ratios_and_refuses_a_span_through_zero():
    table = dict(index_1=[1.0, 8.0, 27.0], index_2=[1.0, 2.0], origins={1: {}, 2: {}})
    measure.split_interval(table, 1, 0, 3, 4e-12)
    assert table["index_1"] == [1.0, pytest.approx(2.0), pytest.approx(4.0), 8.0, 27.0]
    assert table["origins"][1][(table["index_1"][1], table["index_1"][2])] == (4e-12, 3)
    with pytest.raises(ValueError):
        measure.split_interval(dict(index_1=[0.0, 1.0], origins={1: {}}), 1, 0, 2, 4e-12)
