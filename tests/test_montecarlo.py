import json
import math
import shutil
import threading
from pathlib import Path

import pytest

from ifclockstudy import cells, montecarlo, runner
from ifclockstudy.function import REVERSE_MARGIN, WRITE
from ifclockstudy.spiceout import RunError

CASES = Path(__file__).parent / "cases" / "montecarlo"
BUFFER = "ulv_clkbuf_b15_1"
FEW = 4


def nominal_case():
    data = json.loads((CASES / f"{BUFFER}_nominal.json").read_text())
    return {float(vdd): dict(units=n["units"], delays=tuple(n["delays"])) for vdd, n in data.items()}


def per_instance(cell, run, figures, count, seed):
    return [(s.vdd, s.index, s.failures, s.margins, s.delay_rise, s.delay_fall)
            for s in montecarlo.read_samples(cell, run, figures, count, seed)]


# SEEDS

def test_one_deck_twice_repeats_and_another_seed_differs(ngspice, tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "BUILD", tmp_path)
    cell = cells.get(BUFFER)
    nominal = nominal_case()
    found = []
    for seed in (1000, 1000, 1001):
        run = montecarlo.sample_run(cell, FEW, seed, nominal)
        # A finished folder would be taken again, so each run starts from an empty one.
        shutil.rmtree(run.folder, ignore_errors=True)
        figures, = runner.run_all([run])
        found.append(per_instance(cell, run, figures, FEW, seed))
    first, again, other = found
    assert len(first) == FEW * len(montecarlo.SUPPLIES)
    assert all(row[4] is not None for row in first)
    assert first == again
    assert [row[4:] for row in first] != [row[4:] for row in other]
    assert all(a[4] != b[4] for a, b in zip(first, other))


def test_deck_with_reset_fails():
    text = (CASES / "with_reset.sp").read_text()
    with pytest.raises(RunError, match="reset"):
        montecarlo.check_deck(text, "with_reset.sp", 1000)


def test_seed_in_the_control_block_alone_fails():
    text = (CASES / "seed_in_control.sp").read_text()
    with pytest.raises(RunError, match="seed"):
        montecarlo.check_deck(text, "seed_in_control.sp", 1000)


def test_sample_deck_carries_its_seed_and_no_reset():
    cell = cells.get(BUFFER)
    run = montecarlo.sample_run(cell, FEW, 1003, nominal_case())
    text = runner.render(run.template, dict(run.context, corner=run.corner))
    montecarlo.check_deck(text, "deck", 1003)
    assert ".lib" in text and " tt_mm" in text
    assert [line for line in text.splitlines() if line.startswith("Xs")] == [
        f"Xs{k} a 0 0 vpwr vpwr s{k}_x {BUFFER}" for k in range(FEW)]


# QUANTILES

def lognormal(n, mu=math.log(40e-9), s=0.6):
    """n delays at the expected order statistics of a log-normal population."""
    return [math.exp(mu + s * montecarlo.normal_ppf((k + 0.5) / n)) for k in range(n)]


def test_quantile_fitted_just_under_five_in_the_tail():
    n = 3703
    assert n * (1 - montecarlo.P3) < 5
    delays = lognormal(n)
    q = montecarlo.quantile(delays, 0)
    assert q.kind == "fitted"
    logs = [math.log(d) for d in delays]
    mu = sum(logs) / n
    s = math.sqrt(sum((x - mu) ** 2 for x in logs) / (n - 1))
    assert q.value == pytest.approx(math.exp(mu + 3 * s), rel=1e-4)
    spread = montecarlo.Z95 * s * math.sqrt(1 / n + 9 / (2 * (n - 1)))
    assert q.low == pytest.approx(q.value * math.exp(-spread), rel=1e-4)
    assert q.high == pytest.approx(q.value * math.exp(spread), rel=1e-4)
    assert q.check == sorted(delays)[math.ceil(n * montecarlo.P2) - 1]


def test_quantile_empirical_just_over_five_in_the_tail():
    n = 3704
    assert n * (1 - montecarlo.P3) >= 5
    delays = lognormal(n)
    q = montecarlo.quantile(list(reversed(delays)), 0)
    ordered = sorted(delays)
    assert q.kind == "empirical"
    assert q.value == ordered[math.ceil(n * montecarlo.P3) - 1]
    assert (q.low, q.high) == (ordered[3694 - 1], ordered[3704 - 1])
    assert q.check is None


def test_fitted_interval_matches_the_planned_spread():
    # At sigma(ln) 0.75, 200 samples span a factor of 0.78 to 1.28 and 50 samples 0.61 to 1.63.
    for n, low, high in ((200, 0.78, 1.28), (50, 0.61, 1.63)):
        q = montecarlo.quantile(lognormal(n, s=0.75), 0)
        assert (round(q.low / q.value, 2), round(q.high / q.value, 2)) == (low, high)


