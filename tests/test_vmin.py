import math

import pytest

from ifclockstudy import cells, corners, function, runner, vmin
from ifclockstudy.function import (FUNCTIONAL, LEVEL, REVERSE, REVERSE_MARGIN, SLIP, WEAK_WRITE, WRITE)
from ifclockstudy.spiceout import RunError

VDD = 0.6
EPS = 1e-6
VMIN = vmin.VMIN


# SEARCH

def stand_in(threshold, calls=None, passes_below=(), margins=None, unjudged_below=None):
    """A cell that fails functionally below threshold (except at passes_below), and whose margins fire at the
    supplies their predicate gives. Below unjudged_below no margin can be judged."""
    margins = margins or {}

    def judge(supplies):
        if calls is not None:
            calls.append(list(supplies))
        found = {}
        for v in supplies:
            verdicts = {VMIN: not (v >= threshold - 1e-9 or v in passes_below)}
            for name, fires in margins.items():
                skipped = unjudged_below is not None and v < unjudged_below - 1e-9
                verdicts[name] = None if skipped else fires(v)
            found[v] = verdicts
        return found
    return judge


def limits_of(found):
    return {name: (value["limit"], value["below"]) for name, value in found.items()}


def test_a_cell_that_passes_at_the_floor_fails_the_stage():
    with pytest.raises(vmin.FloorPass, match="0.15 V, the floor of the grid"):
        vmin.search(stand_in(0.10))


def test_a_cell_that_fails_at_the_top_fails_the_stage():
    with pytest.raises(RunError, match="fails at 1.80 V"):
        vmin.search(stand_in(2.0))


@pytest.mark.parametrize("batch", [1, 2, 3])
def test_bisection_ends_within_10_mV_between_a_simulated_pass_and_fail(batch):
    found, outcomes = vmin.search(stand_in(0.237), batch=batch)
    assert limits_of(found)[VMIN] == (0.24, 0.23)
    assert not outcomes[0.24][VMIN] and outcomes[0.23][VMIN]


def test_the_grid_below_the_first_failure_runs_beside_the_first_bisection_step():
    calls = []
    vmin.search(stand_in(0.237, calls=calls))
    assert calls[-3] == [0.22, 0.15]
    simulated = {v for call in calls for v in call}
    assert {0.20, 0.15} <= simulated


def test_a_pass_below_the_first_failure_does_not_move_vmin():
    found, outcomes = vmin.search(stand_in(0.237, passes_below=(0.15,)), batch=3)
    assert limits_of(found)[VMIN] == (0.24, 0.23)
    assert not outcomes[0.15][VMIN]


def test_a_grid_off_the_lattice_is_refused():
    with pytest.raises(ValueError):
        vmin.search(stand_in(0.3), grid=(1.8, 0.305))


def test_a_judge_without_a_functional_verdict_fails():
    def judge(supplies):
        return {v: {VMIN: None} for v in supplies}
    with pytest.raises(RunError, match="no functional verdict at 1.80 V"):
        vmin.search(judge)


# MARGIN LIMITS

LIMITS = (VMIN, REVERSE_MARGIN, WEAK_WRITE)


@pytest.mark.parametrize("batch", [1, 3])
def test_each_margin_is_bisected_to_10_mV_on_the_same_decks(batch):
    margins = {REVERSE_MARGIN: lambda v: v < 0.463, WEAK_WRITE: lambda v: v < 0.318}
    calls = []
    found, outcomes = vmin.search(stand_in(0.262, calls=calls, margins=margins), LIMITS, batch=batch)
    assert limits_of(found) == {VMIN: (0.27, 0.26), REVERSE_MARGIN: (0.47, 0.46), WEAK_WRITE: (0.32, 0.31)}
    assert outcomes[0.46][REVERSE_MARGIN] and not outcomes[0.47][REVERSE_MARGIN]
    simulated = [v for call in calls for v in call]
    assert len(simulated) == len(set(simulated))


def test_a_margin_bisection_runs_beside_the_vmin_bisection():
    margins = {REVERSE_MARGIN: lambda v: v < 0.463}
    calls = []
    vmin.search(stand_in(0.262, calls=calls, margins=margins), (VMIN, REVERSE_MARGIN))
    # the margin fires first at 0.45 V, before the step down reaches the functional failure at 0.25 V
    after = calls[calls.index([0.25]) + 1]
    assert 0.20 in after and 0.15 in after and 0.27 in after and 0.47 in after


