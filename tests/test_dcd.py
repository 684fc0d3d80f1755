import subprocess

import pytest

from ifclockstudy import corners, dcd, runner
from ifclockstudy.spiceout import RunError, read_figures

CASES = runner.ROOT / "tests" / "cases" / "dcd"

PS = 1e-12
ROOT_HIGH = 3000 * PS
RISE = 300 * PS


def figures_of(k=0, vdd=1.8, distortion=50 * PS, second=None, period=6000 * PS, full=1.0, high=None, **changes):
    """What the deck prints for one supply that swung, with the two methods agreeing unless told."""
    second = distortion if second is None else second
    sink_high = ROOT_HIGH + distortion if high is None else high
    found = {"supply": vdd, "probe_delay": RISE, "slew": 20 * PS, "tmax": RISE / 40, "delay_rise": RISE,
             "delay_fall": RISE + second, "delay_rise_proxy": RISE, "delay_fall_proxy": RISE + second,
             "period": period, "sink_low": 0.0, "sink_high_level": vdd, "proxy_low": 0.0, "proxy_high_level": vdd,
             "full_swing": full, "root_high": ROOT_HIGH, "sink_high": sink_high, "proxy_high": sink_high}
    for edge in ("probe", "rise", "fall"):
        found[f"{edge}_settled"] = 1.0
        found[f"{edge}_window"] = 4 * RISE
        for node in dcd.NODES:
            found[f"{edge}_start_{node}"] = 0.0
            found[f"{edge}_end_{node}"] = 0.0
    found.update(changes)
    return {f"{name}_{k}": value for name, value in found.items()}


def unsettled_probe(k, vdd, start_whole=0.0, start_root=0.0):
    return figures_of(k, vdd, probe_settled=0.0, probe_start_whole=start_whole, probe_start_root=start_root,
                      probe_end_whole=0.3 * vdd)


def one(figures, vdd=1.8):
    return dcd.read_points("b15", [dcd.Supply(vdd)], figures, "deck")[0]


# AGREEMENT

def test_agreement_within_the_bound_passes():
    # 50 ps of distortion allows 1 ps plus 1 ps
    found = dcd.agreement(ROOT_HIGH, ROOT_HIGH + 50 * PS, RISE, RISE + 51.999 * PS)
    assert found.bound == pytest.approx(2 * PS)
    assert found.passed


@pytest.mark.parametrize("sign", [1, -1], ids=["fall slower", "rise slower"])
def test_agreement_just_past_the_bound_fails_in_both_edge_orders(sign):
    distortion = sign * 50 * PS
    second = sign * 52.001 * PS
    found = dcd.agreement(ROOT_HIGH, ROOT_HIGH + distortion, RISE, RISE + second)
    assert found.miss == pytest.approx(2.001 * PS)
    assert not found.passed
    inside = dcd.agreement(ROOT_HIGH, ROOT_HIGH + distortion, RISE, RISE + sign * 51.999 * PS)
    assert inside.passed


def test_agreement_short_by_the_bound_fails_too():
    assert not dcd.agreement(ROOT_HIGH, ROOT_HIGH + 50 * PS, RISE, RISE + 47.999 * PS).passed


def test_small_distortion_is_held_to_one_picosecond():
    assert dcd.agreement(ROOT_HIGH, ROOT_HIGH + 0.2 * PS, RISE, RISE + 1.19 * PS).passed
    assert not dcd.agreement(ROOT_HIGH, ROOT_HIGH + 0.2 * PS, RISE, RISE + 1.21 * PS).passed


def test_swapped_edges_fail():
    point = one(figures_of(distortion=74.7 * PS))
    found, swapped = dcd.judged(point)
    assert found.passed
    assert not swapped.passed
    assert swapped.second == pytest.approx(-74.7 * PS)


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "1e-10", True])
def test_agreement_refuses_a_figure_that_is_not_a_number(value):
    with pytest.raises(RunError, match="delay_fall is not a number"):
        dcd.agreement(ROOT_HIGH, ROOT_HIGH + 50 * PS, RISE, value)


# FIGURES

def test_a_point_reads_both_methods():
    point = one(figures_of(distortion=-20 * PS, second=-20.5 * PS))
    assert point.measured
    assert point.distortion == pytest.approx(-20 * PS)
    assert dcd.point_agreement(point).second == pytest.approx(-20.5 * PS)


@pytest.mark.parametrize("name", ["delay_fall_0", "sink_high_0", "root_high_0", "full_swing_0", "probe_settled_0",
                                  "period_0"])
def test_a_missing_figure_fails(name):
    figures = figures_of()
    del figures[name]
    with pytest.raises(RunError, match=f"figure {name} not printed"):
        one(figures)