def test_order_ranks_have_no_upper_end_at_2000():
    assert montecarlo.order_ranks(2000, montecarlo.P3)[1] is None
    assert montecarlo.order_ranks(4000, montecarlo.P3) == (3990, 4000)


def test_censored_fraction_just_past_the_limit_has_no_quantile():
    n = 1482
    delays = lognormal(n - 2)
    assert montecarlo.quantile(delays, 2) is not None
    assert 3 / n > 1 - montecarlo.P3
    assert montecarlo.quantile(delays[:-1], 3) is None


def test_absent_quantile_names_failures_and_fraction():
    samples = [montecarlo.Sample(1000, k, 0.6, [], [], d, d) for k, d in enumerate(lognormal(1479))]
    samples += [montecarlo.Sample(1000, 1479, 0.6, [WRITE], [])]
    samples += [montecarlo.Sample(1000, 1480 + k, 0.6, [montecarlo.SLOW], []) for k in range(2)]
    found = montecarlo.statistics("cell", 0.6, "rise", samples, 30e-9)
    assert found.quantile is None and found.shortfall is None
    assert found.absent == ("no 3-sigma quantile: 3 of 1482 censored (0.20%, over 1 in 741): "
                            f"{montecarlo.SLOW} 2, {WRITE} 1")
    assert "no 3-sigma quantile" in montecarlo.shown_quantile(found)


def test_failure_names_ordered_by_count_in_both_orders():
    assert montecarlo.shown_counts({"a": 1, "b": 2}, 10) == montecarlo.shown_counts({"b": 2, "a": 1}, 10)
    assert montecarlo.shown_counts({"a": 2, "b": 1}, 10).startswith("a 2")


# WINDOW

def test_window_takes_the_larger_nominal_edge_in_both_orders():
    units = dict(dc=1e-9, rn=2e-9)
    for delays in ((3e-9, 5e-9), (5e-9, 3e-9)):
        found = dict(montecarlo.fixed_units(units, delays))
        assert float(found["m"]) == pytest.approx(montecarlo.WINDOW * 5e-9)


# CENSORING

def flop_figures():
    return json.loads((CASES / "ulv_sdff_1_0v60_figures.json").read_text())


def test_margin_sample_keeps_its_delay_beside_a_censored_failure():
    cell = cells.get("ulv_sdff_1")
    figures = flop_figures()
    clean = montecarlo.judge_sample(cell, 0.6, figures, "case", montecarlo.sites(2)[1])
    assert not clean.failures and not clean.margins
    figures["write_s1_q_high_1"] = 0.05
    samples = [montecarlo.sample_of(montecarlo.judge_sample(cell, 0.6, figures, "case", site), 1000, k)
               for k, site in enumerate(montecarlo.sites(2))]
    margin, broken = samples
    assert margin.margins == [REVERSE_MARGIN] and not margin.censored
    assert margin.delay("rise") > 0 and margin.delay("fall") > 0
    assert broken.censored and broken.failures == [WRITE]
    assert broken.delay("rise") is None and broken.delay("fall") is None
    found = montecarlo.statistics("ulv_sdff_1", 0.6, "rise", samples, 1.5e-7)
    assert (found.samples, found.switched, found.failures, found.margins) == (2, 1, {WRITE: 1}, {REVERSE_MARGIN: 1})
    assert found.yield_ == 0.5


def test_buffer_that_never_switches_is_censored_by_name():
    site = montecarlo.sites(1)[0]
    figures = {"switch_stop": 1e-6, "switch_reached": 1e-6, "switch_s0_x_low_0": 0.0, "switch_s0_x_high": 0.2,
               "switch_s0_x_low_1": 0.0, "switch_s0_delay_rise_crossed": 0.0, "switch_s0_delay_fall_crossed": 0.0}
    outcome = montecarlo.judge_sample(cells.get(BUFFER), 0.6, figures, "case", site)
    assert set(outcome.failures) == {montecarlo.SLOW, "output level"}


# READING

LOG = """Circuit: montecarlo
supply = 6.000000000000e-01
write_s0_q_high_0 = 1.0e-3
ok = 1.000000000000e+00
"""


def test_garbled_figure_line_fails_by_name():
    with pytest.raises(RunError, match="write_s0_q_high_0"):
        montecarlo.supply_chunks(LOG.replace("1.0e-3", "1.0e-3x"), "log")


def test_missing_figure_line_fails_by_name():
    figures = flop_figures()
    del figures["write_s1_s1_low_2"]
    with pytest.raises(RunError, match="write_s1_s1_low_2 not printed"):
        montecarlo.judge_sample(cells.get("ulv_sdff_1"), 0.6, figures, "case", montecarlo.sites(2)[1])


