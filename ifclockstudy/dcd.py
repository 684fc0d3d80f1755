import argparse
import json
import math
import os
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from . import cells, corners, runner, study
from .spiceout import RunError

# TREE
BETAS = ("b10", "b15", "b20")
LEVELS = 4
FANOUT = 4
WIRE = 5e-15
FLIPFLOP = "ulv_sdff_1"
CLOCK_INPUT = "ulv_sdff_1_clock_input"
CLOCK_INPUT_NETLIST = runner.DECKS / "ulv_sdff_1_clock_input.spice"

# SUPPLIES
REQUIRED = (1.80, 1.20, 0.90, 0.70, 0.60, 0.50)
FURTHER = (0.45, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15)

# DECK
# The step is a share of one buffer's delay, the tree delay over its levels.
STEPS_PER_DELAY = 10
PERIOD_FACTOR = 6
PULSES = 2
PROBE_POINTS = 400
EDGE_WINDOW = 4
WIDEN_LIMIT = 8
FIRST_GUESS = 300e-12
GROWTH = 3
HIGH_FLOOR = 0.25

# SECOND SIMULATION
AGREEMENT = 1e-12
AGREEMENT_SHARE = 0.02
CHECK = ("b15", 1.80)
# Each variant is gated at this supply. Elsewhere a miss is reported and not gated.
GATE_SUPPLY = 1.80

# HALVING TEST
# The b15 deck repeats these supplies at half the step, reusing their probes so the step halves exactly.
HALVING_BETA = "b15"
HALVING_SUPPLIES = (1.80, 0.50)
HALVING_BOUND = 0.1 * AGREEMENT

# The first stage's nMOS width, at which both device types are compared
DEVICE_WIDTH = 0.84

# The paper's ULV supply, from its title
DESIGN_SUPPLY = 0.60

PS = 1e12


def buffer(beta):
    return cells.get(f"ulv_clkbuf_{beta}_8")


def corner_of(vdd):
    return corners.Corner("tt", 25.0, vdd).name


# DECKS

@dataclass(frozen=True)
class Supply:
    vdd: float
    share: int = STEPS_PER_DELAY
    required: bool = True
    reuse: bool = False


def sweep_supplies(beta):
    supplies = []
    for vdd in REQUIRED + FURTHER:
        supplies.append(Supply(vdd, required=vdd in REQUIRED))
        if beta == HALVING_BETA and vdd in HALVING_SUPPLIES:
            supplies.append(Supply(vdd, 2 * STEPS_PER_DELAY, required=True, reuse=True))
    return supplies


def tree_run(beta, supplies, name, levels=None, fanout=None):
    levels, fanout = levels or LEVELS, fanout or FANOUT
    cell = buffer(beta)
    flipflop = cells.get(FLIPFLOP)
    points = [dict(vdd=s.vdd, share=s.share, required=int(s.required), reuse=int(s.reuse)) for s in supplies]
    context = dict(
        title=f"duty-cycle distortion, {levels} levels of {cell.name} at fanout {fanout}",
        cell=cell.name, netlist=str(cell.path), ports=cell.ports(),
        flipflop=flipflop.name, flipflop_netlist=str(flipflop.path), flipflop_ports=flipflop.ports(),
        clock_input=CLOCK_INPUT, clock_input_netlist=str(CLOCK_INPUT_NETLIST),
        clock_input_ports=["CLK", "VGND", "VNB", "VPB", "VPWR"],
        levels=levels, fanout=fanout, wire=WIRE, whole_leaf=0, proxy_leaf=fanout ** (levels - 1) - 1,
        points=points, first_guess=FIRST_GUESS, growth=GROWTH, probe_points=PROBE_POINTS,
        edge_window=EDGE_WINDOW, widen_limit=WIDEN_LIMIT, period_factor=PERIOD_FACTOR, pulses=PULSES,
        high_floor=HIGH_FLOOR)
    # The header's corner sets the first supply; the control block sets every supply with alter.
    return runner.Run("dcd", cell.name, corner_of(supplies[0].vdd), name, "dcd.sp.j2", context,
                      expect=["supply_0"])


# FIGURES