def test_a_margin_that_never_fires_has_no_limit_and_says_how_far_it_was_judged():
    found, _ = vmin.search(stand_in(0.262, margins={WEAK_WRITE: lambda v: False}, unjudged_below=0.2),
                           (VMIN, WEAK_WRITE))
    assert found[WEAK_WRITE] == dict(limit=None, below=None, lowest=0.20)
    assert vmin.shown_limit(found[WEAK_WRITE]) == "not reached down to 0.20 V"


def test_a_margin_that_fires_at_the_top_is_said_so():
    found, _ = vmin.search(stand_in(0.262, margins={WEAK_WRITE: lambda v: True}), (VMIN, WEAK_WRITE))
    assert limits_of(found)[WEAK_WRITE] == (None, 1.80)
    assert vmin.shown_limit(found[WEAK_WRITE]) == "already at 1.80 V"


def test_a_margin_limit_is_taken_from_the_top_where_it_stops_and_starts_again():
    # fires at 0.35 V, not at 0.30 V, and again from 0.25 V down, as the reverse-conduction margin of ulv_sdff_1
    margins = {REVERSE_MARGIN: lambda v: v < 0.353 and not 0.28 <= v <= 0.32}
    found, outcomes = vmin.search(stand_in(0.262, margins=margins), (VMIN, REVERSE_MARGIN))
    assert limits_of(found)[REVERSE_MARGIN] == (0.36, 0.35)
    assert not outcomes[0.30][REVERSE_MARGIN] and outcomes[0.25][REVERSE_MARGIN]


def test_a_margin_first_firing_below_vmin_is_still_bisected():
    margins = {WEAK_WRITE: lambda v: v < 0.228}
    found, _ = vmin.search(stand_in(0.262, margins=margins, unjudged_below=0.16), (VMIN, WEAK_WRITE))
    assert limits_of(found)[WEAK_WRITE] == (0.23, 0.22)


def test_a_margin_that_cannot_be_judged_inside_its_bracket_fails():
    def judge(supplies):
        return {v: {VMIN: v < 0.262, WEAK_WRITE: None if abs(v - 0.22) < 1e-9 else v < 0.215} for v in supplies}
    with pytest.raises(RunError, match="weak write was not judged at 0.22 V"):
        vmin.search(judge, (VMIN, WEAK_WRITE))


@pytest.mark.parametrize("order", [1, -1], ids=["high first", "low first"])
def test_a_name_first_appears_at_its_highest_supply(order):
    outcomes = {0.20: function.Outcome("c", 0.20, {WRITE: ["x"], LEVEL: ["y"]}),
                0.25: function.Outcome("c", 0.25, {LEVEL: ["y"]}, {WEAK_WRITE: ["z"]}),
                0.30: function.Outcome("c", 0.30, margins={WEAK_WRITE: ["z"]})}
    ordered = dict(sorted(outcomes.items(), reverse=order > 0))
    assert vmin.onsets(ordered) == {LEVEL: 0.25, WRITE: 0.20, WEAK_WRITE: 0.30}


def test_a_margin_alone_is_no_functional_failure():
    outcome = function.Outcome("c", VDD, margins={REVERSE_MARGIN: ["x"]}, master={"slow": []})
    assert vmin.verdicts(outcome, LIMITS) == {VMIN: False, REVERSE_MARGIN: True, WEAK_WRITE: False}
    skipped = function.Outcome("c", VDD, {WRITE: ["x"]}, skipped=True)
    assert vmin.verdicts(skipped, LIMITS) == {VMIN: True, REVERSE_MARGIN: None, WEAK_WRITE: None}


# DETECTOR CASES

CASE = vmin.Case(REVERSE_MARGIN, "ulv_sdff_1", "planted", 0.9, "why", absent=FUNCTIONAL)


@pytest.mark.parametrize("failures, margins, good", [
    ({}, {REVERSE_MARGIN: ["x"]}, True),
    ({REVERSE: ["x"]}, {}, False),
    ({WRITE: ["x"]}, {REVERSE_MARGIN: ["x"]}, False),
    ({}, {WEAK_WRITE: ["x"]}, False),
], ids=["margin alone", "functional instead", "margin with a functional", "another margin"])
def test_a_planted_case_must_show_its_name_and_none_it_must_not(failures, margins, good):
    outcome = function.Outcome("c", 0.9, failures, margins)
    assert vmin.case_verdict(CASE, "planted", outcome) is good


