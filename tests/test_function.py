from dataclasses import replace

import pytest

from ifclockstudy import cells, function, runner
from ifclockstudy.function import BUFFERED, DUT, SECOND, Site
from ifclockstudy.spiceout import RunError, read_figures

VDD = 0.6
EPS = 1e-6
FLOP = cells.get("ulv_sdff_1")
ISO = cells.get("ulv_sdff_iso_1")
BUFFER = cells.get("ulv_clkbuf_b15_1")


# LIMITS

def test_a_stored_value_must_lie_past_mid_rail():
    half = function.HALF * VDD
    assert not function.wrong_side(half + EPS, 1, VDD)
    assert function.wrong_side(half - EPS, 1, VDD)
    assert not function.wrong_side(half - EPS, 0, VDD)
    assert function.wrong_side(half + EPS, 0, VDD)


@pytest.mark.parametrize("value", [0, 1])
def test_a_weak_write_fires_just_past_a_quarter_of_the_swing_from_the_rail(value):
    inward = -1 if value else 1
    rail = value * VDD
    assert not function.weak(rail + inward * (function.QUARTER * VDD - EPS), value, VDD)
    assert function.weak(rail + inward * (function.QUARTER * VDD + EPS), value, VDD)


@pytest.mark.parametrize("value", [0, 1])
def test_a_level_off_its_rail_is_a_share_of_the_swing(value):
    level = 0.15 if value == 0 else VDD - 0.15
    assert function.off_value(level, value, VDD) == pytest.approx(0.25)


@pytest.mark.parametrize("value", [0, 1])
def test_retention_loss_fires_when_the_held_node_crosses_mid_rail(value):
    half = function.HALF * VDD
    inside = half + EPS if value else half - EPS
    outside = half - EPS if value else half + EPS
    low, high = (inside, VDD) if value else (0.0, inside)
    assert not function.drifted(low, high, value, VDD)
    low, high = (outside, VDD) if value else (0.0, outside)
    assert function.drifted(low, high, value, VDD)


@pytest.mark.parametrize("value", [0, 1])
def test_output_level_fires_just_past_a_tenth_of_the_swing_from_the_rail(value):
    rail = value * VDD
    inward = -1 if value else 1
    assert not function.off_rail(rail + inward * (function.RAIL * VDD - EPS), value, VDD)
    assert function.off_rail(rail + inward * (function.RAIL * VDD + EPS), value, VDD)


def test_pulse_collapse_fires_under_a_quarter_of_the_period_or_with_no_pulse():
    period = 1e-6
    assert function.collapsed(True, function.HIGH_FLOOR * period - 1e-12, period)
    assert not function.collapsed(True, function.HIGH_FLOOR * period + 1e-12, period)
    assert function.collapsed(False, 0.5 * period, period)


@pytest.mark.parametrize("moves", [(0.2, 0.4), (0.4, 0.2)], ids=["second worse", "first worse"])
def test_the_worst_record_is_the_largest(moves):
    records = [dict(edge=k, move=m) for k, m in enumerate(moves)]
    assert function.worst(records, "move")["move"] == 0.4


def test_equal_records_give_the_first():
    records = [dict(edge=1, move=0.3), dict(edge=2, move=0.3)]
    assert function.worst(records, "move")["edge"] == 1


@pytest.mark.parametrize("a, b", [(2.0, 5.0), (5.0, 2.0)])
def test_the_deck_expression_for_the_larger_value(a, b):
    assert eval(function.larger("a", "b"), {"abs": abs}, {"a": a, "b": b}) == 5.0


# BUFFER FIGURES