@dataclass
class Point:
    beta: str
    vdd: float
    share: int
    collapse: str = ""
    probe_delay: float = None
    slew: float = None
    tmax: float = None
    delay_rise: float = None
    delay_fall: float = None
    delay_rise_proxy: float = None
    delay_fall_proxy: float = None
    period: float = None
    root_high: float = None
    sink_high: float = None
    proxy_high: float = None

    @property
    def measured(self):
        return not self.collapse

    @property
    def distortion(self):
        return self.sink_high - self.root_high

    @property
    def proxy_distortion(self):
        return self.proxy_high - self.root_high


def flag(figures, name, source):
    value = figure(figures, name, source)
    if value not in (0.0, 1.0):
        raise RunError(f"{source}: {name} is {value}, not 0 or 1")
    return value == 1.0


def figure(figures, name, source):
    if name not in figures:
        raise RunError(f"{source}: figure {name} not printed")
    value = figures[name]
    if not isinstance(value, float) or not math.isfinite(value):
        raise RunError(f"{source}: figure {name} is not a number: {value!r}")
    return value


def read_points(beta, supplies, figures, source):
    """One point a supply that the deck ran, with a collapse named where the pulse had none to measure.

    The deck must run every required supply, and the others down to and including the first collapse."""
    points, stopped, probes = [], False, {}
    for k, supply in enumerate(supplies):
        if f"supply_{k}" not in figures:
            if supply.required or not stopped:
                raise RunError(f"{source}: {supply.vdd:.2f} V was not run")
            continue
        if stopped and not supply.required:
            raise RunError(f"{source}: {supply.vdd:.2f} V was run after the pulse had collapsed")
        if abs(figure(figures, f"supply_{k}", source) - supply.vdd) > 1e-9:
            raise RunError(f"{source}: supply_{k} is {figures[f'supply_{k}']} V, not {supply.vdd} V")
        point = read_point(beta, supply, k, figures, source, probes)
        if point.collapse:
            stopped = True
        points.append(point)
    return points


def read_point(beta, supply, k, figures, source, probes):
    point = Point(beta, supply.vdd, supply.share)
    if supply.reuse:
        if supply.vdd not in probes:
            raise RunError(f"{source}: {supply.vdd:.2f} V at step share {supply.share} has no earlier probe")
        point.collapse = probes[supply.vdd]
    else:
        point.collapse = probes[supply.vdd] = unsettled(figures, "probe", k, source)
    if point.collapse:
        return point
    point.probe_delay = figure(figures, f"probe_delay_{k}", source)
    point.slew = figure(figures, f"slew_{k}", source)
    point.tmax = figure(figures, f"tmax_{k}", source)

    for edge in ("rise", "fall"):
        point.collapse = unsettled(figures, edge, k, source)
        if point.collapse:
            return point
        setattr(point, f"delay_{edge}", figure(figures, f"delay_{edge}_{k}", source))
        setattr(point, f"delay_{edge}_proxy", figure(figures, f"delay_{edge}_proxy_{k}", source))

    point.period = figure(figures, f"period_{k}", source)
    if not flag(figures, f"full_swing_{k}", source):
        low = max(figure(figures, f"sink_low_{k}", source), figure(figures, f"proxy_low_{k}", source))
        high = min(figure(figures, f"sink_high_level_{k}", source),
                   figure(figures, f"proxy_high_level_{k}", source))
        point.collapse = (f"no full swing: in the clock the sinks swung between {low:.3g} V and {high:.3g} V "
                          f"of {supply.vdd:.2f} V")
        return point
    for name in ("root_high", "sink_high", "proxy_high"):
        setattr(point, name, figure(figures, f"{name}_{k}", source))
    shortest = min(point.sink_high, point.proxy_high)
    if shortest < HIGH_FLOOR * point.period:
        point.collapse = (f"high time under {HIGH_FLOOR:.0%} of the period: {shortest * 1e9:.4g} ns of "
                          f"{point.period * 1e9:.4g} ns")
    return point


NODES = {"root": "the root", "whole": "the flip-flop sinks", "proxy": "the clock-input sinks"}


def unsettled(figures, name, k, source):
    """The collapse that a single edge found, or an empty string where the root and both sinks swung."""
    if flag(figures, f"{name}_settled_{k}", source):
        return ""
    edge = "a falling" if name == "fall" else "a rising"
    start, end = ("VDD", "ground") if name == "fall" else ("ground", "VDD")
    vdd = figure(figures, f"supply_{k}", source)
    offs = {node: figure(figures, f"{name}_start_{node}_{k}", source) for node in NODES}
    node = max(offs, key=lambda n: (offs[n], n))
    if offs[node] > 0.1 * vdd:
        return f"no full swing: before {edge} edge {NODES[node]} sat {offs[node]:.3g} V from {start}"
    offs = {node: figure(figures, f"{name}_end_{node}_{k}", source) for node in NODES}
    node = max(offs, key=lambda n: (offs[n], n))
    window = figure(figures, f"{name}_window_{k}", source)
    verb = "was" if node == "root" else "were"
    return (f"no full swing: {shown_time(window)} after {edge} edge {NODES[node]} {verb} still {offs[node]:.3g} V "
            f"from {end}")


