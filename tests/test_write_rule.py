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

def prescan(function, index):
    """Seven pre-scan points along each axis through the middle of the other, as constraint_tables takes them."""
    slews = [index[0] * (index[-1] / index[0]) ** (k / 6) for k in range(7)]
    middle = slews[3]
    return {1: (slews, [function(s, middle) for s in slews]), 2: (slews, [function(middle, s) for s in slews])}


def synthetic(functions, index=(1.0, 4.0, 16.0), noise=None, curves=None):
    """One table whose side states are the given surfaces, and an evaluator that stands in for the searches.
    noise maps (point, shift) to an error added to every side state there."""
    spec = dict(pin="D", kind="setup", edge="rise", states=[dict(SI=s) for s in range(len(functions))])
    tables = {"D_setup_rise": dict(spec=spec, index_1=list(index), index_2=list(index),
                                   seed=lambda rs, cs, s: 0.0, curves=curves or prescan(functions[0], index))}
    calls = []

    def evaluate(stage, prefix, tables, shift):
        found = {}
        for name, table in tables.items():
            for point in table["wanted"]:
                error = (noise or {}).get((point, shift), 0.0)
                found.setdefault(name, {})[point] = dict(
                    states=[functions[state["SI"]](*point) + error for state in table["spec"]["states"]],
                    steps=[7] * len(table["spec"]["states"]))
        calls.append(stage)
        return found

    return tables, evaluate, calls


def bend(miss):
    """A surface that follows the logarithm of index_1 and is straight along index_2, like setup against a
    transition, whose midpoints miss by the given amount on the 3 by 3 grid."""
    return lambda x, y: miss / math.log(5 / 4) * math.log(x) + 3e-12 * y


def test_a_smooth_table_missing_40_ps_is_written_at_13_points():
    tables, evaluate, calls = synthetic([bend(40e-12)])
    measure.grow(tables, evaluate)
    table = tables["D_setup_rise"]
    assert len(table["index_1"]) == 13 and len(table["index_2"]) == 3
    assert [r["size"] for r in table["rounds"]] == [[3, 3], [13, 3]]
    assert table["index_1"][1] == pytest.approx(4 ** (1 / 6)) and table["index_1"][6] == 4.0
    assert table["rounds"][-1]["worst_midpoint"] == pytest.approx(1.19e-12, abs=0.01e-12)
    assert measure.write_rule(table)[0]
    assert calls == ["constraint0", "edges0", "repeats0", "constraint1", "edges1"]


def test_a_smooth_table_missing_80_ps_is_left_out_after_its_first_round():
    tables, evaluate, calls = synthetic([bend(80e-12)])
    measure.grow(tables, evaluate)
    table = tables["D_setup_rise"]
    assert len(table["rounds"]) == 1 and table["index_1"] == [1.0, 4.0, 16.0]
    assert table["rounds"][0]["stopped"] == "index_1 needs 16 intervals, more than 14"
    assert measure.write_rule(table) == (False, pytest.approx(80e-12))
    assert calls == ["constraint0", "edges0", "repeats0"]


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
    assert measure.growth.parts_needed(1.51e-12) == 2
    assert measure.growth.parts_needed(6.0e-12) == 2
    assert measure.growth.parts_needed(6.01e-12) == 3
    assert measure.growth.parts_needed(40e-12) == 6


def test_a_split_that_gained_less_than_half_of_k_squared_takes_k_from_its_gain():
    parts_needed = measure.growth.parts_needed
    assert parts_needed(10.0e-12, 4.5, 3) == 3
    assert parts_needed(10.0e-12, 4.49, 3) == 5
    assert parts_needed(4e-12, 3.0, 3) == 3
    assert parts_needed(12e-12, 1.0, 3) == math.inf
    assert parts_needed(13e-12, 12 / 13, 3) == math.inf


# EDGE MIDPOINTS

def log_surface(a, b):
    return lambda x, y: a * math.log(x) + b * math.log(y)