def buffer_figures(low=0.0, high_time=None, found=1.0):
    period = 4e-7
    figures = {f"static{state}_{node}": state * VDD for state in (0, 1) for node in function.chain_outputs()}
    figures["static0_n5"] = low
    figures.update(probe_stop=1e-6, probe_reached=1e-6, probe_settled=1.0, probe_window=1e-7,
                   probe_chain_rise_crossed=1.0, probe_chain_fall_crossed=1.0,
                   unit_dc=1e-8, unit_rn=2e-8, unit_p=period, unit_m=5e-8,
                   pulse_stop=2e-6, pulse_reached=2e-6, pulse_high_found=found,
                   pulse_high=0.5 * period if high_time is None else high_time,
                   pulse_delay_rise_crossed=1.0, pulse_delay_rise=1e-8,
                   pulse_delay_fall_crossed=1.0, pulse_delay_fall=1.2e-8)
    return figures


def judged(figures):
    return function.read_outcome(BUFFER, VDD, figures, "deck")


def test_a_clean_buffer_passes_with_its_delay_and_no_margin():
    outcome = judged(buffer_figures())
    assert outcome.passed and not outcome.margins
    assert outcome.delay == 1.2e-8


@pytest.mark.parametrize("rise, fall", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_the_reported_delay_is_the_worse_edge(rise, fall):
    assert function.Outcome("c", VDD, delay_rise=rise, delay_fall=fall).delay == 3e-9


def test_a_buffer_output_a_tenth_off_its_rail_is_named():
    assert function.LEVEL in judged(buffer_figures(low=0.1 * VDD + EPS)).failures
    assert judged(buffer_figures(low=0.1 * VDD - EPS)).passed


def test_a_short_or_missing_pulse_is_named():
    assert function.COLLAPSE in judged(buffer_figures(high_time=0.2 * 4e-7)).failures
    assert function.COLLAPSE in judged(buffer_figures(found=0.0)).failures


def test_an_unsettled_probe_names_its_failure_and_needs_no_later_figure():
    figures = buffer_figures()
    figures["probe_settled"] = 0.0
    for name in [n for n in figures if n.startswith(("pulse", "unit"))]:
        del figures[name]
    outcome = judged(figures)
    assert function.COLLAPSE in outcome.failures and outcome.skipped


@pytest.mark.parametrize("name", ["unit_p", "pulse_high_found", "static1_n8", "pulse_reached"])
def test_a_missing_buffer_figure_fails(name):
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
    figures = dict(buffer_figures(), pulse_reached=2e-6 * (1 - 2 * function.STOP_DIGITS))
    with pytest.raises(RunError, match="before its stop"):
        judged(figures)


def test_a_passing_buffer_without_its_delay_fails():
    figures = dict(buffer_figures(), pulse_delay_fall_crossed=0.0)
    with pytest.raises(RunError, match="no crossing"):
        judged(figures)


# FLIP-FLOP FIGURES

def at(value):
    return value * VDD


def flop_figures(cell=FLOP, site=DUT):
    """What the deck prints for a flip-flop that passes every sequence, with the cell under test at site."""
    master, slave = (next(iter(getattr(cell, which).items())) for which in ("master", "slave"))

    def node(which, value):
        name, inverted = master if which == "master" else slave
        return name, at(value ^ inverted)

    figures = {}
    for name in ("probe", "heavy", "write", "chain_d", "chain_si", "reverse", "buffered", "retention", "static"):
        figures[f"{name}_stop"] = figures[f"{name}_reached"] = 1e-3
    for name in ("probe", "heavy"):
        figures.update({f"{name}_settled": 1.0, f"{name}_window": 1e-6,
                        f"{name}_{site.label('delay_rise')}_crossed": 1.0,
                        f"{name}_{site.label('delay_fall')}_crossed": 1.0})
    figures.update(unit_dc=1e-7, unit_rn=4e-8, unit_rs=5e-7, unit_m=5e-7, unit_h=1e-4, unit_hs=5e-7)
    for k, cycle in enumerate(function.write_cycles()):
        value = function.stored(cycle)
        for phase in ("high", "low"):
            figures[f"write_{site.label(f'q_{phase}_{k}')}"] = at(value)
            name, level = node("slave", value)
            figures[f"write_{site.label(f'{name}_{phase}_{k}')}"] = level
        name, level = node("master", value)
        figures[f"write_{site.label(f'{name}_high_{k}')}"] = level
    figures.update({f"write_{site.label('delay_rise')}_crossed": 1.0, f"write_{site.label('delay_rise')}": 1.3e-7,
                    f"write_{site.label('delay_fall')}_crossed": 1.0, f"write_{site.label('delay_fall')}": 0.9e-7})
    for sequence, se in (("chain_d", 0), ("chain_si", 1)):
        data = [function.stored(c) for c in function.chain_cycles(se)]
        for k, value in enumerate(data):
            for phase in ("high", "low"):
                figures[f"{sequence}_{site.label(f'q_{phase}_{k}')}"] = at(value)
                if k == 0:
                    continue
                second = data[k - 1]
                figures[f"{sequence}_{SECOND.label(f'q_{phase}_{k}')}"] = at(second)
                name, level = node("slave", second)
                figures[f"{sequence}_{SECOND.label(f'{name}_{phase}_{k}')}"] = level
    for sequence, where in (("reverse", site), ("buffered", BUFFERED)):
        for k in function.REVERSE_EDGES:
            value, earlier = function.REVERSE_DATA[k], function.REVERSE_DATA[k - 1]
            name, level = node("master", value)
            figures.update({f"{sequence}_{where.label(f'{name}_before_{k}')}": level,
                            f"{sequence}_{where.label(f'{name}_{k}_max')}": level,
                            f"{sequence}_{where.label(f'{name}_{k}_min')}": level,
                            f"{sequence}_{where.label(f'{name}_end_{k}')}": level})
            name, level = node("slave", earlier)
            figures[f"{sequence}_{where.label(f'{name}_before_{k}')}"] = level
            name, level = node("slave", value)
            figures[f"{sequence}_{where.label(f'{name}_end_{k}')}"] = level
            figures[f"{sequence}_{where.label(f'q_high_{k}')}"] = at(value)
    for j, value in enumerate(function.RETENTION_VALUES):
        figures.update({f"retention_{site.label(f'q_stored_{j}')}": at(value),
                        f"retention_{site.label(f'q_high_{j}')}": at(value),
                        f"retention_{site.label(f'q_low_{j}')}": at(value)})
        for which, phases in (("master", ("high",)), ("slave", ("high", "low"))):
            name, level = node(which, value)
            figures[f"retention_{site.label(f'{name}_stored_{j}')}"] = level
            for phase in phases:
                for end in ("min", "max"):
                    figures[f"retention_{site.label(f'{name}_{phase}_{j}_{end}')}"] = level
    for state in function.static_states():
        figures[f"static_{site.label(f'q_{function.state_key(state)}')}"] = at(state["value"])
    return figures


def outcome_of(figures, cell=FLOP, site=DUT):
    return function.read_outcome(cell, VDD, figures, "deck", site)


def test_a_clean_flip_flop_passes_with_its_worse_edge_and_no_margin():
    outcome = outcome_of(flop_figures())
    assert outcome.passed and not outcome.margins
    assert outcome.delay == 1.3e-7
    assert [r["move"] for r in outcome.master["slow"]] == [0.0, 0.0]


@pytest.mark.parametrize("cell", [FLOP, ISO], ids=["plain", "isolated"])
def test_the_judge_reads_a_site_of_its_own(cell):
    """A Monte Carlo deck names each sample's instance and prefixes its nets and figures."""
    site = Site("xs7", "s7_")
    figures = flop_figures(cell, site)
    assert outcome_of(figures, cell, site).passed
    with pytest.raises(RunError, match="not printed"):
        outcome_of(figures, cell, DUT)


def printed(probes, sequences):
    found = set()
    for sequence in probes + sequences:
        for measure in sequence["measures"]:
            name = f"{sequence['name']}_{measure['name']}"
            if measure["kind"] == "extreme":
                found |= {f"{name}_max", f"{name}_min"}
            elif measure["kind"] in ("delay", "transition"):
                found |= {name, f"{name}_crossed"}
            else:
                found.add(name)
    return found


def read_by_judge(figures):
    return {n for n in figures if not n.endswith(("_stop", "_reached", "_settled", "_window"))
            and not n.startswith("unit_")}


@pytest.mark.parametrize("cell", [FLOP, ISO], ids=["plain", "isolated"])
def test_every_figure_the_judge_reads_is_printed_by_the_deck(cell):
    probes, _, sequences = function.plan(cell)
    assert read_by_judge(flop_figures(cell)) - printed(probes, sequences) == set()


def test_the_sequences_print_for_any_site():
    site = Site("xs3", "s3_")
    probes = [function.sdff_probe("probe", 0.5e-15, 1e-12, site), function.sdff_probe("heavy", 5e-14, "w", site)]
    sequences = [function.sdff_write(FLOP, (site,)), function.sdff_chain(FLOP, 0, ((site, SECOND),)),
                 function.sdff_chain(FLOP, 1, ((site, SECOND),)), function.sdff_reverse(FLOP, sites=(site,)),
                 function.sdff_reverse(FLOP, "buffered", (BUFFERED,), "clk_in", "rn"),
                 function.sdff_retention(FLOP, (site,)), function.sdff_static((site,))]
    assert read_by_judge(flop_figures(FLOP, site)) - printed(probes, sequences) == set()
    nodes = {m["node"] for s in sequences for m in s["measures"]}
    assert {"s3_q", "xs3.m1", "xs3.s1"} <= nodes and "q" not in nodes


# REVERSE CONDUCTION AND ITS MARGINS
# In ulv_sdff_1 m1 holds the inverse of the value. At the edge storing 1 (edge 2) it must stay low while the slave
# holds 0 (s1 high), and the slave pulls it up. At the edge storing 0 (edge 1) it must stay high and is pulled down.

def pulled(figures, k, before, peak, lost=False, sequence="reverse", site=DUT):
    """Master m1 of edge k standing before off its rail and peaking toward the slave's value, both as shares of
    the swing, and Q with the slave and master wrong at the end of the high phase where lost."""
    value = function.REVERSE_DATA[k]
    want = 1 - value

    def level(share):
        return at(want) + (-1 if want else 1) * share * VDD

    figures[f"{sequence}_{site.label(f'm1_before_{k}')}"] = level(before)
    figures[f"{sequence}_{site.label(f'm1_{k}_max' if want == 0 else f'm1_{k}_min')}"] = level(peak)
    if lost:
        figures[f"{sequence}_{site.label(f'q_high_{k}')}"] = at(1 - value)
        figures[f"{sequence}_{site.label(f's1_end_{k}')}"] = at(value)
        figures[f"{sequence}_{site.label(f'm1_end_{k}')}"] = at(value)
    return figures


@pytest.mark.parametrize("k", [1, 2])
def test_a_move_just_past_half_the_swing_with_the_value_right_is_the_margin(k):
    outcome = outcome_of(pulled(flop_figures(), k, 0.0, function.HALF + EPS))
    assert outcome.passed
    assert list(outcome.margins) == [function.REVERSE_MARGIN]


@pytest.mark.parametrize("k", [1, 2])
def test_a_move_just_short_of_half_the_swing_names_nothing(k):
    outcome = outcome_of(pulled(flop_figures(), k, 0.0, function.HALF - EPS))
    assert outcome.passed and not outcome.margins


@pytest.mark.parametrize("k", [1, 2])
def test_a_move_past_half_the_swing_with_the_value_lost_is_reverse_conduction(k):
    outcome = outcome_of(pulled(flop_figures(), k, 0.0, 1.0, lost=True))
    assert list(outcome.failures) == [function.REVERSE] and not outcome.margins


@pytest.mark.parametrize("node", ["q_high_2", "s1_end_2", "m1_end_2"])
def test_any_wrong_node_at_the_end_of_the_high_phase_loses_the_value(node):
    figures = pulled(flop_figures(), 2, 0.0, 0.6)
    figures[f"reverse_{node}"] = VDD - figures[f"reverse_{node}"]
    assert list(outcome_of(figures).failures) == [function.REVERSE]


def test_a_lost_value_without_a_move_past_half_is_a_write_failure():
    outcome = outcome_of(pulled(flop_figures(), 2, 0.0, function.HALF - EPS, lost=True))
    assert list(outcome.failures) == [function.WRITE] and not outcome.margins


def test_a_master_starting_off_its_rail_is_judged_by_its_move():
    # started a fifth off its rail, pushed just past half the swing from there, the value lost
    outcome = outcome_of(pulled(flop_figures(), 2, 0.2, 0.7 + EPS, lost=True))
    assert list(outcome.failures) == [function.REVERSE] and not outcome.margins
    outcome = outcome_of(pulled(flop_figures(), 2, 0.2, 0.7 + EPS))
    assert outcome.passed and list(outcome.margins) == [function.REVERSE_MARGIN]


def test_a_weak_write_that_leaves_the_master_near_mid_rail_is_not_reverse_conduction():
    # ulv_sdff_1 at 0.30 V: the master starts 49% off its rail and peaks at 84%, a move of 35%
    outcome = outcome_of(pulled(flop_figures(), 2, 0.49, 0.84))
    assert outcome.passed
    assert list(outcome.margins) == [function.WEAK_WRITE]
    record = function.worst(outcome.master["slow"], "move")
    assert record["before"] == pytest.approx(0.49) and record["peak"] == pytest.approx(0.84)
    assert record["move"] == pytest.approx(0.35)


def test_the_isolated_form_with_a_weak_mux_shows_a_weak_write_alone():
    figures = flop_figures(ISO)
    # m1 of ulv_sdff_iso_1 holds the inverse of the value, as in ulv_sdff_1
    figures = pulled(figures, 2, function.QUARTER + EPS, function.QUARTER + EPS)
    outcome = outcome_of(figures, ISO)
    assert outcome.passed and list(outcome.margins) == [function.WEAK_WRITE]
    figures = pulled(flop_figures(ISO), 2, function.QUARTER - EPS, function.QUARTER - EPS)
    assert not outcome_of(figures, ISO).margins


@pytest.mark.parametrize("k", [1, 2])
def test_a_move_toward_the_value_is_no_move(k):
    figures = pulled(flop_figures(), k, 0.45, -0.1)
    outcome = outcome_of(figures)
    assert list(outcome.margins) == [function.WEAK_WRITE]
    assert all(r["move"] <= 0 for r in outcome.master["slow"] if r["edge"] == k)


def test_without_opposite_values_before_the_edge_no_reverse_conduction_is_named():
    figures = pulled(flop_figures(), 2, 0.0, 1.0, lost=True)
    figures["reverse_s1_before_2"] = 0.0
    outcome = outcome_of(figures)
    assert function.REVERSE not in outcome.failures and function.WRITE in outcome.failures
    assert not outcome.master["slow"][1]["opposite"]


def test_a_master_on_the_wrong_side_before_the_edge_is_a_write_failure():
    outcome = outcome_of(pulled(flop_figures(), 2, 0.6, 1.0, lost=True))
    assert list(outcome.failures) == [function.WRITE]
    assert list(outcome.margins) == [function.WEAK_WRITE]


def test_the_buffer_driven_run_is_a_figure_and_never_a_verdict():
    figures = pulled(flop_figures(), 2, 0.3, 1.0, lost=True, sequence="buffered", site=BUFFERED)
    outcome = outcome_of(figures)
    assert outcome.passed and not outcome.margins
    record = function.worst(outcome.master["buffered"], "move")
    assert record["edge"] == 2 and record["move"] == pytest.approx(0.7) and not record["right"]


@pytest.mark.parametrize("moves", [(0.3, 0.55), (0.55, 0.3)], ids=["second edge worse", "first edge worse"])
def test_both_edges_are_judged_and_the_worst_is_picked(moves):
    figures = flop_figures()
    for k, move in zip(function.REVERSE_EDGES, moves):
        pulled(figures, k, 0.0, move)
    outcome = outcome_of(figures)
    assert list(outcome.margins) == [function.REVERSE_MARGIN]
    assert len(outcome.margins[function.REVERSE_MARGIN]) == 1
    worst_edge = function.REVERSE_EDGES[moves.index(0.55)]
    assert function.worst(outcome.master["slow"], "move")["edge"] == worst_edge
    assert f"cycle {worst_edge}" in outcome.margins[function.REVERSE_MARGIN][0]


@pytest.mark.parametrize("name", ["reverse_m1_end_1", "reverse_s1_end_2", "buffered_buffered_m1_2_max",
                                  "buffered_buffered_q_high_1", "buffered_reached"])
def test_a_missing_reverse_figure_fails(name):
    figures = flop_figures()
    del figures[name]
    with pytest.raises(RunError, match=name):
        outcome_of(figures)


def test_a_garbled_master_peak_fails():
    with pytest.raises(RunError, match="not a number"):
        outcome_of(dict(flop_figures(), reverse_m1_2_max=float("inf")))


def test_margins_are_unjudged_where_the_probe_failed():
    figures = flop_figures()
    figures["probe_settled"] = 0.0
    outcome = outcome_of(figures)
    assert outcome.skipped and outcome.fired(function.REVERSE_MARGIN) is None
    assert outcome.fired(function.WRITE) is True
    assert outcome_of(flop_figures()).fired(function.WEAK_WRITE) is False


# OTHER FLIP-FLOP DETECTORS

def test_the_second_cell_taking_the_new_value_in_a_race_cycle_is_slip_through():
    # cycle 2 of the D chain: the first cell goes 1 to 0 while the second must keep 1
    figures = flop_figures()
    figures["chain_d_second_q_low_2"] = 0.0
    assert list(outcome_of(figures).failures) == [function.SLIP]


def test_the_second_cell_missing_a_shift_is_a_write_failure_not_slip_through():
    # cycle 3 of the SI chain: the second cell must take the first cell's 0
    figures = flop_figures()
    figures["chain_si_second_q_high_3"] = VDD
    assert list(outcome_of(figures).failures) == [function.WRITE]


def test_a_held_node_drifting_over_mid_rail_is_retention_loss():
    figures = flop_figures()
    figures["retention_s1_low_1_min"] = 0.4 * VDD
    assert list(outcome_of(figures).failures) == [function.RETENTION]


def test_a_probe_that_lost_its_level_before_the_edge_is_retention_loss():
    figures = flop_figures()
    figures["probe_delay_rise_crossed"] = 0.0
    outcome = outcome_of(figures)
    assert list(outcome.failures) == [function.RETENTION] and outcome.skipped


def inward(state, share):
    """Q moved off its rail toward the other one by share of the swing."""
    return (state["value"] + (-share if state["value"] else share)) * VDD


def test_the_static_states_are_every_value_clock_level_and_pin_level_once():
    states = function.static_states()
    assert len(states) == 32
    assert len({function.state_key(s) for s in states}) == 32
    for before, after in zip(states, states[1:]):
        changed = [pin for pin in ("clk", *function.STATIC_PINS) if before[pin] != after[pin]]
        assert after["value"] != before["value"] or len(changed) == 1


def test_each_stored_value_is_set_up_on_both_d_and_si():
    states = function.static_states()
    for state in (states[0], states[16]):
        assert state["clk"] == 1 and state["d"] == state["si"] == state["value"]


@pytest.mark.parametrize("picked", [3, 20], ids=["Q at 0", "Q at 1"])
def test_q_just_past_a_tenth_of_the_swing_in_one_static_state_fails_and_names_it(picked):
    state = function.static_states()[picked]
    figures = flop_figures()
    name = f"static_q_{function.state_key(state)}"
    figures[name] = inward(state, function.RAIL + EPS)
    outcome = outcome_of(figures)
    assert list(outcome.failures) == [function.LEVEL]
    assert outcome.failures[function.LEVEL][0].startswith(function.state_name(state))
    assert "1 of 32" in outcome.failures[function.LEVEL][0]
    figures[name] = inward(state, function.RAIL - EPS)
    assert outcome_of(figures).passed


@pytest.mark.parametrize("order", [(0.11, 0.15), (0.15, 0.11)], ids=["worse second", "worse first"])
def test_the_worst_static_state_is_named(order):
    states = function.static_states()
    picked = (states[5], states[27])
    figures = flop_figures()
    for state, share in zip(picked, order):
        figures[f"static_q_{function.state_key(state)}"] = inward(state, share)
    detail = outcome_of(figures).failures[function.LEVEL][0]
    worst = picked[order.index(max(order))]
    assert detail.startswith(function.state_name(worst)) and "2 of 32" in detail


def test_a_missing_static_state_figure_fails():
    figures = flop_figures()
    key = function.state_key(function.static_states()[30])
    del figures[f"static_q_{key}"]
    with pytest.raises(RunError, match=f"static_q_{key}"):
        outcome_of(figures)


def test_the_static_hold_is_read_as_a_unit():
    figures = flop_figures()
    del figures["unit_hs"]
    with pytest.raises(RunError, match="unit_hs"):
        outcome_of(figures)


# DECK

def test_a_probe_node_the_cell_lacks_fails(tmp_path):
    netlist = tmp_path / "ulv_sdff_1.spice"
    netlist.write_text(FLOP.path.read_text().replace(" m1 ", " mA "))
    broken = replace(FLOP, netlist=netlist)
    with pytest.raises(RunError, match="probe node m1"):
        function.function_run(broken, VDD)


def rendered(cell, divisor=1):
    run = function.function_run(cell, VDD, divisor)
    return runner.render(run.template, dict(run.context, corner=run.corner)), run


def test_the_flip_flop_deck_drives_a_third_copy_from_the_clock_buffer():
    text, _ = rendered(FLOP)
    clock = cells.get(function.CLOCK_CELL)
    assert f".include {clock.path}" in text
    assert "Xclock clk_in 0 0 vpwr vpwr clk_buffered ulv_clkbuf_b15_1" in text
    assert "xbuffered clk_buffered d si se 0 0 vpwr vpwr buffered_q ulv_sdff_1" in text
    assert "xsecond clk q q se 0 0 vpwr vpwr second_q ulv_sdff_1" in text


def test_every_sequence_sets_every_source_so_no_waveform_carries_over():
    text, _ = rendered(FLOP)
    blocks = text.split("  * ")[1:]
    sequences = [b for b in blocks if "tran $&tmax" in b]
    assert len(sequences) == 9
    for block in sequences:
        for source in ("clk", "d", "si", "se", "clk_in"):
            assert f"alter @v{source}[pwl] = {source}_pwl" in block
    reverse = next(b for b in sequences if b.startswith("BUFFERED"))
    assert "compose clk_pwl values 0 0\n" in reverse


@pytest.mark.parametrize("divisor", [2, 16])
def test_a_divided_step_divides_every_sequence_and_names_its_own_folder(divisor):
    text, run = rendered(FLOP, divisor)
    steps = [line.strip() for line in text.splitlines()
             if line.strip().startswith("let tmax = ") and line.strip() != "let tmax = 0"]
    assert len(steps) == 9 and all(line.endswith(f") / {divisor}") for line in steps)
    assert run.name == function.DIVISORS[divisor] and run.name != "function"


def test_a_divisor_without_a_folder_is_refused():
    with pytest.raises(ValueError):
        function.function_run(FLOP, VDD, 3)


@pytest.mark.parametrize("cell", [FLOP, BUFFER], ids=["flip-flop", "buffer"])
def test_the_levels_held_by_the_halving_test_are_those_the_judge_reads(cell):
    """No level is printed that no detector reads, such as the second cell before its first shift."""
    names = set(function.level_names(cell))
    if cell is FLOP:
        read = {n for n in read_by_judge(flop_figures()) if not n.endswith("_crossed")
                and "delay" not in n}
        assert read == names
        assert {"reverse_m1_before_2", "reverse_m1_2_max", "buffered_buffered_m1_2_min", "static_q_01000"} <= names
    else:
        assert {"static0_x", "static1_n8"} <= names