def test_a_flag_that_is_neither_zero_nor_one_fails():
    with pytest.raises(RunError, match="full_swing_0 is 0.5"):
        one(figures_of(full=0.5))


@pytest.mark.parametrize("line", ["delay_fall_0 = nan", "delay_fall_0 = 3.8e-10ps", "delay_fall_0 = ***"])
def test_a_garbled_figure_fails(line):
    with pytest.raises(RunError):
        read_figures(f"supply_0 = 1.8\n{line}\n")


def test_a_supply_printed_for_another_point_fails():
    with pytest.raises(RunError, match="not 1.8 V"):
        one(figures_of(vdd=1.2))


# COLLAPSE

def test_a_sink_that_never_reaches_the_rail_is_a_named_collapse():
    point = one(unsettled_probe(0, 0.2), vdd=0.2)
    assert not point.measured
    assert point.collapse.startswith("no full swing:")
    assert "the flip-flop sinks were still 0.06 V from VDD" in point.collapse
    with pytest.raises(RunError, match="has no distortion"):
        dcd.point_agreement(point)


@pytest.mark.parametrize("offsets,named", [((0.05, 0.03), "the flip-flop sinks sat 0.05 V"),
                                           ((0.03, 0.05), "the root sat 0.05 V")])
def test_the_node_furthest_from_its_static_level_is_named_in_either_order(offsets, named):
    whole, root = offsets
    point = one(unsettled_probe(0, 0.2, start_whole=whole, start_root=root), vdd=0.2)
    assert named in point.collapse


def test_a_clock_without_full_swing_is_a_collapse():
    point = one(figures_of(full=0.0, sink_high_level=1.2))
    assert point.collapse.startswith("no full swing: in the clock")


def test_a_high_time_just_under_a_quarter_of_the_period_is_a_collapse():
    period = 4000 * PS
    under = one(figures_of(period=period, high=0.2499 * period))
    assert under.collapse.startswith("high time under 25% of the period")
    at = one(figures_of(period=period, high=0.25 * period, distortion=0.25 * period - ROOT_HIGH))
    assert at.measured


# STOP RULE

def sweep(*entries):
    supplies = [dcd.Supply(vdd, required=required) for vdd, required, _ in entries]
    figures = {}
    for k, (vdd, _, state) in enumerate(entries):
        if state == "ran":
            figures.update(figures_of(k, vdd))
        elif state == "collapsed":
            figures.update(unsettled_probe(k, vdd))
    return supplies, figures


def test_the_grid_ends_at_the_first_collapse():
    supplies, figures = sweep((0.5, True, "ran"), (0.45, False, "collapsed"), (0.4, False, "not run"))
    points = dcd.read_points("b10", supplies, figures, "deck")
    assert [p.measured for p in points] == [True, False]


def test_a_supply_run_after_the_collapse_fails():
    supplies, figures = sweep((0.5, True, "ran"), (0.45, False, "collapsed"), (0.4, False, "ran"))
    with pytest.raises(RunError, match="0.40 V was run after the pulse had collapsed"):
        dcd.read_points("b10", supplies, figures, "deck")


def test_a_supply_skipped_before_any_collapse_fails():
    supplies, figures = sweep((0.5, True, "ran"), (0.45, False, "not run"))
    with pytest.raises(RunError, match="0.45 V was not run"):
        dcd.read_points("b10", supplies, figures, "deck")


def test_a_required_supply_runs_even_after_a_collapse():
    supplies, figures = sweep((0.6, True, "collapsed"), (0.5, True, "not run"))
    with pytest.raises(RunError, match="0.50 V was not run"):
        dcd.read_points("b10", supplies, figures, "deck")


# HALVING AND CHOICE

def halving(moved, vdd=1.8):
    base = one(figures_of(distortion=74.7 * PS))
    fine = one(figures_of(distortion=74.7 * PS + moved))
    base.vdd = fine.vdd = vdd
    return dcd.halving_row(base, fine)


def test_halving_just_under_a_tenth_of_a_picosecond_settles():
    assert halving(0.099 * PS)["passed"]
    assert not halving(0.101 * PS)["passed"]
    assert not halving(-0.101 * PS)["passed"]


def test_halving_at_another_supply_takes_a_tenth_of_its_whole_bound():
    # 1 ps plus 2% of 74.7 ps, a tenth of it
    assert halving(0.24 * PS, vdd=0.5)["passed"]
    assert not halving(0.26 * PS, vdd=0.5)["passed"]