def test_a_healthy_cell_with_a_margin_is_not_quiet():
    assert vmin.case_verdict(CASE, "healthy", function.Outcome("c", 0.9))
    assert not vmin.case_verdict(CASE, "healthy", function.Outcome("c", 0.9, margins={WEAK_WRITE: ["x"]}))


def test_every_planted_netlist_exists_and_names_its_subcircuit():
    for case in vmin.CASES:
        cell = case.cell()
        assert cell.ports() == cells.get(case.healthy).ports()
    for names, form, cell, _ in vmin.contrast_cells():
        assert cell.path.is_file()


@pytest.fixture(scope="module")
def case_rows():
    try:
        return vmin.run_cases()
    finally:
        runner.stop()
        runner.reopen()


@pytest.mark.usefixtures("ngspice")
@pytest.mark.parametrize("case", vmin.CASES, ids=[c.planted for c in vmin.CASES])
def test_each_planted_case_fires_and_its_healthy_cell_stays_quiet(case, case_rows):
    planted = next(r for r in case_rows if r["role"] == "planted" and r["planted"] == case.planted)
    healthy = next(r for r in case_rows if r["role"] == "healthy" and r["planted"] == case.planted)
    names = list(planted["failures"]) + list(planted["margins"])
    assert case.failure in names, names
    assert not set(case.absent) & set(names), names
    assert healthy["failures"] == {} and healthy["margins"] == {}, (healthy["failures"], healthy["margins"])


# TIME-STEP HALVING

def step(passed=True, failures=(), rise=1e-9, fall=2e-9, levels=None):
    return dict(passed=passed, failures=list(failures), delay_rise=rise, delay_fall=fall,
                levels={"reverse_m1_2_max": 0.3, "static_q_01000": 0.0} if levels is None else levels)


def test_a_delay_that_moves_just_under_the_bound_is_settled():
    bound = vmin.HALVING_BOUND
    assert vmin.unsettled(step(), step(rise=1e-9 * (1 + bound - 1e-6)), VDD) is None
    assert vmin.unsettled(step(), step(fall=2e-9 * (1 - bound + 1e-6)), VDD) is None


@pytest.mark.parametrize("sign", [1, -1], ids=["slower", "faster"])
def test_a_delay_that_moves_just_past_the_bound_is_unsettled(sign):
    half = step(rise=1e-9 * (1 + sign * (vmin.HALVING_BOUND + 1e-6)))
    assert "delay moves by" in vmin.unsettled(step(), half, VDD)


@pytest.mark.parametrize("moves", [(0.002, 0.03), (0.03, 0.002)], ids=["fall worse", "rise worse"])
def test_the_move_is_the_larger_of_the_two_edges(moves):
    half = step(rise=1e-9 * (1 + moves[0]), fall=2e-9 * (1 + moves[1]))
    assert vmin.step_move(step(), half) == pytest.approx(0.03)
    assert vmin.unsettled(step(), half, VDD) is not None


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
def test_a_level_that_moves_just_past_a_hundredth_of_the_swing_is_unsettled(sign):
    full = step()
    just_past = step(levels={"reverse_m1_2_max": 0.3 + sign * (vmin.HALVING_BOUND * VDD + EPS), "static_q_01000": 0})
    just_short = step(levels={"reverse_m1_2_max": 0.3 + sign * (vmin.HALVING_BOUND * VDD - EPS), "static_q_01000": 0})
    assert vmin.unsettled(full, just_past, VDD) == \
        f"reverse_m1_2_max moves by {vmin.HALVING_BOUND * VDD / VDD + EPS / VDD:.2%} of the swing"
    assert vmin.unsettled(full, just_short, VDD) is None


@pytest.mark.parametrize("shifts", [(0.004, 0.002), (0.002, 0.004)], ids=["first worse", "second worse"])
def test_the_level_that_moves_most_is_named(shifts):
    full = step(levels={"a": 0.1, "b": 0.2})
    half = step(levels={"a": 0.1 + shifts[0], "b": 0.2 + shifts[1]})
    name, move = vmin.level_move(full, half, VDD)
    assert name == ("a" if shifts[0] > shifts[1] else "b")
    assert move == pytest.approx(0.004 / VDD)