@pytest.mark.parametrize("signs", [(1, -1), (-1, 1)])
def test_shares_that_cancel_at_the_centre_are_flagged_by_an_edge_midpoint(signs):
    scale = 8e-12 / math.log(5 / 4)
    tables, evaluate, _ = synthetic([log_surface(signs[0] * scale, signs[1] * scale)])
    measure.grow(tables, evaluate)
    table = tables["D_setup_rise"]
    first = table["rounds"][0]
    centre = tables["D_setup_rise"]["entries"][(2.5, 2.5)]["states"][0]
    bilinear = sum(log_surface(signs[0] * scale, signs[1] * scale)(x, y) for x in (1.0, 4.0) for y in (1.0, 4.0)) / 4
    assert abs(bilinear - centre) < 1e-18
    assert first["worst_midpoint"] == pytest.approx(8e-12)
    assert first["worst_interval"]["miss"] == pytest.approx(8e-12)
    assert len(table["index_1"]) > 3 and len(table["index_2"]) > 3
    assert measure.write_rule(table)[0]


@pytest.mark.parametrize("signs", [(1, 1), (-1, -1)])
def test_shares_of_one_sign_grow_the_table_alike(signs):
    scale = 8e-12 / math.log(5 / 4)
    tables, evaluate, _ = synthetic([log_surface(signs[0] * scale, signs[1] * scale)])
    measure.grow(tables, evaluate)
    table = tables["D_setup_rise"]
    assert table["rounds"][0]["worst_midpoint"] == pytest.approx(16e-12)
    assert table["index_1"] == pytest.approx(table["index_2"])
    assert len(table["index_1"]) > 3 and measure.write_rule(table)[0]


def test_an_interval_misses_on_its_worst_line():
    table = dict(index_1=[1.0, 3.0], index_2=[1.0, 3.0, 5.0], spec=dict(states=[{}]),
                 entries={p: dict(states=[0.0]) for p in [(x, y) for x in (1.0, 2.0, 3.0) for y in (1.0, 2.0, 3.0, 4.0, 5.0)]})
    table["entries"][(2.0, 3.0)]["states"] = [-2e-12]
    table["entries"][(2.0, 4.0)]["states"] = [1e-12]
    found = measure.growth.interval_misses(table)
    assert found[1][(1.0, 3.0)] == {1.0: 0.0, 3.0: pytest.approx(2e-12), 5.0: 0.0, 2.0: 0.0, 4.0: pytest.approx(-1e-12)}
    needs = measure.growth.interval_needs(dict(table, origins={1: {}, 2: {}}), found, {}, {})
    assert needs[1] == {0: dict(parts=2, miss=pytest.approx(2e-12), line=3.0, gain=None,
                                total=pytest.approx(2e-12))}


def test_a_centre_past_the_bound_splits_by_the_sum_of_its_shares():
    scale = 1.2e-12 / math.log(5 / 4)
    tables, evaluate, _ = synthetic([log_surface(scale, scale)])
    measure.grow(tables, evaluate)
    table = tables["D_setup_rise"]
    first = table["rounds"][0]
    assert first["worst_midpoint"] == pytest.approx(2.4e-12)
    assert first["worst_interval"]["miss"] == pytest.approx(1.2e-12)
    assert first["worst_interval"]["total"] == pytest.approx(2.4e-12)
    assert len(table["index_1"]) == 5 and len(table["index_2"]) == 5
    assert measure.write_rule(table)[0]


@pytest.mark.parametrize("shares", [(0.7e-12, 0.1e-12), (0.1e-12, 0.7e-12)], ids=["index_1", "index_2"])
def test_a_centre_past_the_bound_whose_shares_sum_within_it_still_splits(shares):
    table = dict(index_1=[1.0, 4.0, 16.0], index_2=[1.0, 4.0, 16.0], origins={1: {}, 2: {}})
    centre = (2.5, 10.0)
    found = {1: {(1.0, 4.0): {10.0: shares[0]}}, 2: {(4.0, 16.0): {2.5: shares[1]}}}
    needs = measure.growth.interval_needs(table, found, {}, {centre: 1.6e-12})
    axis = 1 if shares[0] > shares[1] else 2
    assert needs[axis] == {0 if axis == 1 else 1: dict(parts=2, miss=max(shares), line=centre[2 - axis], gain=None,
                                                        total=pytest.approx(0.8e-12))}
    assert needs[3 - axis] == {}


def test_the_larger_share_splits_and_the_other_only_past_half_the_rule():
    half = measure.MIDPOINT_BOUND / 2
    split_axes = measure.growth.split_axes
    assert split_axes(2e-12, 0.2e-12) == [1]
    assert split_axes(0.2e-12, 2e-12) == [2]
    assert split_axes(2e-12, -1.01 * half) == [1, 2]
    assert split_axes(-1.01 * half, 2e-12) == [2, 1]
    assert split_axes(2e-12, 0.99 * half) == [1]
    assert split_axes(0.99 * half, -2e-12) == [2]