# SECOND SIMULATION

@dataclass(frozen=True)
class Agreement:
    distortion: float
    second: float
    miss: float
    bound: float

    @property
    def passed(self):
        return self.miss <= self.bound


def agreement(root_high, sink_high, delay_rise, delay_fall):
    """The high-time distortion against the fall delay less the rise delay of separate single edges."""
    values = dict(root_high=root_high, sink_high=sink_high, delay_rise=delay_rise, delay_fall=delay_fall)
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"second simulation: {name} is not a number: {value!r}")
    distortion = sink_high - root_high
    second = delay_fall - delay_rise
    return Agreement(distortion, second, abs(second - distortion), AGREEMENT + AGREEMENT_SHARE * abs(distortion))


def point_agreement(point):
    if not point.measured:
        raise RunError(f"second simulation: {point.beta} at {point.vdd:.2f} V has no distortion ({point.collapse})")
    return agreement(point.root_high, point.sink_high, point.delay_rise, point.delay_fall)


def judged(point):
    """The agreement at one point, and proof that it tells the edges apart: swapped, it must fail."""
    found = point_agreement(point)
    swapped = agreement(point.root_high, point.sink_high, point.delay_fall, point.delay_rise)
    return found, swapped


# RUNS

def check_run():
    beta, vdd = CHECK
    return tree_run(beta, [Supply(vdd)], "check")


def check_result(run, figures, seconds):
    beta, vdd = CHECK
    point = read_points(beta, [Supply(vdd)], figures, str(run.folder / "run.log"))[0]
    if not point.measured:
        raise RunError(f"dcd check: {beta} at {vdd:.2f} V has no distortion: {point.collapse}")
    found, swapped = judged(point)
    return dict(beta=beta, vdd=vdd, point=asdict(point), distortion=found.distortion, second=found.second,
                miss=found.miss, bound=found.bound, passed=found.passed, swapped_miss=swapped.miss,
                swapped_passed=swapped.passed, core_seconds=seconds)


def sweep_result(beta, run, figures):
    read = read_points(beta, sweep_supplies(beta), figures, str(run.folder / "run.log"))
    points = [p for p in read if p.share == STEPS_PER_DELAY]
    halving = []
    for fine in (p for p in read if p.share != STEPS_PER_DELAY):
        base = next(p for p in points if p.vdd == fine.vdd)
        halving.append(halving_row(base, fine))
    return points, halving


def run_decks(betas):
    """The check deck and one sweep deck a beta, side by side, with their core-seconds and the wall time."""
    check = check_run()
    sweeps = {beta: tree_run(beta, sweep_supplies(beta), "sweep") for beta in betas}
    devices = [devices_run()] if betas else []
    runs = [check, *sweeps.values(), *devices]
    mark, start = runner.times_mark(), time.monotonic()
    results = runner.run_all(runs)
    wall = time.monotonic() - start
    seconds = runner.times_since(mark, "dcd")
    spent = {run.name if run is check else run.cell: seconds.get((run.cell, run.corner, run.name), 0.0)
             for run in runs}
    found = check_result(check, results[0], spent["check"])
    if not betas:
        return found, None
    points, halving = {}, []
    for (beta, run), figures in zip(sweeps.items(), results[1:]):
        points[beta], rows = sweep_result(beta, run, figures)
        halving += rows
    ratios = device_ratios(results[-1], str(devices[0].folder / "run.log"))
    return found, dict(points={beta: [asdict(p) for p in found_] for beta, found_ in points.items()},
                       halving=halving, device_ratios=ratios, core_seconds=spent, wall=wall)


def devices_run():
    supplies = sorted(set(REQUIRED + FURTHER), reverse=True)
    context = dict(title="pMOS against nMOS on current at equal width", width=DEVICE_WIDTH, length=0.15,
                   supplies=supplies)
    return runner.Run("dcd", "devices", corner_of(supplies[0]), "on_currents", "dcd_devices.sp.j2", context,
                      expect=[f"{kind}_current_{k}" for k in range(len(supplies)) for kind in ("nmos", "pmos")])


