from dataclasses import replace

import pytest

from ifclockstudy import cells, corners, runner, vmin
from ifclockstudy.spiceout import RunError, read_figures

VDD = 0.6
GRID = corners.SUPPLY_GRID


# SEARCH

def stand_in(threshold, calls=None, passes_below=()):
    """A cell that passes at and above threshold, and at the supplies in passes_below."""
    def judge(supplies):
        if calls is not None:
            calls.append(list(supplies))
        return {v: v >= threshold - 1e-9 or v in passes_below for v in supplies}
    return judge


def test_a_cell_that_passes_at_the_floor_fails_the_stage():
    with pytest.raises(vmin.FloorPass, match="0.15 V, the floor of the grid"):
        vmin.search(stand_in(0.10))


def test_a_cell_that_fails_at_the_top_fails_the_stage():
    with pytest.raises(RunError, match="fails at 1.80 V"):
        vmin.search(stand_in(2.0))


@pytest.mark.parametrize("batch", [1, 2, 3])
def test_bisection_ends_within_10_mV_between_a_simulated_pass_and_fail(batch):
    found, below, outcomes = vmin.search(stand_in(0.237), batch=batch)
    assert (found, below) == (0.24, 0.23)
    assert outcomes[0.24] and not outcomes[0.23]
    assert round((found - below) * 1000) == 10


def test_the_grid_below_the_first_failure_runs_beside_the_first_bisection_step():
    calls = []
    vmin.search(stand_in(0.237, calls=calls))
    assert calls[-3] == [0.22, 0.15]
    simulated = {v for call in calls for v in call}
    assert {0.20, 0.15} <= simulated


def test_a_pass_below_the_first_failure_does_not_move_vmin():
    found, below, outcomes = vmin.search(stand_in(0.237, passes_below=(0.15,)), batch=3)
    assert (found, below) == (0.24, 0.23)
    assert outcomes[0.15]


def test_a_grid_off_the_lattice_is_refused():
    with pytest.raises(ValueError):
        vmin.search(stand_in(0.3), grid=(1.8, 0.305))


@pytest.mark.parametrize("order", [1, -1], ids=["high first", "low first"])
def test_a_failure_first_appears_at_its_highest_supply(order):
    outcomes = {0.20: vmin.Outcome("c", 0.20, {vmin.WRITE: ["x"], vmin.LEVEL: ["y"]}),
                0.25: vmin.Outcome("c", 0.25, {vmin.LEVEL: ["y"]}),
                0.30: vmin.Outcome("c", 0.30)}
    ordered = dict(sorted(outcomes.items(), reverse=order > 0))
    assert vmin.onsets(ordered) == {vmin.LEVEL: 0.25, vmin.WRITE: 0.20}


# WORST AND LARGEST