def test_a_missing_edge_midpoint_or_side_state_fails():
    table = dict(index_1=[1.0, 3.0], index_2=[1.0, 3.0], spec=dict(states=[{}]),
                 entries={p: dict(states=[0.0]) for p in [(x, y) for x in (1.0, 2.0, 3.0) for y in (1.0, 2.0, 3.0)]})
    del table["entries"][(1.0, 2.0)]
    with pytest.raises(ValueError):
        measure.growth.interval_misses(table)
    table["entries"][(1.0, 2.0)] = dict(states=[0.0])
    table["spec"]["states"] = [{}, {}]
    with pytest.raises(ValueError):
        measure.growth.interval_misses(table)


# SPACING

LOW, HIGH = 10.4e-12, 457e-12


def test_a_logarithmic_curve_takes_parts_of_equal_ratio():
    points, gain = measure.growth.spacing(math.log, LOW, HIGH, 3)
    assert points == pytest.approx([LOW * (HIGH / LOW) ** (1 / 3), LOW * (HIGH / LOW) ** (2 / 3)])
    assert gain == pytest.approx(6.54, abs=0.01)
    widths = [LOW + (HIGH - LOW) / 3, LOW + 2 * (HIGH - LOW) / 3]
    whole = measure.growth.curve_miss(math.log, LOW, HIGH)
    assert whole / measure.growth.curve_miss(math.log, LOW, widths[0]) == pytest.approx(1.66, abs=0.01)


def test_a_power_curve_takes_parts_of_equal_width():
    square = lambda s: (s / 1e-12) ** 2
    points, gain = measure.growth.spacing(square, LOW, HIGH, 3)
    assert points == pytest.approx([LOW + (HIGH - LOW) / 3, LOW + 2 * (HIGH - LOW) / 3])
    assert gain == pytest.approx(9.0)


def test_the_spacing_follows_the_prescan_spline_of_each_shape():
    slews = [LOW * (HIGH / LOW) ** (k / 6) for k in range(7)]
    for shape, ratio in ((math.log, True), (lambda s: (s / 1e-12) ** 2, False)):
        curve = measure.growth.spline(slews, [shape(s) for s in slews])
        points, _ = measure.growth.spacing(curve, LOW, HIGH, 3)
        expected = LOW * (HIGH / LOW) ** (1 / 3) if ratio else LOW + (HIGH - LOW) / 3
        assert points[0] == pytest.approx(expected)


def test_an_even_split_of_equal_width_lands_on_the_midpoint_exactly():
    points, _ = measure.growth.spacing(lambda s: (s / 1e-12) ** 2, 0.1, 0.7, 6)
    assert points[2] == (0.1 + 0.7) / 2


def test_a_span_through_zero_is_refused():
    with pytest.raises(ValueError):
        measure.growth.spacing(math.log, 0.0, 1.0, 2)


# GAINS

def split_table(after_on_line, after_elsewhere, predicted=9.0):
    """One index_1 interval 1 to 4 split into three parts, which missed by 9 ps on line 10 before the split."""
    parts = [(1.0, 2.0), (2.0, 3.0), (3.0, 4.0)]
    origins = {1: {part: dict(parent=(1.0, 4.0), line=10.0, miss=9e-12, parts=3, predicted=predicted)
                   for part in parts}, 2: {}}
    found = {1: {part: {10.0: after_on_line, 20.0: after_elsewhere} for part in parts}, 2: {}}
    return dict(index_1=[1.0, 2.0, 3.0, 4.0], index_2=[10.0, 20.0], origins=origins), found


def test_a_gain_is_read_on_the_line_where_the_interval_missed():
    table, found = split_table(1e-12, 6e-12)
    gains = measure.growth.measured_gains(table, found)
    assert gains == {(1, (1.0, 4.0)): pytest.approx(9.0)}
    needs = measure.growth.interval_needs(table, found, gains, {})
    assert {k: n["parts"] for k, n in needs[1].items()} == {0: 2, 1: 2, 2: 2}


def test_a_poor_gain_on_its_own_line_takes_parts_from_the_gain():
    table, found = split_table(6e-12, 1e-12)
    gains = measure.growth.measured_gains(table, found)
    assert gains == {(1, (1.0, 4.0)): pytest.approx(1.5)}
    needs = measure.growth.interval_needs(table, found, gains, {})
    assert {n["parts"] for n in needs[1].values()} == {measure.growth.parts_needed(6e-12, 1.5, 3)}