def test_a_level_printed_at_one_step_only_is_unsettled():
    full = step(levels={"a": 0.1})
    assert vmin.unsettled(full, step(levels={"a": 0.1, "b": 0.2}), VDD) == "only one step prints b"
    assert vmin.unsettled(step(levels={"a": 0.1, "b": 0.2}), full, VDD) == "only one step prints b"


def test_a_changed_verdict_or_failure_name_is_unsettled():
    assert vmin.unsettled(step(), step(passed=False, failures=[LEVEL]), VDD) == "the verdict changes"
    failing = step(passed=False, failures=[REVERSE])
    assert vmin.unsettled(failing, step(passed=False, failures=[REVERSE, WRITE]), VDD) == "the failure names change"
    assert vmin.unsettled(step(), step(failures=[REVERSE_MARGIN]), VDD) == "the failure names change"
    assert vmin.unsettled(failing, dict(failing, failures=[REVERSE]), VDD) is None


def test_a_delay_at_one_step_only_is_unsettled():
    assert vmin.unsettled(step(), step(fall=None), VDD) == "only one step gives a delay"
    failing = step(passed=False, failures=[WRITE], rise=None, fall=None)
    assert vmin.step_move(failing, dict(failing)) is None
    assert vmin.unsettled(failing, dict(failing), VDD) is None


def test_the_step_is_halved_until_each_point_settles():
    # a settles at the deck's step, b at a quarter of it, and c never
    settles_at = {"a": 1, "b": 4, "c": 99}
    runs = []

    def simulate(wanted):
        runs.append(sorted(wanted))

    def compare(key, coarse, fine):
        return dict(why=None if coarse >= settles_at[key] else "moves")

    rows = vmin.settle(["a", "b", "c"], simulate, compare)
    assert {k: r["settled"] for k, r in rows.items()} == {"a": 1, "b": 4, "c": None}
    assert [len(r["comparisons"]) for r in rows.values()] == [1, 3, 4]
    assert runs[0] == sorted((k, d) for k in "abc" for d in (1, 2))
    assert runs[1:] == [[("b", 4), ("c", 4)], [("b", 8), ("c", 8)], [("c", 16)]]


def test_the_halving_supplies_hold_vmin_and_the_supply_below_once():
    assert vmin.halving_supplies(0.56, 0.55) == [1.80, 0.60, 0.56, 0.55]
    assert vmin.halving_supplies(0.61, 0.60) == [1.80, 0.61, 0.60]


def test_the_halving_covers_both_flip_flops_and_the_clock_buffer():
    assert set(vmin.HALVING_CELLS) == {"ulv_sdff_1", "ulv_sdff_iso_1", "ulv_clkbuf_b15_1"}


@pytest.mark.parametrize("found", [{}, {"vmin": 0.56}, {"vmin": "x", "below": 0.55}, {"vmin": 0.56, "below": 0.50}],
                         ids=["nothing", "no supply below", "garbled", "not one step apart"])
def test_a_search_without_a_usable_vmin_fails_the_halving(found):
    with pytest.raises(RunError, match="ulv_sdff_1"):
        vmin.searched_points("ulv_sdff_1", found)


# REPORT

def record(edge, before, peak, right=True, opposite=True):
    return dict(edge=edge, value=function.REVERSE_DATA[edge], node="m1", before=before, peak=peak,
                move=peak - before, right=right, opposite=opposite)


def outcome(failures=(), margins=(), slow=None, buffered=None, skipped=False, delay=1e-7):
    master = {} if slow is None else {"slow": slow, "buffered": buffered or slow}
    return dict(failures={f: [f"{f} detail"] for f in failures}, margins={m: [f"{m} detail"] for m in margins},
                master=master, skipped=skipped, delay_rise=delay, delay_fall=delay)


def searched(outcomes, vmin_, below, limits=None):
    return dict(cell="ulv_sdff_1", vmin=vmin_, below=below, limits=limits or {},
                onsets={}, outcomes={f"{v:.2f}": o for v, o in outcomes.items()})