def test_block_that_did_not_end_fails():
    with pytest.raises(RunError, match="did not run to its end"):
        montecarlo.supply_chunks(LOG.replace("ok = 1.000000000000e+00\n", ""), "log")


def test_log_without_supply_fails():
    with pytest.raises(RunError, match="no supply printed"):
        montecarlo.supply_chunks("Circuit: montecarlo\n", "log")


# ADMISSION

GB = 1 << 30


class Deck:
    def __init__(self, memory):
        self.memory, self.folder = memory, f"deck of {memory} bytes"


def test_admission_just_under_starts_and_just_past_waits():
    total = 10 * GB
    limit = runner.ADMIT_SHARE * total
    assert runner.admitted(6 * GB, limit - 6 * GB - 1, total)
    assert not runner.admitted(6 * GB, limit - 6 * GB + 1, total)
    assert runner.admitted(limit - 6 * GB - 1, 6 * GB, total)
    assert not runner.admitted(limit - 6 * GB + 1, 6 * GB, total)


def test_admit_waits_until_a_running_deck_ends():
    total = 10 * GB
    first = Deck(6 * GB)
    runner.admit(first, total)
    try:
        under = Deck(int(runner.ADMIT_SHARE * total) - 6 * GB - 1)
        runner.admit(under, total)
        runner._release(under.memory)
        past = Deck(int(runner.ADMIT_SHARE * total) - 6 * GB + 1)
        started = threading.Event()
        thread = threading.Thread(target=lambda: (runner.admit(past, total), started.set()), daemon=True)
        thread.start()
        assert not started.wait(0.3)
    finally:
        runner._release(first.memory)
    assert started.wait(5)
    runner._release(past.memory)
    assert runner._held == 0


def test_deck_larger_than_the_share_alone_fails():
    with pytest.raises(RunError, match="over 80%"):
        runner.admit(Deck(9 * GB), 10 * GB)


def test_estimate_is_a_megabyte_a_device_and_80_more():
    cell = cells.get("ulv_sdff_1")
    assert montecarlo.estimated_bytes(cell, 50) == (len(cell.devices()) * 50 + 80) * (1 << 20)


def test_flop_without_a_crossing_in_its_window_is_censored_not_an_error():
    figures = flop_figures()
    figures["write_s1_delay_fall_crossed"] = 0.0
    outcome = montecarlo.judge_sample(cells.get("ulv_sdff_1"), 0.6, figures, "case", montecarlo.sites(2)[1])
    assert list(outcome.failures) == [montecarlo.SLOW]
    assert montecarlo.sample_of(outcome, 1000, 1).delay("rise") is None


# HAND CALCULATION

def test_threshold_sigma_from_the_kit_expressions():
    n, n_area = montecarlo.threshold_sigma("sky130_fd_pr__nfet_01v8")
    p, p_area = montecarlo.threshold_sigma("sky130_fd_pr__pfet_01v8")
    assert n_area == pytest.approx(13.37e-3, abs=0.01e-3)
    assert n / n_area == pytest.approx(4.147, abs=0.001)
    assert p == pytest.approx(p_area) == pytest.approx(23.33e-3, abs=0.01e-3)


def test_threshold_sigma_with_an_unknown_term_fails(tmp_path, monkeypatch):
    global_path, fet_path = montecarlo.kit_files()
    fet = fet_path.read_text(errors="replace").replace("(0.008*8/l+0.992)", "(0.008*8/l+0.992)*sw_unknown", 1)
    (tmp_path / "models_fet.spice").write_text(fet)
    monkeypatch.setattr(montecarlo, "kit_files", lambda: (global_path, tmp_path / "models_fet.spice"))
    with pytest.raises(RunError, match="sw_unknown"):
        montecarlo.threshold_sigma("sky130_fd_pr__nfet_01v8")


def test_threshold_sigma_without_the_matching_constant_fails(tmp_path, monkeypatch):
    global_path, fet_path = montecarlo.kit_files()
    text = global_path.read_text(errors="replace").replace("sw_mm_vth0_sky130_fd_pr__pfet_01v8 =", "sw_gone =")
    (tmp_path / "models_global.spice").write_text(text)
    monkeypatch.setattr(montecarlo, "kit_files", lambda: (tmp_path / "models_global.spice", fet_path))
    with pytest.raises(RunError, match="sw_mm_vth0_sky130_fd_pr__pfet_01v8"):
        montecarlo.threshold_sigma("sky130_fd_pr__pfet_01v8")


def test_hand_check_catches_a_factor_of_two_either_way():
    def found(ratio):
        return dict(kinds={"n": dict(measured=1.5 * ratio, predicted=1.5), "p": dict(measured=0.35, predicted=0.35)})
    assert montecarlo.hand_agrees(found(1.3)) and montecarlo.hand_agrees(found(1 / 1.3))
    assert not montecarlo.hand_agrees(found(2)) and not montecarlo.hand_agrees(found(0.5))