def test_a_poor_gain_that_the_prescan_foresaw_keeps_the_square_root_rule():
    table, found = split_table(6e-12, 1e-12, predicted=1.66)
    gains = measure.growth.measured_gains(table, found)
    needs = measure.growth.interval_needs(table, found, gains, {})
    assert {n["parts"] for n in needs[1].values()} == {2}


def test_no_gain_is_read_where_a_part_lacks_the_line():
    table, found = split_table(1e-12, 6e-12)
    del found[1][(2.0, 3.0)][10.0]
    assert measure.growth.measured_gains(table, found) == {}


def step_surface(x, y):
    return (10e-12 if x > 2.2 else 0.0) + 1e-12 * y


def test_a_step_the_prescan_missed_stops_the_table_on_its_gain():
    straight = {1: ([1.0, 16.0 ** (1 / 6), 16.0 ** (2 / 6), 4.0, 16.0 ** (4 / 6), 16.0 ** (5 / 6), 16.0],
                    [0.0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12])}
    straight[2] = straight[1]
    tables, evaluate, _ = synthetic([step_surface], curves=straight)
    measure.grow(tables, evaluate)
    table = tables["D_setup_rise"]
    assert not measure.write_rule(table)[0]
    assert [r["size"] for r in table["rounds"]] == [[3, 3], [4, 3]]
    assert table["rounds"][-1]["stopped"] == "index_1 needs infinitely many intervals, more than 14"
    assert table["rounds"][-1]["worst_interval"]["gain"] == pytest.approx(1.0)


# REPEATS

def flat(x, y):
    return 1e-12 * x + 2e-12 * y


@pytest.mark.parametrize("point", [(2.5, 2.5), (2.5, 4.0), (4.0, 10.0)])
def test_a_midpoint_that_misses_once_passes_on_its_repeat(point):
    tables, evaluate, calls = synthetic([flat], noise={(point, 0.0): 2.5e-12, (point, 0.5): -1e-12})
    measure.grow(tables, evaluate)
    table = tables["D_setup_rise"]
    assert calls == ["constraint0", "edges0", "repeats0"]
    assert table["rounds"] == [dict(size=[3, 3], worst_midpoint=pytest.approx(0.75e-12), misses=0, repeats=1)]
    assert table["entries"][point]["repeat"] == [pytest.approx(flat(*point) - 1e-12)]
    assert measure.write_rule(table)[0]


def test_a_midpoint_that_misses_on_both_searches_splits_its_interval():
    point = (2.5, 4.0)
    tables, evaluate, calls = synthetic([flat], noise={(point, 0.0): 2.5e-12, (point, 0.5): 2.5e-12})
    measure.grow(tables, evaluate)
    table = tables["D_setup_rise"]
    first = table["rounds"][0]
    assert first["worst_midpoint"] == pytest.approx(2.5e-12) and first["misses"] == 1 and first["repeats"] == 1
    assert first["worst_interval"]["axis"] == 1 and first["worst_interval"]["line"] == 4.0
    assert len(table["index_1"]) == 4 and table["index_2"] == [1.0, 4.0, 16.0]


def test_a_repeat_that_returns_another_point_fails():
    tables, evaluate, _ = synthetic([flat], noise={((2.5, 2.5), 0.0): 2.5e-12})

    def short(stage, prefix, tables, shift):
        found = evaluate(stage, prefix, tables, shift)
        if shift:
            found["D_setup_rise"].popitem()
        return found

    with pytest.raises(ValueError, match="searched 0 points of the 1 wanted"):
        measure.grow(tables, short)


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


def both_edges(rise, fall, fall_first=False):
    """The rise and fall tables of one setup arc, each with its own side-state surfaces, and one evaluator."""
    tables, evaluate, calls = synthetic(rise)
    fall_tables, fall_evaluate, _ = synthetic(fall)
    table = fall_tables.pop("D_setup_rise")
    table["spec"] = dict(table["spec"], edge="fall")
    tables["D_setup_fall"] = table
    if fall_first:
        tables = {"D_setup_fall": tables["D_setup_fall"], "D_setup_rise": tables["D_setup_rise"]}

    def evaluate_both(stage, prefix, tables, shift):
        rises = {n: t for n, t in tables.items() if t["spec"]["edge"] == "rise"}
        falls = {n: t for n, t in tables.items() if t["spec"]["edge"] == "fall"}
        return {**evaluate(stage, prefix, rises, shift), **fall_evaluate(stage, prefix, falls, shift)}

    return tables, evaluate_both, calls