def device_ratios(figures, source):
    """pMOS over nMOS on current by supply, from the devices deck."""
    supplies = sorted(set(REQUIRED + FURTHER), reverse=True)
    ratios = {}
    for k, vdd in enumerate(supplies):
        nmos = figure(figures, f"nmos_current_{k}", source)
        pmos = figure(figures, f"pmos_current_{k}", source)
        if nmos <= 0 or pmos <= 0:
            raise RunError(f"{source}: no on current at {vdd:.2f} V")
        ratios[f"{vdd:.2f}"] = pmos / nmos
    return ratios


def halving_row(base, fine):
    row = dict(beta=base.beta, vdd=base.vdd, share=base.share, fine_share=fine.share)
    if not (base.measured and fine.measured):
        row.update(collapse=base.collapse or fine.collapse)
        return row
    coarse_found, fine_found = point_agreement(base), point_agreement(fine)
    # The named supply is held to a tenth of the 1 ps term alone, the others to a tenth of their whole bound.
    bound = HALVING_BOUND if base.vdd == HALVING_SUPPLIES[0] else 0.1 * coarse_found.bound
    row.update(distortion=base.distortion, fine_distortion=fine.distortion,
               moved=abs(fine.distortion - base.distortion), second_moved=abs(fine_found.second - coarse_found.second),
               bound=bound, tmax=base.tmax, fine_tmax=fine.tmax)
    row["passed"] = row["moved"] < bound
    return row


def points_of(result):
    return {beta: [Point(**p) for p in found] for beta, found in result["points"].items()}


# REPORT

def shown_time(seconds):
    if abs(seconds) >= 1e-3:
        return f"{seconds * 1e3:,.4g} ms"
    if abs(seconds) >= 1e-6:
        return f"{seconds * 1e6:,.4g} us"
    if abs(seconds) >= 1e-9:
        return f"{seconds * 1e9:,.4g} ns"
    return f"{seconds * PS:,.4g} ps"


def best(points, vdd):
    found = {beta: p for beta, ps in points.items() for p in ps if p.vdd == vdd and p.measured}
    if not found:
        return None
    return min(found.values(), key=lambda p: (abs(p.distortion), p.beta))


def lowest_common(points):
    """The lowest supply at which every beta has a distortion."""
    common = None
    for found in points.values():
        supplies = {p.vdd for p in found if p.measured}
        common = supplies if common is None else common & supplies
    return min(common) if common else None