def test_a_pass_below_the_first_failure_is_said_plainly():
    cell = searched({0.60: outcome(), 0.56: outcome(), 0.55: outcome([REVERSE]), 0.35: outcome([REVERSE]),
                     0.30: outcome(), 0.25: outcome([WRITE]), 0.15: outcome([WRITE])}, 0.56, 0.55)
    assert vmin.passes_again("ulv_sdff_1", cell) == (
        "Below its Vmin of 0.56 V, ulv_sdff_1 fails by reverse conduction from 0.55 V to 0.35 V, passes again at "
        "0.30 V, and fails by write failure from 0.25 V to 0.15 V. Its Vmin stays 0.56 V.")


def test_no_sentence_where_every_supply_below_the_first_failure_fails():
    cell = searched({0.30: outcome(), 0.29: outcome(), 0.28: outcome([LEVEL]), 0.15: outcome([LEVEL])}, 0.29, 0.28)
    assert vmin.passes_again("c", cell) is None


def test_a_search_with_no_failure_fails_the_sentence():
    with pytest.raises(RunError, match="no failing supply"):
        vmin.passes_again("c", searched({0.30: outcome(), 0.15: outcome()}, 0.15, 0.14))


def test_a_margin_absent_between_two_supplies_that_show_it_is_explained():
    # ulv_sdff_1 at 0.30 V: a weak write leaves the master 49% off its rail, and its move stays under half
    cell = searched({0.40: outcome(margins=[REVERSE_MARGIN], slow=[record(1, 0, 0.1), record(2, 0, 0.6)]),
                     0.35: outcome(margins=[REVERSE_MARGIN], slow=[record(1, 0, 0.1), record(2, 0.1, 0.7)]),
                     0.30: outcome(margins=[WEAK_WRITE], slow=[record(1, 0, 0.1), record(2, 0.49, 0.84)]),
                     0.25: outcome([REVERSE], slow=[record(1, 0, 0.1), record(2, 0.2, 1.0, right=False)])},
                    0.26, 0.25)
    sentences = vmin.gaps(REVERSE_MARGIN, cell)
    assert sentences == []
    cell["outcomes"]["0.25"]["margins"] = {REVERSE_MARGIN: ["x"]}
    sentences = vmin.gaps(REVERSE_MARGIN, cell)
    assert sentences == [
        "ulv_sdff_1 shows reverse-conduction margin at 0.35 V and 0.25 V but not at 0.30 V: the master stood 49% "
        "of the swing from its rail before the edge storing 1 and peaked at 84% after a weak write, a move of 35%, "
        "not more than half the swing."]


def test_a_functional_name_absent_between_two_supplies_is_said_with_what_fired_instead():
    cell = searched({0.30: outcome([LEVEL]), 0.25: outcome([WRITE], skipped=True), 0.20: outcome([LEVEL]),
                     0.15: outcome([LEVEL, SLIP])}, 0.31, 0.30)
    assert vmin.gaps(LEVEL, cell) == [
        "ulv_sdff_1 shows output level at 0.30 V and 0.20 V but not at 0.25 V: the probe failed there (write "
        "failure), so no later sequence ran and output level could not be judged."]
    cell["outcomes"]["0.25"]["skipped"] = False
    assert vmin.gaps(LEVEL, cell)[0].endswith("no sequence showed output level there, and the cell shows write "
                                              "failure.")


@pytest.mark.parametrize("edges", [(0.2, 0.55), (0.55, 0.2)], ids=["second edge worse", "first edge worse"])
def test_the_master_table_gives_the_edge_that_moved_most(edges):
    slow = [record(1, 0.0, edges[0]), record(2, 0.1, 0.1 + edges[1])]
    buffered = [record(1, 0.0, 0.3), record(2, 0.0, 0.2)]
    cell = searched({0.45: outcome(margins=[REVERSE_MARGIN], slow=slow, buffered=buffered)}, 0.45, 0.44,
                    limits={REVERSE_MARGIN: dict(limit=0.46, below=0.45, lowest=0.45)})
    lines = vmin.master_section({"ulv_sdff_1": cell})
    row = next(line for line in lines if line.startswith("| 0.45 |"))
    stored = 0 if edges[0] > edges[1] else 1
    before = "0%" if stored == 0 else "10%"
    assert row.startswith(f"| 0.45 | {stored} | {before} |")
    assert "| 55% | right | 10% | 0% | 30% | 30% | right | reverse-conduction margin |" in row