def curved_below(x, y):
    """A state that is always the smaller, and curved enough that a 3 by 3 table of it alone misses."""
    return -60e-12 + 8e-12 * math.log(x) ** 2


@pytest.mark.parametrize("fall_first", [False, True], ids=["rise_first", "fall_first"])
def test_the_other_edge_splits_with_an_edge_whose_states_cross(fall_first):
    tables, evaluate, _ = both_edges(crossing(1), [lambda x, y: 2e-12 * x, curved_below], fall_first)
    measure.grow(tables, evaluate)
    assert sorted(tables) == ["D_setup_fall_SI0", "D_setup_fall_SI1", "D_setup_rise_SI0", "D_setup_rise_SI1"]
    below = tables["D_setup_fall_SI1"]
    assert below["when"] == "SI" and measure.write_rule(below)[0]
    assert below["entries"][(16.0, 1.0)]["states"] == [pytest.approx(curved_below(16.0, 1.0))]
    assert len(below["index_1"]) > 3 and len(tables["D_setup_fall_SI0"]["index_1"]) == 3


def test_one_state_always_larger_on_both_edges_stays_whole():
    above = [lambda x, y: 5e-12 + x * 1e-12, lambda x, y: x * 1e-12]
    tables, evaluate, _ = both_edges(above, above[::-1])
    measure.grow(tables, evaluate)
    assert sorted(tables) == ["D_setup_fall", "D_setup_rise"]


def test_an_arc_split_outside_the_growth_splits_from_the_first_round():
    tables, evaluate, calls = synthetic([lambda x, y: 2e-12 * x, curved_below])
    measure.grow(tables, evaluate, split={("D", "setup")})
    assert sorted(tables) == ["D_setup_rise_SI0", "D_setup_rise_SI1"]
    assert tables["D_setup_rise_SI1"]["rounds"][0]["size"] == [3, 3]
    assert tables["D_setup_rise_SI1"]["rounds"][0]["worst_midpoint"] > measure.MIDPOINT_BOUND
    assert all(measure.write_rule(table)[0] for table in tables.values())


def test_an_arc_split_outside_names_its_own_pin_and_kind():
    tables, evaluate, _ = synthetic([lambda x, y: 2e-12 * x, curved_below])
    measure.grow(tables, evaluate, split={("D", "hold"), ("SI", "setup")})
    assert list(tables) == ["D_setup_rise"]


def done_and_crossing():
    """A fall table judged and done, whole, beside a rise table whose states cross."""
    states = [dict(SI=0), dict(SI=1)]
    points = [(x, y) for x in (1.0, 4.0) for y in (1.0, 4.0)]
    fall = dict(spec=dict(pin="D", kind="setup", edge="fall", states=states), index_1=[1.0, 4.0],
                index_2=[1.0, 4.0], seed=lambda rs, cs, s: 0.0, done=True, rounds=[dict(worst_midpoint=0.0)],
                entries={p: dict(states=[2e-12, 1e-12], steps=[7, 9], repeat=[2e-12, 1.5e-12]) for p in points})
    rise = dict(spec=dict(pin="D", kind="setup", edge="rise", states=states), index_1=[1.0, 4.0],
                index_2=[1.0, 4.0], seed=lambda rs, cs, s: 0.0, rounds=[],
                entries={p: dict(states=[p[0] * 1e-12, p[1] * 1e-12], steps=[7, 7]) for p in points})
    return fall, rise


@pytest.mark.parametrize("fall_first", [False, True], ids=["rise_first", "fall_first"])
def test_a_done_table_splits_and_is_judged_again_when_its_other_edge_crosses(fall_first):
    fall, rise = done_and_crossing()
    tables = {"D_setup_fall": fall, "D_setup_rise": rise} if fall_first else {"D_setup_rise": rise,
                                                                               "D_setup_fall": fall}
    measure.growth.separate_side_states(tables)
    assert sorted(tables) == ["D_setup_fall_SI0", "D_setup_fall_SI1", "D_setup_rise_SI0", "D_setup_rise_SI1"]
    low = tables["D_setup_fall_SI1"]
    assert not low["done"] and low["rounds"] == [dict(worst_midpoint=0.0)]
    assert low["entries"][(1.0, 1.0)] == dict(states=[1e-12], steps=[9], repeat=[1.5e-12])