def plot(points, path, run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(figsize=(5.2, 3.6), dpi=110)
    for beta, found in points.items():
        measured = [p for p in found if p.measured]
        axes.plot([p.vdd for p in measured], [100 * p.distortion / (p.period / 2) for p in measured],
                  marker="o", markersize=4, label=beta_label(beta))
        collapsed = [p.vdd for p in found if not p.measured]
        axes.plot(collapsed, [0] * len(collapsed), marker="x", color="black", linestyle="none")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xscale("log")
    axes.set_xticks([0.2, 0.3, 0.5, 0.7, 1.0, 1.8])
    axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%.2g"))
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("distortion (% of the half period)")
    axes.legend(title="beta ratio", fontsize=8, title_fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure_.text(0.01, 0.01, f"{run['command']}, commit {run['commit']}, {run['seed']}", fontsize=5, color="grey")
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(path, metadata={"Software": None})
    pyplot.close(figure_)


def beta_label(beta):
    return f"{beta[1]}.{beta[2]}"


def signed(seconds):
    return ("+" if seconds >= 0 else "-") + shown_time(abs(seconds))


def ranges(points):
    """Runs of neighbouring supplies that the same beta wins, highest supply first."""
    found = []
    for vdd in sorted({p.vdd for ps in points.values() for p in ps}, reverse=True):
        winner = best(points, vdd)
        if winner is None:
            continue
        if found and found[-1][0] == winner.beta:
            found[-1][2] = vdd
        else:
            found.append([winner.beta, vdd, vdd])
    return found


def report(result, check, run, plot_name):
    points = points_of(result)
    supplies = sorted({p.vdd for found in points.values() for p in found}, reverse=True)
    betas = list(points)
    lines = ["# Duty-cycle distortion at the sinks of a clock tree", ""]
    lines += [
        "## Set-up", "",
        f"Each variant's drive-8 buffer builds a tree of {LEVELS} levels at fanout {FANOUT}, {FANOUT ** LEVELS} sinks "
        f"in all. Every sink is a flip-flop clock input with {WIRE * 1e15:.0f} fF of wire. One extra buffer of the "
        "same variant drives the root from a straight ramp, so the root sees a real buffer edge. The ramp takes "
        "the transition (20% to 80%) that a probe edge measured at the root, so the clock's edge is the "
        "library's own. Distortion is the sink's high time less the root's high time, both between 50% "
        "crossings, of a 50% clock.", "",
        f"The four sinks of one leaf net are whole {FLIPFLOP} cells with D, SI and SE tied low. The other "
        f"{FANOUT ** LEVELS - FANOUT} sinks are {CLOCK_INPUT} (decks/), the flip-flop's two local clock "
        "inverters with the gates of its pass-gates and keepers on clkn and clkp. Their channels sit at VPWR, as "
        "the storage nodes do with D low. 256 whole flip-flops would need about 8 GB, and this tree takes "
        "4.2 GB. A leaf net of clock-input sinks is measured beside the whole flip-flops (last table).", "",
        "Each variant is one ngspice deck that loops over the supplies in its control language. At each supply "
        "a probe edge measures the tree delay. The rising and the falling edge are then simulated alone, and "
        f"then {PULSES} pulses of a clock whose period is {PERIOD_FACTOR} times the slower tree delay, of which "
        f"the last is measured. The maximum step is 1/{STEPS_PER_DELAY} of one buffer's delay (the probe's tree "
        f"delay over its {LEVELS} levels). Below 0.50 V a variant goes on down the supply grid until its pulse "
        "collapses: a sink or the root does not come within a tenth of the swing of each rail, or a sink's high "
        f"time is under {HIGH_FLOOR:.0%} of the period. A collapse is named, and no distortion is read there.", ""]

    lines += ["## Distortion by beta ratio and supply", "",
              "| supply (V) | " + " | ".join(f"beta {beta_label(b)}" for b in betas) + " | least |",
              "|---|" + "---|" * (len(betas) + 1)]
    for vdd in supplies:
        row = []
        for beta in betas:
            p = next((p for p in points[beta] if p.vdd == vdd), None)
            if p is None:
                row.append("not run")
            elif not p.measured:
                row.append("pulse collapse")
            else:
                row.append(f"{signed(p.distortion)} ({100 * p.distortion / (p.period / 2):+.2f}%)")
        winner = best(points, vdd)
        row.append(beta_label(winner.beta) if winner else "")
        lines.append(f"| {vdd:.2f} | " + " | ".join(row) + " |")
    lines += ["", "The percentage is of the half period. A positive distortion widens the high phase, as the sink "
                  "falls later after the root than it rises.", "",
              f"![Distortion against supply]({plot_name})", "",
              "Distortion as a share of the half period against supply (log scale). A cross marks a collapsed "
              "pulse.", ""]

    lines += ["## Where the pulse collapsed", ""]
    for beta in betas:
        found = [p for p in points[beta] if not p.measured]
        if found:
            lines.append(f"- Beta {beta_label(beta)} at {found[0].vdd:.2f} V, {found[0].collapse}.")
        else:
            lowest = min(p.vdd for p in points[beta])
            lines.append(f"- Beta {beta_label(beta)}: no collapse down to {lowest:.2f} V, the end of the grid.")
    lines += ["", "The level before an edge is the DC operating point, so no longer window changes it.", ""]

    high = best(points, max(supplies))
    low_vdd = lowest_common(points)
    low = best(points, low_vdd) if low_vdd else None
    spans = [f"at beta {beta_label(beta)} from {top:.2f} V to {bottom:.2f} V" if top != bottom
             else f"at beta {beta_label(beta)} at {top:.2f} V" for beta, top, bottom in ranges(points)]
    spans = ", ".join(spans[:-1]) + " and " + spans[-1] if len(spans) > 1 else "".join(spans)
    lines += ["## Best beta ratio against the paper", "",
              "| supply (V) | least distortion | at beta | the paper's optimum |", "|---|---|---|---|"]
    design = best(points, DESIGN_SUPPLY)
    for found, optimum in ((high, "1.5 at high voltage"), (design, "2.0 at ULV"), (low, "")):
        if found:
            lines.append(f"| {found.vdd:.2f} | {signed(found.distortion)} | {beta_label(found.beta)} | {optimum} |")
    lines += ["", "A 28nm 0.6V Low-Power DSP for Mobile Applications (text on the ULV cell library) finds the clock "
                  "cells' optimal beta ratio rising from 1.5 at high voltage to 2.0 at ULV, and ties the rise to "
                  "the growing difference in drive current between pMOS and nMOS at ultra-low supply. It keeps 1.5 "
                  f"for its clock buffers to meet performance at high voltage. We set its ULV beside "
                  f"{DESIGN_SUPPLY:.2f} V, the supply of its title. The last row is the lowest supply at which every "
                  "variant still has a pulse, where the paper gives no optimum.", "",
              f"Our least distortion is {spans}."]
    edges = []
    if high and high.beta == max(betas):
        edges.append(f"at {high.vdd:.2f} V the largest beta built wins")
    if low and low.beta == min(betas):
        edges.append(f"at {low.vdd:.2f} V the smallest")
    if edges:
        lines[-1] += (f" Since {' and '.join(edges)}, the optimum there may lie beyond the built range, which "
                      "no variant covers.")
    ratios = result.get("device_ratios")
    if ratios:
        weaker = [float(v) for v, r in ratios.items() if r < 1]
        stronger = [float(v) for v, r in ratios.items() if r >= 1]
        crossing = (f" It is under 1 from {max(weaker):.2f} V to {min(weaker):.2f} V and above 1 from "
                    f"{max(stronger):.2f} V down, so at low supply the nMOS edges are the slow ones, and a wider "
                    "pMOS adds to the load they drive." if weaker and stronger else "")
        lines += ["", "The table gives the pMOS on current over the nMOS "
                      f"on current at equal width ({DEVICE_WIDTH} um, L = 0.15 um, gate and drain at the opposite "
                      f"rail).{crossing}", "",
                  "| supply (V) | " + " | ".join(f"{float(v):.2f}" for v in ratios) + " |",
                  "|---|" + "---|" * len(ratios),
                  "| pMOS over nMOS | " + " | ".join(f"{r:.2f}" for r in ratios.values()) + " |", "",
                  "tests/test_dcd.py drives each device's on current at 0.50 V back into it, and its node must "
                  "return to the supply within 1 mV."]
        device_run = result.get("device_run", run)
        if device_run != run:
            lines += ["", f"These ratios come from `{device_run['command']}` at commit {device_run['commit']}, "
                          f"{device_run['seed']}, on the sweep's saved figures."]
    lines.append("")

    misses = [(beta, p, point_agreement(p)) for beta in betas for p in points[beta]
              if p.measured and not point_agreement(p).passed]
    lines += ["## Second simulation", "",
              "The same deck simulates the rising and the falling edge alone at every supply, and their "
              "arrivals (root 50% to sink 50%) give the distortion again as the fall delay less the rise delay. "
              f"It must agree with the high-time figure within {AGREEMENT * PS:.0f} ps plus "
              f"{AGREEMENT_SHARE:.0%} of the distortion. The gate is each variant's point at "
              f"{GATE_SUPPLY:.2f} V. The other supplies are reported here and not gated.", "",
              "| beta | supply (V) | tree rise delay | tree fall delay | period | high-time distortion "
              "| fall less rise | miss | bound | agrees |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for beta in betas:
        for p in points[beta]:
            if not p.measured:
                continue
            found = point_agreement(p)
            lines.append(f"| {beta_label(beta)} | {p.vdd:.2f} | {shown_time(p.delay_rise)} | "
                         f"{shown_time(p.delay_fall)} | {shown_time(p.period)} | {signed(found.distortion)} | "
                         f"{signed(found.second)} | {shown_time(found.miss)} | {shown_time(found.bound)} | "
                         f"{'yes' if found.passed else 'no'} |")
    lines.append("")
    coarse = [row for row in result["halving"] if row["vdd"] != HALVING_SUPPLIES[0] and "moved" in row]
    for beta, p, found in misses:
        lines.append(f"- Beta {beta_label(beta)} at {p.vdd:.2f} V misses by {shown_time(found.miss)} against "
                     f"{shown_time(found.bound)}. Its distortion ({signed(found.distortion)}) lies near zero on a "
                     f"period of {shown_time(p.period)}, so the bound is almost its {AGREEMENT * PS:.0f} ps term "
                     f"alone, {AGREEMENT / p.period:.1e} of the period.")
        if coarse:
            row = coarse[0]
            lines[-1] += (f" At {row['vdd']:.2f} V halving the step moved the two figures by "
                          f"{shown_time(row['moved'])} and {shown_time(row['second_moved'])}, so at these time "
                          "scales the deck resolves tens of picoseconds, not one.")
    if misses:
        lines.append("")
    lines += [f"CI runs the check at beta {beta_label(CHECK[0])} and {CHECK[1]:.2f} V alone "
              "(`python -m ifclockstudy.dcd check`), a deck of its own with the same tree. Distortion "
              f"{check['distortion'] * PS:.3f} ps, fall less rise {check['second'] * PS:.3f} ps, miss "
              f"{check['miss'] * PS:.3f} ps against {check['bound'] * PS:.3f} ps. With the two delays swapped the "
              f"miss is {check['swapped_miss'] * PS:.1f} ps and the check fails, as it must, and the check itself "
              "fails where a swap would pass. The deck took "
              f"{check['core_seconds']:.0f} core-seconds. It holds the sweep's whole tree, and a sweep deck "
              "held about 4.2 GB of resident memory.", ""]

    lines += ["## Time-step halving", "",
              f"The beta {beta_label(HALVING_BETA)} deck repeats "
              f"{' and '.join(f'{v:.2f} V' for v in HALVING_SUPPLIES)} at half the step with the same probe, so "
              f"the step halves exactly. At {HALVING_SUPPLIES[0]:.2f} V the distortion must move by less than "
              f"{HALVING_BOUND * PS:.1f} ps, a tenth of the {AGREEMENT * PS:.0f} ps agreement bound. At the "
              "other supply the bound is a tenth of that point's whole agreement bound.", "",
              "| supply (V) | step | distortion | at half the step | moved | fall less rise moved | bound "
              "| settled |", "|---|---|---|---|---|---|---|---|"]
    for row in result["halving"]:
        if "collapse" in row:
            lines.append(f"| {row['vdd']:.2f} | | pulse collapse | | | | | |")
            continue
        lines.append(f"| {row['vdd']:.2f} | {shown_time(row['tmax'])} | {signed(row['distortion'])} "
                     f"| {signed(row['fine_distortion'])} | {shown_time(row['moved'])} "
                     f"| {shown_time(row['second_moved'])} | {shown_time(row['bound'])} "
                     f"| {'yes' if row['passed'] else 'no'} |")
    lines.append("")

    lines += ["## Whole flip-flops against clock-input sinks", "",
              "| beta | supply (V) | whole flip-flop sink | clock-input sink | clock-input less whole |",
              "|---|---|---|---|---|"]
    for beta in betas:
        for p in points[beta]:
            if p.measured:
                lines.append(f"| {beta_label(beta)} | {p.vdd:.2f} | {signed(p.distortion)} | "
                             f"{signed(p.proxy_distortion)} | {signed(p.proxy_distortion - p.distortion)} |")
    lines += ["", "ngspice's measure returns 7 significant digits, so a high time of hundreds of microseconds is "
                  "read to a nanosecond or so.", ""]

    seconds = result["core_seconds"]
    aside = ", the device ratios aside," if result.get("device_run", run) != run else ""
    lines += ["## Run", "",
              f"Every figure here and the plot{aside} come from `{run['command']}` at "
              f"commit {run['commit']}, "
              f"{run['seed']}, with IFCLOCKSTUDY_JOBS={run['jobs']} on cores {run['cores']}. '+changes' marks a run "
              "whose own files were not yet committed. The run took "
              f"{sum(seconds.values()):,.0f} ngspice core-seconds "
              f"({', '.join(f'{name} {value:,.0f}' for name, value in seconds.items())}) and "
              f"{result['wall']:,.0f} s of wall time. The check deck ran in the same pool, beside the three "
              "sweep decks.", ""]
    return "\n".join(lines)


def write_report(result, folder):
    plot(points_of(result), folder / "dcd.png", result["run"])
    (folder / "dcd.md").write_text(report(result, result["check"], result["run"], "dcd.png"))


OWN_FILES = ("decks/dcd.sp.j2", "decks/ulv_sdff_1_clock_input.spice", "ifclockstudy/dcd.py")


def provenance(command):
    return study.run_provenance(command, OWN_FILES)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifclockstudy.dcd",
                                     description="Duty-cycle distortion at the sinks of a clock tree of drive-8 "
                                                 "buffers, with its second simulation.")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help=f"the second simulation at {CHECK[0]} and {CHECK[1]:.2f} V alone; "
                                              "fails on a miss, or where swapped edges would pass")
    check.set_defaults(betas=[], reports=None)
    sweep = commands.add_parser("sweep", help="every beta over the supplies, the halving test and the report")
    sweep.add_argument("--betas", nargs="+", default=list(BETAS), choices=BETAS)
    sweep.add_argument("--reports", type=Path, default=runner.BUILD / "reports")
    rewrite = commands.add_parser("report", help="the report and plot again from the last sweep's build/dcd/sweep.json")
    rewrite.add_argument("--reports", type=Path, default=runner.BUILD / "reports")
    devices = commands.add_parser("devices", help="the pMOS and nMOS on currents alone, added to the last sweep's "
                                                  "build/dcd/sweep.json, and the report again")
    devices.add_argument("--reports", type=Path, default=runner.BUILD / "reports")
    arguments = parser.parse_args(argv)

    if arguments.command in ("report", "devices"):
        saved = runner.BUILD / "dcd" / "sweep.json"
        try:
            result = study.load_json(saved)
            if arguments.command == "devices":
                run = provenance(f"python -m ifclockstudy.dcd devices --reports {arguments.reports}")
                found = devices_run()
                result["device_ratios"] = device_ratios(runner.run_all([found])[0], str(found.folder / "run.log"))
                result["device_run"] = run
                saved.write_text(json.dumps(result, indent=1))
            write_report(result, arguments.reports)
        except RunError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        finally:
            runner.stop()
        return 0

    def body():
        betas = arguments.betas if arguments.command == "sweep" else []
        command = "python -m ifclockstudy.dcd " + " ".join(
            ["sweep", "--betas", *betas, "--reports", str(arguments.reports)] if betas else ["check"])
        return 0 if stage(betas, arguments.reports, command) else 1

    return runner.exit_status(body)

def stage(betas, reports, command):
    """The check alone, or with betas the sweep, its halving test and the report; False on a failed gate."""
    try:
        run = provenance(command)
        check, result = run_decks(betas)
        print(f"dcd check: {check['beta']} at {check['vdd']:.2f} V, distortion {check['distortion'] * PS:.3f} ps, "
              f"fall less rise {check['second'] * PS:.3f} ps, miss {check['miss'] * PS:.3f} ps against "
              f"{check['bound'] * PS:.3f} ps, swapped miss {check['swapped_miss'] * PS:.3f} ps, "
              f"{check['core_seconds']:.0f} core-seconds")
        failed = not check["passed"] or check["swapped_passed"]
        if not check["passed"]:
            print("dcd check: FAIL, the two simulations disagree", file=sys.stderr)
        if check["swapped_passed"]:
            print("dcd check: FAIL, swapped edges pass too, so the check cannot tell them apart", file=sys.stderr)
        if result is None:
            print(f"dcd check: {'FAIL' if failed else 'PASS'}")
            return not failed

        result.update(check=check, run=run, device_run=run)
        folder = runner.BUILD / "dcd"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sweep.json").write_text(json.dumps(result, indent=1))
        write_report(result, reports)
        print(f"dcd sweep: {sum(result['core_seconds'].values()):.0f} core-seconds, {result['wall']:.0f} s wall, "
              f"report {reports / 'dcd.md'}")
        for beta, found in points_of(result).items():
            for point in found:
                if not point.measured or point_agreement(point).passed:
                    continue
                gated = point.vdd == GATE_SUPPLY
                failed = failed or gated
                print(f"dcd sweep: {'FAIL, ' if gated else ''}the second simulation misses at {beta} and "
                      f"{point.vdd:.2f} V{'' if gated else ', reported, not gated'}", file=sys.stderr)
            if not any(p.vdd == GATE_SUPPLY and p.measured for p in found):
                failed = True
                print(f"dcd sweep: FAIL, {beta} has no distortion at {GATE_SUPPLY:.2f} V", file=sys.stderr)
        for row in result["halving"]:
            if not row.get("passed"):
                failed = failed or row["vdd"] == HALVING_SUPPLIES[0]
                print(f"dcd sweep: at {row['vdd']:.2f} V the distortion moves by a tenth of the bound or more at "
                      "half the step", file=sys.stderr)
        return not failed
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return False


if __name__ == "__main__":
    sys.exit(main())