def report_result():
    ff = searched({1.80: outcome(slow=[record(1, 0, 0.05), record(2, 0, 0.1)]),
                   0.46: outcome(slow=[record(1, 0, 0.1), record(2, 0, 0.45)]),
                   0.45: outcome(margins=[REVERSE_MARGIN], slow=[record(1, 0, 0.1), record(2, 0, 0.52)]),
                   0.27: outcome(margins=[REVERSE_MARGIN, WEAK_WRITE], slow=[record(1, 0, 0.1), record(2, 0.3, 0.9)]),
                   0.26: outcome([WRITE], [WEAK_WRITE], slow=[record(1, 0, 0.1), record(2, 0.4, 0.8, right=False)]),
                   0.15: outcome([WRITE], skipped=True)}, 0.27, 0.26,
                  limits={REVERSE_MARGIN: dict(limit=0.46, below=0.45, lowest=0.26),
                          WEAK_WRITE: dict(limit=None, below=None, lowest=0.26)})
    ff["onsets"] = {REVERSE_MARGIN: 0.45, WEAK_WRITE: 0.27, WRITE: 0.26}
    buffer = dict(cell="ulv_clkbuf_b15_1", vmin=0.29, below=0.28, limits={}, onsets={LEVEL: 0.28},
                  outcomes={"1.80": outcome(delay=4e-11), "0.29": outcome(delay=1e-5), "0.28": outcome([LEVEL])})
    run = dict(command="python -m ifclockstudy.vmin search", commit="abc", seed="no random draw", jobs="1", cores="7")
    return dict(cells={"ulv_sdff_1": ff, "ulv_clkbuf_b15_1": buffer}, run=run, core_seconds=10.0, wall=5.0,
                contrasts=[])


def test_the_vmin_table_gives_vmin_and_both_margin_limits_with_the_names_below_each():
    text = vmin.report(report_result(), None, "vmin.png")
    assert ("| ulv_sdff_1 | 0.27 V | write failure, weak write at 0.26 V | 0.46 V | reverse-conduction margin | "
            "not reached down to 0.26 V |  |") in text
    assert "| ulv_clkbuf_b15_1 | 0.29 V | output level at 0.28 V | no master |  | no master |  |" in text
    assert "- ulv_sdff_1, reverse-conduction margin at 0.45 V: reverse-conduction margin: reverse-conduction " \
           "margin detail" in text
    assert "| 0.26 | 1 | 40% | 80% | 40% | lost | 40% |" in text
    assert "| 0.15 | not run, the probe failed |" in text
    assert "commit abc, no random draw" in text


def test_the_report_and_plot_are_written(tmp_path):
    vmin.write_report(report_result(), tmp_path, cases={}, halving={})
    assert (tmp_path / "vmin.png").stat().st_size > 0
    assert "# Vmin and failure modes" in (tmp_path / "vmin.md").read_text()


def test_a_halving_row_reports_the_step_it_settled_at():
    found = report_result()["cells"]
    full = step()
    row = dict(cell="ulv_sdff_1", vdd=0.27, settled=4, comparisons=[
        dict(divisor=1, full=full, half=full, move=0.001, level="reverse_m1_2_max", level_move=0.02,
             why="reverse_m1_2_max moves by 2.00% of the swing")])
    run = dict(command="halving", commit="abc", seed="no random draw", jobs="1", cores="7")
    halving = dict(rows=[row], bound=0.01, run=run, core_seconds=1.0, wall=1.0,
                   searched={"ulv_sdff_1": dict(vmin=0.27, below=0.26, source="the saved search")})
    lines = vmin.halving_section(halving, found)
    assert any(line.endswith("| reverse_m1_2_max | 2.000% | a quarter of the step |") for line in lines)
    assert any(line.startswith("Unsettled at the deck's step: ulv_sdff_1 at 0.27 V") for line in lines)
    halving["searched"]["ulv_sdff_1"]["vmin"] = 0.30
    with pytest.raises(RunError, match="run the halving test again"):
        vmin.halving_section(halving, found)


def test_a_report_above_vmin_with_a_functional_failure_fails():
    result = report_result()
    result["cells"]["ulv_sdff_1"]["outcomes"]["1.80"]["failures"] = {WRITE: ["x"]}
    with pytest.raises(RunError, match="above its Vmin"):
        vmin.grid_delays(result)


def test_the_grid_is_the_architecture_grid():
    assert corners.SUPPLY_GRID[0] == 1.80 and corners.SUPPLY_GRID[-1] == 0.15
    assert not math.isclose(vmin.RESOLUTION, 0.0)