@pytest.mark.parametrize("rise, fall", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_the_reported_delay_is_the_worse_edge(rise, fall):
    assert vmin.Outcome("c", VDD, delay_rise=rise, delay_fall=fall).delay == 3e-9


@pytest.mark.parametrize("a, b", [(2.0, 5.0), (5.0, 2.0)])
def test_the_deck_expression_for_the_larger_value(a, b):
    assert eval(vmin.larger("a", "b"), {"abs": abs}, {"a": a, "b": b}) == 5.0


# DETECTORS, JUST PAST EACH LIMIT

EPS = 1e-6


def test_a_stored_value_must_lie_past_mid_rail():
    half = vmin.HALF * VDD
    assert not vmin.wrong_side(half + EPS, 1, VDD)
    assert vmin.wrong_side(half - EPS, 1, VDD)
    assert not vmin.wrong_side(half - EPS, 0, VDD)
    assert vmin.wrong_side(half + EPS, 0, VDD)


@pytest.mark.parametrize("value", [0, 1])
def test_reverse_conduction_fires_just_past_half_the_swing_away_from_the_value(value):
    away = 1 if value == 0 else -1
    before = value * VDD
    just_past = before + away * (vmin.HALF * VDD + EPS)
    just_short = before + away * (vmin.HALF * VDD - EPS)
    high, low = (just_past, before) if value == 0 else (before, just_past)
    assert vmin.moved_away(before, high, low, value, VDD)
    high, low = (just_short, before) if value == 0 else (before, just_short)
    assert not vmin.moved_away(before, high, low, value, VDD)


@pytest.mark.parametrize("value", [0, 1])
def test_a_move_toward_the_value_is_no_reverse_conduction(value):
    before = 0.45 * VDD
    high, low = (VDD, before) if value else (before, 0.0)
    assert not vmin.moved_away(before, high, low, value, VDD)


@pytest.mark.parametrize("value", [0, 1])
def test_retention_loss_fires_when_the_held_node_crosses_mid_rail(value):
    half = vmin.HALF * VDD
    inside = half + EPS if value else half - EPS
    outside = half - EPS if value else half + EPS
    low, high = (inside, VDD) if value else (0.0, inside)
    assert not vmin.drifted(low, high, value, VDD)
    low, high = (outside, VDD) if value else (0.0, outside)
    assert vmin.drifted(low, high, value, VDD)


@pytest.mark.parametrize("value", [0, 1])
def test_output_level_fires_just_past_a_tenth_of_the_swing_from_the_rail(value):
    rail = value * VDD
    inward = -1 if value else 1
    assert not vmin.off_rail(rail + inward * (vmin.RAIL * VDD - EPS), value, VDD)
    assert vmin.off_rail(rail + inward * (vmin.RAIL * VDD + EPS), value, VDD)


def test_pulse_collapse_fires_under_a_quarter_of_the_period_or_with_no_pulse():
    period = 1e-6
    assert vmin.collapsed(True, vmin.HIGH_FLOOR * period - 1e-12, period)
    assert not vmin.collapsed(True, vmin.HIGH_FLOOR * period + 1e-12, period)
    assert vmin.collapsed(False, 0.5 * period, period)


# FIGURES

def buffer_figures(low=0.0, high_time=None, found=1.0):
    period = 4e-7
    figures = {f"static{state}_{node}": state * VDD for state in (0, 1) for node in vmin.chain_outputs()}
    figures["static0_n5"] = low
    figures.update(probe_stop=1e-6, probe_reached=1e-6, probe_settled=1.0, probe_window=1e-7,
                   probe_chain_rise_crossed=1.0, probe_chain_fall_crossed=1.0,
                   unit_dc=1e-8, unit_rn=2e-8, unit_p=period, unit_m=5e-8,
                   pulse_stop=2e-6, pulse_reached=2e-6, pulse_high_found=found,
                   pulse_high=0.5 * period if high_time is None else high_time,
                   pulse_delay_rise_crossed=1.0, pulse_delay_rise=1e-8,
                   pulse_delay_fall_crossed=1.0, pulse_delay_fall=1.2e-8)
    return figures


BUFFER = cells.get("ulv_clkbuf_b15_1")


def judged(figures):
    return vmin.read_outcome(BUFFER, VDD, figures, "deck")


def test_a_clean_buffer_passes_with_its_delay():
    outcome = judged(buffer_figures())
    assert outcome.passed
    assert outcome.delay == 1.2e-8


def test_a_buffer_output_a_tenth_off_its_rail_is_named():
    assert vmin.LEVEL in judged(buffer_figures(low=0.1 * VDD + EPS)).failures
    assert judged(buffer_figures(low=0.1 * VDD - EPS)).passed


def test_a_short_or_missing_pulse_is_named():
    assert vmin.COLLAPSE in judged(buffer_figures(high_time=0.2 * 4e-7)).failures
    assert vmin.COLLAPSE in judged(buffer_figures(found=0.0)).failures


def test_an_unsettled_probe_names_its_failure_and_needs_no_later_figure():
    figures = buffer_figures()
    figures["probe_settled"] = 0.0
    for name in [n for n in figures if n.startswith(("pulse", "unit"))]:
        del figures[name]
    outcome = judged(figures)
    assert vmin.COLLAPSE in outcome.failures and outcome.skipped


@pytest.mark.parametrize("name", ["unit_p", "pulse_high_found", "static1_n8", "pulse_reached"])
def test_a_missing_figure_fails(name):
    figures = buffer_figures()
    del figures[name]
    with pytest.raises(RunError, match=name):
        judged(figures)


def test_a_nan_figure_fails():
    with pytest.raises(RunError, match="not a number"):
        judged(dict(buffer_figures(), pulse_high=float("nan")))


def test_a_flag_that_is_neither_0_nor_1_fails():
    with pytest.raises(RunError, match="not 0 or 1"):
        judged(dict(buffer_figures(), pulse_high_found=0.5))


def test_garbled_and_nan_lines_in_the_log_fail():
    with pytest.raises(RunError, match="not a number"):
        read_figures("pulse_high = 1.2.3e-9\n", "deck")
    with pytest.raises(RunError, match="not a number"):
        read_figures("pulse_high = nan\n", "deck")


def test_a_run_that_ends_before_its_sequence_fails():
    figures = dict(buffer_figures(), pulse_reached=2e-6 * (1 - 2 * vmin.STOP_DIGITS))
    with pytest.raises(RunError, match="before its stop"):
        judged(figures)


def test_a_passing_buffer_without_its_delay_fails():
    figures = dict(buffer_figures(), pulse_delay_fall_crossed=0.0)
    with pytest.raises(RunError, match="no crossing"):
        judged(figures)


# FLIP-FLOP CHAIN

FLOP = cells.get("ulv_sdff_1")


def flop_figures():
    """What the deck prints for a flip-flop that passes every sequence."""
    def at(value):
        return value * VDD

    figures = {}
    for name in ("probe", "heavy", "write", "chain_d", "chain_si", "reverse", "retention", "static"):
        figures[f"{name}_stop"] = figures[f"{name}_reached"] = 1e-3
    for name in ("probe", "heavy"):
        figures.update({f"{name}_settled": 1.0, f"{name}_window": 1e-6, f"{name}_delay_rise_crossed": 1.0,
                        f"{name}_delay_fall_crossed": 1.0})
    figures.update(unit_dc=1e-7, unit_rn=4e-8, unit_rs=5e-7, unit_m=5e-7, unit_h=1e-4, unit_hs=5e-7)
    for k, cycle in enumerate(vmin.write_cycles()):
        value = vmin.stored(cycle)
        for phase in ("high", "low"):
            figures[f"write_q_{phase}_{k}"] = at(value)
            figures[f"write_s1_{phase}_{k}"] = at(1 - value)
        figures[f"write_m1_high_{k}"] = at(1 - value)
    figures.update(write_delay_rise_crossed=1.0, write_delay_rise=1.3e-7, write_delay_fall_crossed=1.0,
                   write_delay_fall=0.9e-7)
    for name, se in (("chain_d", 0), ("chain_si", 1)):
        data = [vmin.stored(c) for c in vmin.chain_cycles(se)]
        for k, value in enumerate(data):
            for phase in ("high", "low"):
                figures[f"{name}_q_{phase}_{k}"] = at(value)
                second = data[k - 1] if k else 0
                figures[f"{name}_q2_{phase}_{k}"] = at(second)
                figures[f"{name}_second_s1_{phase}_{k}"] = at(1 - second)
    for k in (1, 2):
        value = vmin.REVERSE_DATA[k]
        figures.update({f"reverse_m1_before_{k}": at(1 - value), f"reverse_m1_{k}_max": at(1 - value),
                        f"reverse_m1_{k}_min": at(1 - value), f"reverse_s1_before_{k}": at(value),
                        f"reverse_q_high_{k}": at(value)})
    for j, value in enumerate(vmin.RETENTION_VALUES):
        figures.update({f"retention_q_stored_{j}": at(value), f"retention_m1_stored_{j}": at(1 - value),
                        f"retention_s1_stored_{j}": at(1 - value), f"retention_q_high_{j}": at(value),
                        f"retention_q_low_{j}": at(value)})
        for node, phases in (("m1", ("high",)), ("s1", ("high", "low"))):
            for phase in phases:
                figures[f"retention_{node}_{phase}_{j}_min"] = figures[f"retention_{node}_{phase}_{j}_max"] = \
                    at(1 - value)
    for state in vmin.static_states():
        figures[f"static_q_{vmin.state_key(state)}"] = at(state["value"])
    return figures


def test_a_clean_flip_flop_passes_with_its_worse_edge():
    outcome = vmin.read_outcome(FLOP, VDD, flop_figures(), "deck")
    assert outcome.passed
    assert outcome.delay == 1.3e-7


def test_the_second_cell_taking_the_new_value_in_a_race_cycle_is_slip_through():
    # cycle 2 of the D chain: the first cell goes 1 to 0 while the second must keep 1
    figures = flop_figures()
    figures["chain_d_q2_low_2"] = 0.0
    outcome = vmin.read_outcome(FLOP, VDD, figures, "deck")
    assert list(outcome.failures) == [vmin.SLIP]


def test_the_second_cell_missing_a_shift_is_a_write_failure_not_slip_through():
    # cycle 3 of the SI chain: the second cell must take the first cell's 0
    figures = flop_figures()
    figures["chain_si_q2_high_3"] = VDD
    outcome = vmin.read_outcome(FLOP, VDD, figures, "deck")
    assert list(outcome.failures) == [vmin.WRITE]


def test_a_master_pulled_over_by_the_slave_is_reverse_conduction():
    figures = flop_figures()
    figures["reverse_m1_2_max"] = (vmin.HALF + 0.01) * VDD
    outcome = vmin.read_outcome(FLOP, VDD, figures, "deck")
    assert list(outcome.failures) == [vmin.REVERSE]


def test_a_held_node_drifting_over_mid_rail_is_retention_loss():
    figures = flop_figures()
    figures["retention_s1_low_1_min"] = 0.4 * VDD
    outcome = vmin.read_outcome(FLOP, VDD, figures, "deck")
    assert list(outcome.failures) == [vmin.RETENTION]


def test_a_probe_that_lost_its_level_before_the_edge_is_retention_loss():
    figures = flop_figures()
    figures["probe_delay_rise_crossed"] = 0.0
    outcome = vmin.read_outcome(FLOP, VDD, figures, "deck")
    assert list(outcome.failures) == [vmin.RETENTION] and outcome.skipped


# STATIC STATES

def inward(state, share):
    """Q moved off its rail toward the other one by share of the swing."""
    return (state["value"] + (-share if state["value"] else share)) * VDD


def test_the_static_states_are_every_value_clock_level_and_pin_level_once():
    states = vmin.static_states()
    assert len(states) == 32
    assert len({vmin.state_key(s) for s in states}) == 32
    for before, after in zip(states, states[1:]):
        changed = [pin for pin in ("clk", *vmin.STATIC_PINS) if before[pin] != after[pin]]
        assert after["value"] != before["value"] or len(changed) == 1


def test_each_stored_value_is_set_up_on_both_d_and_si():
    states = vmin.static_states()
    for state in (states[0], states[16]):
        assert state["clk"] == 1 and state["d"] == state["si"] == state["value"]


@pytest.mark.parametrize("picked", [3, 20], ids=["Q at 0", "Q at 1"])
def test_q_just_past_a_tenth_of_the_swing_in_one_static_state_fails_and_names_it(picked):
    state = vmin.static_states()[picked]
    figures = flop_figures()
    name = f"static_q_{vmin.state_key(state)}"
    figures[name] = inward(state, vmin.RAIL + EPS)
    outcome = vmin.read_outcome(FLOP, VDD, figures, "deck")
    assert list(outcome.failures) == [vmin.LEVEL]
    assert outcome.failures[vmin.LEVEL][0].startswith(vmin.state_name(state))
    assert "1 of 32" in outcome.failures[vmin.LEVEL][0]
    figures[name] = inward(state, vmin.RAIL - EPS)
    assert vmin.read_outcome(FLOP, VDD, figures, "deck").passed


@pytest.mark.parametrize("order", [(0.11, 0.15), (0.15, 0.11)], ids=["worse second", "worse first"])
def test_the_worst_static_state_is_named(order):
    states = vmin.static_states()
    picked = (states[5], states[27])
    figures = flop_figures()
    for state, share in zip(picked, order):
        figures[f"static_q_{vmin.state_key(state)}"] = inward(state, share)
    detail = vmin.read_outcome(FLOP, VDD, figures, "deck").failures[vmin.LEVEL][0]
    worst = picked[order.index(max(order))]
    assert detail.startswith(vmin.state_name(worst)) and "2 of 32" in detail


def test_a_missing_static_state_figure_fails():
    figures = flop_figures()
    key = vmin.state_key(vmin.static_states()[30])
    del figures[f"static_q_{key}"]
    with pytest.raises(RunError, match=f"static_q_{key}"):
        vmin.read_outcome(FLOP, VDD, figures, "deck")


def test_the_static_hold_is_read_as_a_unit():
    figures = flop_figures()
    del figures["unit_hs"]
    with pytest.raises(RunError, match="unit_hs"):
        vmin.read_outcome(FLOP, VDD, figures, "deck")


def test_a_probe_node_the_cell_lacks_fails(tmp_path):
    netlist = tmp_path / "ulv_sdff_1.spice"
    netlist.write_text(FLOP.path.read_text().replace(" m1 ", " mA "))
    broken = replace(FLOP, netlist=netlist)
    with pytest.raises(RunError, match="probe node m1"):
        vmin.function_run(broken, VDD)


def test_every_printed_flip_flop_figure_is_read():
    """The deck's measures and the names the judge reads are the same set."""
    probes, units, sequences = vmin.plan(FLOP)
    printed = set()
    for found in probes + sequences:
        for measure in found["measures"]:
            name = f"{found['name']}_{measure['name']}"
            if measure["kind"] == "extreme":
                printed |= {f"{name}_max", f"{name}_min"}
            elif measure["kind"] in ("delay", "transition"):
                printed |= {name, f"{name}_crossed"}
            else:
                printed.add(name)
    read = {n for n in flop_figures() if not n.endswith(("_stop", "_reached", "_settled", "_window"))
            and not n.startswith("unit_")}
    assert read - printed == set()


# PLANTED AND HEALTHY CASES THROUGH NGSPICE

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
    planted = next(r for r in case_rows if r["cell"] == case.planted)
    healthy = next(r for r in case_rows if r["role"] == "healthy" and r["failure"] == case.failure)
    assert case.failure in planted["failures"], planted["failures"]
    assert healthy["failures"] == {}, healthy["failures"]


# TIME-STEP HALVING

def step(passed=True, failures=(), rise=1e-9, fall=2e-9):
    return dict(passed=passed, failures=list(failures), delay_rise=rise, delay_fall=fall)


def test_a_delay_that_moves_just_under_the_bound_is_settled():
    bound = vmin.HALVING_BOUND
    assert vmin.unsettled(step(), step(rise=1e-9 * (1 + bound - 1e-6))) is None
    assert vmin.unsettled(step(), step(fall=2e-9 * (1 - bound + 1e-6))) is None


@pytest.mark.parametrize("sign", [1, -1], ids=["slower", "faster"])
def test_a_delay_that_moves_just_past_the_bound_is_unsettled(sign):
    half = step(rise=1e-9 * (1 + sign * (vmin.HALVING_BOUND + 1e-6)))
    assert "moves by" in vmin.unsettled(step(), half)


@pytest.mark.parametrize("moves", [(0.002, 0.03), (0.03, 0.002)], ids=["fall worse", "rise worse"])
def test_the_move_is_the_larger_of_the_two_edges(moves):
    half = step(rise=1e-9 * (1 + moves[0]), fall=2e-9 * (1 + moves[1]))
    assert vmin.step_move(step(), half) == pytest.approx(0.03)
    assert vmin.unsettled(step(), half) is not None


def test_a_changed_verdict_or_failure_name_is_unsettled():
    assert vmin.unsettled(step(), step(passed=False, failures=[vmin.LEVEL])) == "the verdict changes"
    failing = step(passed=False, failures=[vmin.REVERSE])
    assert vmin.unsettled(failing, step(passed=False, failures=[vmin.REVERSE, vmin.WRITE])) == \
        "the failure names change"
    assert vmin.unsettled(failing, dict(failing, failures=[vmin.REVERSE])) is None


def test_a_delay_at_one_step_only_is_unsettled():
    assert vmin.unsettled(step(), step(fall=None)) == "only one step gives a delay"
    failing = step(passed=False, failures=[vmin.WRITE], rise=None, fall=None)
    assert vmin.step_move(failing, dict(failing)) is None
    assert vmin.unsettled(failing, dict(failing)) is None


def test_the_halving_supplies_hold_vmin_and_the_supply_below_once():
    assert vmin.halving_supplies(0.56, 0.55) == [1.80, 0.60, 0.56, 0.55]
    assert vmin.halving_supplies(0.61, 0.60) == [1.80, 0.61, 0.60]


@pytest.mark.parametrize("found", [{}, {"vmin": 0.56}, {"vmin": "x", "below": 0.55}, {"vmin": 0.56, "below": 0.50}],
                         ids=["nothing", "no supply below", "garbled", "not one step apart"])
def test_a_search_without_a_usable_vmin_fails_the_halving(found):
    with pytest.raises(RunError, match="ulv_sdff_1"):
        vmin.searched_points("ulv_sdff_1", found)


# REPORT

def searched(failures_by_supply, vmin_, below):
    return dict(vmin=vmin_, below=below, outcomes={f"{v:.2f}": dict(failures={f: ["x"] for f in names})
                                                   for v, names in failures_by_supply.items()})


def test_a_pass_below_the_first_failure_is_said_plainly():
    cell = searched({0.60: [], 0.56: [], 0.55: [vmin.REVERSE], 0.35: [vmin.REVERSE], 0.30: [],
                     0.25: [vmin.WRITE], 0.15: [vmin.WRITE]}, 0.56, 0.55)
    assert vmin.passes_again("ulv_sdff_1", cell) == (
        "Below its Vmin of 0.56 V, ulv_sdff_1 fails by reverse conduction from 0.55 V to 0.35 V, passes again at "
        "0.30 V, and fails by write failure from 0.25 V to 0.15 V. Its Vmin stays 0.56 V.")


def test_no_sentence_where_every_supply_below_the_first_failure_fails():
    cell = searched({0.30: [], 0.29: [], 0.28: [vmin.LEVEL], 0.15: [vmin.LEVEL, vmin.COLLAPSE]}, 0.29, 0.28)
    assert vmin.passes_again("c", cell) is None


def test_a_search_with_no_failure_fails_the_sentence():
    with pytest.raises(RunError, match="no failing supply"):
        vmin.passes_again("c", searched({0.30: [], 0.15: []}, 0.15, 0.14))