def test_a_done_table_beside_a_done_crossing_stays_as_it_is():
    fall, rise = done_and_crossing()
    rise["done"] = True
    tables = {"D_setup_fall": fall, "D_setup_rise": rise}
    measure.growth.separate_side_states(tables)
    assert sorted(tables) == ["D_setup_fall", "D_setup_rise"]


def test_a_rebuilt_edge_splits_where_the_committed_other_edge_is_split():
    committed = {"D_setup_rise_SI0": dict(pin="D", kind="setup", edge="rise", when="!SI"),
                 "D_setup_fall": dict(pin="D", kind="setup", edge="fall"),
                 "SE_hold_rise_D0": dict(pin="SE", kind="hold", edge="rise", when="!D"),
                 "SE_hold_fall_D0": dict(pin="SE", kind="hold", edge="fall", when="!D")}
    assert study.split_arcs(committed, ["D_setup_fall"]) == {("D", "setup"), ("SE", "hold")}
    assert study.split_arcs(committed, ["D_setup_rise", "SE_hold_fall"]) == {("SE", "hold")}
    assert study.split_arcs(committed, ["SE_hold_rise", "SE_hold_fall", "D_setup_rise"]) == set()


def test_leaders_name_the_state_that_stands_clear():
    entries = [dict(states=[1e-12, 0.0]), dict(states=[0.0, 1e-12]), dict(states=[0.1e-12, 0.0])]
    assert measure.growth.leaders(entries) == {0, 1, None}
    assert measure.growth.leaders(entries[::-1]) == {0, 1, None}


def test_a_left_out_table_is_described_by_its_worst_interval_and_gain():
    tables, evaluate, _ = synthetic([step_surface], curves=None)
    straight = {1: ([1.0, 16.0 ** (1 / 6), 16.0 ** (2 / 6), 4.0, 16.0 ** (4 / 6), 16.0 ** (5 / 6), 16.0],
                    [0.0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12])}
    tables["D_setup_rise"]["curves"] = {1: straight[1], 2: straight[1]}
    measure.grow(tables, evaluate)
    text = measure.growth.describe(tables["D_setup_rise"])
    assert text.startswith("its worst final midpoint misses by 5.00 ps against the 1.5 ps write rule after 2 rounds "
                           "at 4 by 3 points")
    assert "its last split gained 1.00 on that line" in text
    assert text.endswith("growth stopped because index_1 needs infinitely many intervals, more than 14")


def test_a_table_stopped_at_its_centres_says_no_interval_was_judged():
    tables, evaluate, _ = synthetic([bend(6.5e-9)])
    measure.grow(tables, evaluate)
    text = measure.growth.describe(tables["D_setup_rise"])
    assert "no interval was judged on its own" in text
    assert text.endswith("growth stopped because the worst midpoint needs 66 parts in one interval, more than either "
                         "axis has room for")


# CONDITIONS

def timing(kind, tables, when=None):
    found = dict(pin="D", related_pin="CLK", timing_type=kind, tables={name: {} for name in tables})
    if when:
        found["when"] = when
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_an_unconditional_table_beside_conditional_ones_is_left_out(order):
    groups = [timing("hold_rising", ["fall_constraint"]), timing("hold_rising", ["rise_constraint"], "!SI"),
              timing("hold_rising", ["rise_constraint"], "SI"), timing("setup_rising", ["rise_constraint",
                                                                                        "fall_constraint"])]
    rec = dict(cell="ulv_sdff_1", timing=groups[::order])
    key = ("ulv_sdff_1", "D", "CLK", "hold_rising", "fall_constraint")
    verdicts = [dict(key=key, worst=dict(error=1.2e-3, limit=3e-3))]
    rows = study.unconditional_beside_conditional(rec, verdicts)
    assert [tuple(r["key"]) for r in rows] == [key] and rows[0]["error"] == 1.2e-3
    assert sorted((t["timing_type"], t.get("when", "")) for t in rec["timing"]) == [
        ("hold_rising", "!SI"), ("hold_rising", "SI"), ("setup_rising", "")]


def test_a_table_taken_out_without_a_gate_result_fails():
    rec = dict(cell="ulv_sdff_1", timing=[timing("hold_rising", ["fall_constraint"]),
                                          timing("hold_rising", ["rise_constraint"], "SI")])
    with pytest.raises(RunError, match="no gate result"):
        study.unconditional_beside_conditional(rec, [])