@pytest.mark.parametrize("order", [("b10", "b20"), ("b20", "b10")])
def test_the_least_distortion_by_magnitude_wins_in_either_order(order):
    found = {"b10": one(figures_of(distortion=-10 * PS)), "b20": one(figures_of(distortion=12 * PS))}
    for beta, point in found.items():
        point.beta = beta
    points = {beta: [found[beta]] for beta in order}
    assert dcd.best(points, 1.8).beta == "b10"


# DECK

@pytest.mark.usefixtures("ngspice")
def test_a_small_tree_agrees_and_fails_with_swapped_edges(tmp_path):
    # Two levels at fanout two keep the deck near 300 devices and a few seconds; the sweep's tree has four
    # levels at fanout four and needs about 4 GB.
    supplies = [dcd.Supply(1.8)]
    run = dcd.tree_run("b15", supplies, "test", levels=2, fanout=2)
    text = runner.render(run.template, dict(run.context, corner=run.corner))
    (tmp_path / "deck.sp").write_text(text)
    log = subprocess.run([runner.ngspice(), "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300, stdin=subprocess.DEVNULL).stdout
    point = dcd.read_points("b15", supplies, read_figures(log, "deck"), "deck")[0]
    assert point.measured
    found, swapped = dcd.judged(point)
    assert found.passed
    assert not swapped.passed
    # the fall path runs through the small first stage's pMOS, so the high phase widens at 1.8 V
    assert found.distortion > 10 * PS
    assert abs(point.proxy_distortion - point.distortion) < 0.1 * PS


# DEVICE CURRENTS

def currents(nmos=1e-4, pmos=4e-5):
    count = len(set(dcd.REQUIRED + dcd.FURTHER))
    found = {f"nmos_current_{k}": nmos for k in range(count)}
    found.update({f"pmos_current_{k}": pmos for k in range(count)})
    return found


def test_device_ratios_are_pmos_over_nmos_by_supply():
    ratios = dcd.device_ratios(currents(), "deck")
    assert ratios["1.80"] == pytest.approx(0.4)
    assert list(ratios)[0] == "1.80" and list(ratios)[-1] == "0.15"


def test_a_missing_device_current_fails():
    found = currents()
    del found["pmos_current_3"]
    with pytest.raises(RunError, match="pmos_current_3 not printed"):
        dcd.device_ratios(found, "deck")


def test_no_on_current_fails():
    with pytest.raises(RunError, match="no on current at 1.80 V"):
        dcd.device_ratios(currents(nmos=0.0), "deck")


def test_the_winning_beta_is_grouped_by_neighbouring_supplies():
    found = {}
    for beta, values in (("b10", (30, -5, -9)), ("b20", (10, -8, -12))):
        found[beta] = []
        for vdd, value in zip((1.8, 0.5, 0.25), values):
            point = one(figures_of(distortion=value * PS))
            point.beta, point.vdd = beta, vdd
            found[beta].append(point)
    assert dcd.ranges(found) == [["b20", 1.8, 1.8], ["b10", 0.5, 0.25]]


def simulated(tmp_path, name, text):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "deck.sp").write_text(text)
    log = subprocess.run([runner.ngspice(), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=300, stdin=subprocess.DEVNULL).stdout
    return read_figures(log, name)


@pytest.mark.usefixtures("ngspice")
def test_forced_back_the_on_currents_return_their_supply(tmp_path):
    # A diode-connected device at 0.5 V needs 26 to 43 mV more to carry twice its current, so a current off
    # by a factor of 2, or the other type's current, moves its node by far more than the 1 mV allowed.
    corner = dcd.corner_of(0.50)
    devices = dict(title="on currents", width=dcd.DEVICE_WIDTH, length=0.15, supplies=[0.50], corner=corner)
    found = simulated(tmp_path, "devices", runner.render("dcd_devices.sp.j2", devices))
    nmos, pmos = found["nmos_current_0"], found["pmos_current_0"]
    template = runner._environment.from_string((CASES / "forced_current.sp.j2").read_text())
    model = corners.parse(corner)

    def forced(name, nmos, pmos):
        text = template.render(models=str(corners.model_library()), process=model.process,
                               temp=model.temp, width=dcd.DEVICE_WIDTH, length=0.15, nmos=nmos, pmos=pmos)
        back = simulated(tmp_path, name, text)
        return back["nmos_node"], back["pmos_node"]

    assert forced("same", nmos, pmos) == (pytest.approx(0.50, abs=1e-3), pytest.approx(0.50, abs=1e-3))
    doubled = forced("doubled", 2 * nmos, 2 * pmos)
    swapped = forced("swapped", pmos, nmos)
    assert min(abs(v - 0.50) for v in doubled + swapped) > 5e-3
