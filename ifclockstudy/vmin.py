import argparse
import math
import os
import signal
import sys
import textwrap
import threading
import time
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from . import cells, corners, runner, study
from .spiceout import RunError

# FAILURES
SLIP = "data slip-through"
REVERSE = "reverse conduction"
WRITE = "write failure"
RETENTION = "retention loss"
LEVEL = "output level"
COLLAPSE = "pulse collapse"
FAILURES = (SLIP, REVERSE, WRITE, RETENTION, LEVEL, COLLAPSE)

# THRESHOLDS, AS SHARES OF THE SWING OR THE PERIOD
HALF = 0.5
RAIL = 0.10
HIGH_FLOOR = 0.25

# SEQUENCES, IN CELL DELAYS AT THE SUPPLY
MARGIN = 5
HOLD = 1000
STEPS_PER_DELAY = 10
# The retention holds run at a step of ten cell delays. Their edges are breakpoints of the sources, so ngspice
# still cuts its step there, and 4,000 delays at a tenth of a delay cost a hundred times as much.
HOLD_STEP = 10
CHAIN = 8
PERIOD_FACTOR = 4

# PROBE
PROBE_START = 50e-12
PROBE_FACTOR = 4
PROBE_LIMIT = 14
PROBE_POINTS = 100
PROBE_EDGE = 1e-12
SETTLE_SHARE = 0.01
LIGHT_LOAD = 0.5e-15

# SEARCH
RESOLUTION = 0.01
CASES_DIR = runner.ROOT / "tests" / "cases" / "vmin"
STAGE = "vmin"
DEFAULT_CELLS = tuple(name for name, cell in cells.CELLS.items() if cell.library == "ulv")


def corner_of(vdd):
    return corners.Corner("tt", 25.0, vdd).name


def larger(a, b):
    """The larger of two deck values, written out, since ngspice's control language has no max of two."""
    return f"(({a}) + ({b}) + abs(({a}) - ({b}))) / 2"


# SEQUENCES

class Timeline:
    """Named times of one sequence, each an expression in the probed units or earlier times."""

    def __init__(self, prefix):
        self.prefix, self.times = prefix, []

    def at(self, expression):
        name = f"{self.prefix}{len(self.times)}"
        self.times.append((name, expression))
        return name


def sequence(name, line, sources, stop, tmax, measures, load=None, widen=None):
    return dict(name=name, times=line.times, sources=sources, stop=stop, tmax=tmax, measures=measures, load=load,
                widen=widen)


def edge(line, points, start, ramp, level):
    """A ramp of one source from its last level to level, starting at the named time."""
    end = line.at(f"{start} + {ramp}")
    points += [(start, points[-1][1]), (end, level)]
    return end


def level(name, node, at):
    return dict(kind="level", name=name, node=node, at=at)


def extreme(name, node, start, end):
    return dict(kind="extreme", name=name, node=node, start=start, end=end)


def delay(name, source, source_edge, node, node_edge, start, end):
    return dict(kind="delay", name=name, source=source, source_edge=source_edge, node=node, edge=node_edge,
                start=start, end=end)


def transition(name, node, node_edge, start, end):
    return dict(kind="transition", name=name, node=node, edge=node_edge, start=start, end=end)


def storage(cell, instance, which):
    """Probe nodes of one instance, each with whether it holds the inverse of the stored value."""
    return [(f"{instance}.{node}", inverted) for node, inverted in getattr(cell, which).items()]


def sdff_probe(cell, name, load, start):
    """CLK-to-Q after 1 ps clock edges, storing 0, then 1, then 0, in a window that grows until Q settles."""
    line = Timeline(f"{name[0]}{name[-1]}")
    clock, data = [("0", 0)], [("0", 0)]
    marks = [line.at(f"{k} * w") for k in range(1, 8)]
    for k in (0, 3, 6):
        edge(line, clock, marks[k], PROBE_EDGE, 1)
        if k < 6:
            edge(line, clock, marks[k + 1], PROBE_EDGE, 0)
    edge(line, data, marks[2], PROBE_EDGE, 1)
    edge(line, data, marks[5], PROBE_EDGE, 0)
    stop = line.at("8 * w")
    risen, fallen = line.at("5 * w - w / 100"), line.at("8 * w - w / 100")
    ahead = [line.at(f"{marks[3]} - w / 100"), line.at(f"{marks[6]} - w / 100")]
    measures = [delay("delay_rise", "clk", "rise", "q", "rise", ahead[0], risen),
                delay("delay_fall", "clk", "rise", "q", "fall", ahead[1], fallen),
                transition("transition_rise", "q", "rise", ahead[0], risen),
                transition("transition_fall", "q", "fall", ahead[1], fallen)]
    widen = dict(start=start, factor=PROBE_FACTOR, limit=PROBE_LIMIT, share=SETTLE_SHARE,
                 settle=[("q", risen, 1), ("q", fallen, 0)])
    sources = dict(clk=clock, d=data, si=[("0", 0)], se=[("0", 0)])
    return sequence(name, line, sources, stop, f"w / {PROBE_POINTS}", measures, load=load, widen=widen)


def clocked(name, cycles, clock_ramp, tmax):
    """Cycles of the clock, each with its D, SI and SE levels, set a margin ahead of the rising edge and held
    a margin past the falling one. Returns the sequence without measures, and each cycle's named times."""
    line = Timeline(name[0] + name[-1])
    clock = [("0", 0)]
    pins = {pin: [("0", cycles[0][pin])] for pin in ("d", "si", "se")}
    marks, start = [], "0"
    for k, cycle in enumerate(cycles):
        if k:
            start = line.at(start)
            for pin, points in pins.items():
                edge(line, points, start, "rn", cycle[pin])
        rise = line.at(f"{start} + rn + m")
        risen = edge(line, clock, rise, clock_ramp, 1)
        fall = line.at(f"{risen} + m")
        fallen = edge(line, clock, fall, clock_ramp, 0)
        start = line.at(f"{fallen} + m")
        marks.append(dict(ahead=line.at(f"{rise} - m / 2"), rise=rise, risen=risen, fall=fall, fallen=fallen,
                          high=line.at(f"{fall} - dc"), low=line.at(f"{start} - dc")))
    stop = line.at(f"{start} + m")
    sources = dict(clk=clock, **pins)
    return sequence(name, line, sources, stop, tmax, []), marks


def stored(cycle):
    return cycle["si"] if cycle["se"] else cycle["d"]


def write_cycles():
    """Stores through D, then through SI, with the other input always opposite, so the mux must choose."""
    cycles = []
    for se, value in ((0, 0), (0, 1), (0, 0), (1, 1), (1, 0)):
        d = value if not se else 1 - value
        cycles.append(dict(d=d, si=1 - d, se=se))
    return cycles


def sdff_write(cell):
    cycles = write_cycles()
    found, marks = clocked("write", cycles, "rn", f"dc / {STEPS_PER_DELAY}")
    for k, mark in enumerate(marks):
        for phase in ("high", "low"):
            found["measures"].append(level(f"q_{phase}_{k}", "q", mark[phase]))
            for node, _ in storage(cell, "xdut", "slave"):
                found["measures"].append(level(f"{node.split('.')[1]}_{phase}_{k}", node, mark[phase]))
        for node, _ in storage(cell, "xdut", "master"):
            found["measures"].append(level(f"{node.split('.')[1]}_high_{k}", node, mark["high"]))
    found["measures"] += [delay("delay_rise", "clk", "rise", "q", "rise", marks[1]["ahead"], marks[1]["high"]),
                          delay("delay_fall", "clk", "rise", "q", "fall", marks[2]["ahead"], marks[2]["high"])]
    return found, cycles


CHAIN_DATA = (1, 1, 0, 0, 1)


def chain_cycles(se):
    """Data into the first cell for a race in each direction. In cycles 2 and 4 the first cell changes while
    the second must keep its value, and in cycle 3 the second takes the first cell's earlier change."""
    return [dict(d=(1 - value) if se else value, si=value if se else 1 - value, se=se) for value in CHAIN_DATA]


def sdff_chain(cell, se):
    name = "chain_si" if se else "chain_d"
    cycles = chain_cycles(se)
    found, marks = clocked(name, cycles, "rs", f"dc / {STEPS_PER_DELAY}")
    for k, mark in enumerate(marks):
        for phase in ("high", "low"):
            found["measures"] += [level(f"q_{phase}_{k}", "q", mark[phase]), level(f"q2_{phase}_{k}", "q2", mark[phase])]
            for node, _ in storage(cell, "xsecond", "slave"):
                found["measures"].append(level(f"second_{node.split('.')[1]}_{phase}_{k}", node, mark[phase]))
    return found, cycles


REVERSE_DATA = (1, 0, 1)


def sdff_reverse(cell):
    """Master and slave hold opposite values at the second and third rising edges of a slow clock."""
    cycles = [dict(d=value, si=1 - value, se=0) for value in REVERSE_DATA]
    found, marks = clocked("reverse", cycles, "rs", f"dc / {STEPS_PER_DELAY}")
    for k in (1, 2):
        mark = marks[k]
        for node, _ in storage(cell, "xdut", "master"):
            short = node.split(".")[1]
            found["measures"] += [level(f"{short}_before_{k}", node, mark["rise"]),
                                  extreme(f"{short}_{k}", node, mark["rise"], mark["high"])]
        for node, _ in storage(cell, "xdut", "slave"):
            found["measures"].append(level(f"{node.split('.')[1]}_before_{k}", node, mark["rise"]))
        found["measures"].append(level(f"q_high_{k}", "q", mark["high"]))
    return found, cycles


RETENTION_VALUES = (1, 0)


def sdff_retention(cell):
    """Each value is stored, then the clock stops high and then low for the hold each time, with D at the
    other value so that every closed pass-gate has the opposite level across it."""
    line = Timeline("rt")
    clock = [("0", 0)]
    data = [("0", RETENTION_VALUES[0])]
    measures, holds, start = [], [], "0"
    for j, value in enumerate(RETENTION_VALUES):
        if j:
            start = line.at(start)
            edge(line, data, start, "rn", value)
        rise = line.at(f"{start} + rn + m")
        risen = edge(line, clock, rise, "rn", 1)
        change = line.at(f"{risen} + m")
        changed = edge(line, data, change, "rn", 1 - value)
        fall = line.at(f"{changed} + h")
        fallen = edge(line, clock, fall, "rn", 0)
        start = line.at(f"{fallen} + h")
        before, high_end, low_end = line.at(f"{change} - dc"), line.at(f"{fall} - dc"), line.at(f"{start} - dc")
        measures.append(level(f"q_stored_{j}", "q", before))
        for which in ("master", "slave"):
            for node, _ in storage(cell, "xdut", which):
                short = node.split(".")[1]
                measures += [level(f"{short}_stored_{j}", node, before),
                             extreme(f"{short}_high_{j}", node, change, high_end)]
                if which == "slave":
                    measures.append(extreme(f"{short}_low_{j}", node, fallen, low_end))
        measures += [level(f"q_high_{j}", "q", high_end), level(f"q_low_{j}", "q", low_end)]
        holds.append(value)
    stop = line.at(f"{start} + m")
    sources = dict(clk=clock, d=data, si=[("0", 0)], se=[("0", 0)])
    return sequence("retention", line, sources, stop, f"{HOLD_STEP} * dc", measures)


STATIC_PINS = ("d", "si", "se")
GRAY = tuple(k ^ (k >> 1) for k in range(2 ** len(STATIC_PINS)))


def static_states():
    """The 32 static states in the order the deck visits them. For each stored value the clock stands high and
    then low, and D, SI and SE step through their 8 levels in Gray order from where they stand, one pin a step."""
    states, bits = [], 0
    for value in (0, 1):
        bits = (bits & 1) | (0b110 if value else 0)
        for clock in (1, 0):
            start = bits
            for gray in GRAY:
                bits = start ^ gray
                states.append(dict(value=value, clk=clock, d=bits >> 2 & 1, si=bits >> 1 & 1, se=bits & 1))
    return states


def state_key(state):
    return "".join(str(state[pin]) for pin in ("value", "clk", *STATIC_PINS))


def state_name(state):
    return (f"Q = {state['value']}, CLK {'high' if state['clk'] else 'low'}, D = {state['d']}, SI = {state['si']}, "
            f"SE = {state['se']}")


def sdff_static():
    """D and SI both select the value ahead of each storing edge, whatever SE is. After that edge no pin
    change may move Q, and each state ends with a level of Q after the static hold."""
    line = Timeline("st")
    sources = {pin: [("0", 0)] for pin in ("clk", *STATIC_PINS)}
    measures, now, previous = [], "0", None
    for state in static_states():
        if previous is None or state["value"] != previous["value"]:
            for pin in ("d", "si"):
                if sources[pin][-1][1] != state[pin]:
                    edge(line, sources[pin], now, "rn", state[pin])
            now = edge(line, sources["clk"], line.at(f"{now} + rn + m"), "rn", 1)
        elif state["clk"] != previous["clk"]:
            now = edge(line, sources["clk"], now, "rn", 0)
        else:
            pin = next(p for p in STATIC_PINS if state[p] != previous[p])
            now = edge(line, sources[pin], now, "rn", state[pin])
        now = line.at(f"{now} + hs")
        measures.append(level(f"q_{state_key(state)}", "q", now))
        previous = state
    stop = line.at(f"{now} + m")
    return sequence("static", line, sources, stop, f"{HOLD_STEP} * dc", measures)


def sdff_plan(cell):
    probes = [sdff_probe(cell, "probe", LIGHT_LOAD, PROBE_START),
              sdff_probe(cell, "heavy", cell.max_capacitance, "w")]
    units = [("dc", larger("k_probe_delay_rise", "k_probe_delay_fall")),
             ("rn", f"{larger('k_probe_transition_rise', 'k_probe_transition_fall')} / 0.6"),
             ("rs", f"{larger('k_heavy_transition_rise', 'k_heavy_transition_fall')} / 0.6"),
             ("m", f"{MARGIN} * dc"), ("h", f"{HOLD} * dc"), ("hs", larger("m", "probe_window"))]
    write, _ = sdff_write(cell)
    chain_d, _ = sdff_chain(cell, 0)
    chain_si, _ = sdff_chain(cell, 1)
    reverse, _ = sdff_reverse(cell)
    retention = sdff_retention(cell)
    static = sdff_static()
    # Every sequence after the probes runs with Q at the light load.
    for found in (write, chain_d, chain_si, reverse, retention, static):
        found["load"] = LIGHT_LOAD
    return probes, units, [write, chain_d, chain_si, reverse, retention, static]


def chain_outputs():
    return ["x"] + [f"n{k}" for k in range(2, CHAIN + 1)]


def buffer_probe():
    """A rising and a falling 1 ps edge into the chain, in a window that grows until its end settles."""
    outputs = chain_outputs()
    line = Timeline("pb")
    source = [("0", 0)]
    up, down = line.at("w"), line.at("2 * w")
    edge(line, source, up, PROBE_EDGE, 1)
    edge(line, source, down, PROBE_EDGE, 0)
    stop = line.at("3 * w")
    risen, fallen = line.at("2 * w - w / 100"), line.at("3 * w - w / 100")
    ahead = [line.at(f"{up} - w / 100"), line.at(f"{down} - w / 100")]
    last = outputs[-1]
    measures = [delay("chain_rise", "a", "rise", last, "rise", ahead[0], risen),
                delay("chain_fall", "a", "fall", last, "fall", ahead[1], fallen),
                transition("transition_rise", "x", "rise", ahead[0], risen),
                transition("transition_fall", "x", "fall", ahead[1], fallen)]
    widen = dict(start=PROBE_START, factor=PROBE_FACTOR, limit=PROBE_LIMIT, share=SETTLE_SHARE,
                 settle=[(last, risen, 1), (last, fallen, 0)])
    return sequence("probe", line, dict(a=source), stop, f"w / {PROBE_POINTS}", measures, widen=widen)


PULSES = 3


def buffer_pulse():
    """A 50% clock at the first cell's own transition, PULSES periods, the last one measured at the chain's
    end. The second cell's A-to-X comes from the first pulse, with a real cell edge at its input."""
    outputs = chain_outputs()
    line = Timeline("pl")
    source = [("0", 0)]
    rises, falls = [], []
    for k in range(PULSES):
        rises.append(line.at(f"m + {k} * p - rn / 2"))
        edge(line, source, rises[-1], "rn", 1)
        falls.append(line.at(f"m + {k} * p + p / 2 - rn / 2"))
        edge(line, source, falls[-1], "rn", 0)
    stop = line.at(f"m + {PULSES - 1} * p + 1.5 * p")
    last_start, last_end = line.at(f"m + {PULSES - 1} * p"), line.at(f"{stop} - dc")
    first_high, first_low = line.at("m + p / 2 - rn / 2"), line.at("m + p - rn / 2")
    measures = [delay("delay_rise", outputs[0], "rise", outputs[1], "rise", rises[0], first_high),
                delay("delay_fall", outputs[0], "fall", outputs[1], "fall", falls[0], first_low),
                dict(kind="high", name="high", node=outputs[-1], start=last_start, end=last_end)]
    return sequence("pulse", line, dict(a=source), stop, f"dc / {STEPS_PER_DELAY}", measures)


def buffer_plan():
    units = [("dc", f"(k_probe_chain_rise + k_probe_chain_fall) / 2 / {CHAIN}"),
             ("rn", f"{larger('k_probe_transition_rise', 'k_probe_transition_fall')} / 0.6"),
             ("p", f"{PERIOD_FACTOR} * (k_probe_chain_rise + k_probe_chain_fall) / 2"),
             ("m", f"{MARGIN} * dc")]
    return [buffer_probe()], units, [buffer_pulse()]


def plan(cell):
    return sdff_plan(cell) if cell.kind == "sdff" else buffer_plan()


# DECK

def subckt_nodes(cell):
    """Every net named inside the cell's subcircuit."""
    found, inside = set(), False
    for line in cell.path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1] == cell.name:
            inside = True
            found.update(fields[2:])
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            found.update(f for f in fields[1:5] if "=" not in f)
    return found


def check_probes(cell):
    """Every storage node a detector reads must be a net of the cell, or the detector cannot run."""
    if not cell.path.is_file():
        raise RunError(f"{runner.shown(cell.path)}: netlist of {cell.name} is missing")
    nodes = subckt_nodes(cell)
    if not nodes:
        raise RunError(f"{runner.shown(cell.path)}: no .subckt {cell.name}")
    wanted = list(cell.master) + list(cell.slave) if cell.kind == "sdff" else []
    if cell.kind == "sdff" and not (cell.master and cell.slave):
        raise RunError(f"{cell.name}: the cell description names no master or no slave storage node")
    missing = [node for node in wanted if node not in nodes]
    if missing:
        raise RunError(f"{runner.shown(cell.path)}: probe node {', '.join(missing)} is not a net of {cell.name}")


def deck_variables(probes, units, sequences):
    names = {"w", "tries", "settled", "tstop", "tmax", "reached", "e_end", "e_before", "at_before"}
    names.update(name for name, _ in units)
    names.update(f"{found['name']}_window" for found in probes if found["widen"])
    for found in probes + sequences:
        names.update(name for name, _ in found["times"])
        names.update(f"k_{found['name']}_{m['name']}" for m in found["measures"] if m["kind"] in ("delay", "transition"))
    return sorted(names)


def function_run(cell, vdd, halved=False):
    check_probes(cell)
    probes, units, sequences = plan(cell)
    if halved:
        for found in probes + sequences:
            found["tmax"] = f"({found['tmax']}) / 2"
    if cell.kind == "sdff":
        saved = ["clk", "d", "si", "se", "q", "q2"] + [node for node, _ in storage(cell, "xdut", "master")
                                                       + storage(cell, "xdut", "slave")
                                                       + storage(cell, "xsecond", "slave")]
        outputs = []
    else:
        outputs = chain_outputs()
        saved = ["a"] + outputs
    title = f"function {cell.name} at {vdd:.2f} V" + (", every maximum step halved" if halved else "")
    context = dict(title=title, cell=cell.name, netlist=str(cell.path),
                   ports=cell.ports(), kind="sdff" if cell.kind == "sdff" else "buf", load=LIGHT_LOAD,
                   outputs=outputs, saved=saved, probes=probes, units=units, sequences=sequences,
                   variables=deck_variables(probes, units, sequences))
    expect = [f"{probes[0]['name']}_{suffix}" for suffix in ("stop", "reached", "settled")]
    name = "function_half" if halved else "function"
    return runner.Run(STAGE, cell.name, corner_of(vdd), name, "function.sp.j2", context, expect)


# FIGURES

def figure(figures, name, source):
    if name not in figures:
        raise RunError(f"{source}: figure {name} not printed")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RunError(f"{source}: figure {name} is not a number: {value!r}")
    return float(value)


def flag(figures, name, source):
    value = figure(figures, name, source)
    if value not in (0.0, 1.0):
        raise RunError(f"{source}: {name} is {value}, not 0 or 1")
    return value == 1.0


# ngspice takes its stop time through $& substitution, which keeps 6 significant digits.
STOP_DIGITS = 1e-5


def ran_through(figures, name, source):
    """A sequence whose transient ended before its stop time did not run, whatever it printed."""
    stop, reached = figure(figures, f"{name}_stop", source), figure(figures, f"{name}_reached", source)
    if stop <= 0 or reached < stop * (1 - STOP_DIGITS):
        raise RunError(f"{source}: sequence {name} ended at {reached:.6g} s, before its stop at {stop:.6g} s")


# DETECTORS

def wrong_side(level_, value, vdd):
    """The stored value is not there: the node does not lie past mid-rail toward its value."""
    return level_ <= HALF * vdd if value else level_ >= HALF * vdd


def moved_away(before, high, low, value, vdd):
    """The node moved by more than half the swing from where it stood, in the direction away from value."""
    return (before - low if value else high - before) > HALF * vdd


def drifted(low, high, value, vdd):
    """A held node whose excursion over the hold crosses mid-rail away from its value."""
    return wrong_side(low if value else high, value, vdd)


def off_rail(level_, value, vdd):
    return abs(level_ - value * vdd) > RAIL * vdd


def collapsed(found, high, period):
    return not found or high < HIGH_FLOOR * period


def node_value(value, inverted):
    return value ^ inverted


@dataclass
class Outcome:
    cell: str
    vdd: float
    failures: dict = field(default_factory=dict)
    delay_rise: float = None
    delay_fall: float = None
    units: dict = field(default_factory=dict)
    skipped: bool = False

    def fail(self, name, detail):
        self.failures.setdefault(name, []).append(detail)

    @property
    def passed(self):
        return not self.failures

    @property
    def delay(self):
        return max(self.delay_rise, self.delay_fall)


def read_outcome(cell, vdd, figures, source):
    outcome = Outcome(cell.name, vdd)
    if cell.kind == "sdff":
        judge_sdff(cell, vdd, figures, source, outcome)
    else:
        judge_buffer(vdd, figures, source, outcome)
    return outcome


def read_probes(probes, figures, source, outcome, failure, what, lost):
    """False where a probe did not settle, which names the failure. A probe that settled but shows no crossing
    for a delay had lost its earlier level before the edge, which names the other failure."""
    for name, delays in probes:
        ran_through(figures, name, source)
        if not flag(figures, f"{name}_settled", source):
            window = figure(figures, f"{name}_window", source)
            outcome.fail(failure, f"{what} did not settle in {PROBE_LIMIT} windows up to {window:.3g} s")
            outcome.skipped = True
            return False
        for delay_ in delays:
            if not flag(figures, f"{name}_{delay_}_crossed", source):
                outcome.fail(lost, f"{what} settled, but had left its earlier level before the {delay_} edge")
                outcome.skipped = True
                return False
    return True


def read_units(names, figures, source, outcome, node):
    """The units every later window is made of. A transition that the probe could not measure leaves its unit
    at zero and the deck skips the sequences, since the output never crossed both 20% and 80% of the swing."""
    for name in names:
        outcome.units[name] = figure(figures, f"unit_{name}", source)
        if outcome.units[name] < 0:
            raise RunError(f"{source}: unit {name} is {outcome.units[name]}, not positive")
    if min(outcome.units.values()) == 0:
        outcome.fail(LEVEL, f"{node} after the probe's edges did not cross both 20% and 80% of the swing")
        outcome.skipped = True
        return False
    return True


def crossed_delay(figures, name, source, required):
    if not flag(figures, f"{name}_crossed", source):
        if required:
            raise RunError(f"{source}: {name} has no crossing though every level passed")
        return None
    return figure(figures, name, source)


def judge_sdff(cell, vdd, figures, source, outcome):
    delays = ("delay_rise", "delay_fall")
    if not read_probes((("probe", delays), ("heavy", delays)), figures, source, outcome, WRITE,
                       "Q after a 1 ps clock edge (light load, then max_capacitance)", RETENTION):
        return
    if not read_units(("dc", "rn", "rs", "m", "h", "hs"), figures, source, outcome, "Q"):
        return
    for name in ("write", "chain_d", "chain_si", "reverse", "retention", "static"):
        ran_through(figures, name, source)

    # WRITE
    cycles = write_cycles()
    wrote = True
    for k, cycle in enumerate(cycles):
        value = stored(cycle)
        for phase in ("high", "low"):
            checks = [("Q", figure(figures, f"write_q_{phase}_{k}", source), value)]
            checks += [(node, figure(figures, f"write_{node}_{phase}_{k}", source), node_value(value, inverted))
                       for node, inverted in cell.slave.items()]
            if phase == "high":
                checks += [(node, figure(figures, f"write_{node}_high_{k}", source), node_value(value, inverted))
                           for node, inverted in cell.master.items()]
            for node, found, want in checks:
                if wrong_side(found, want, vdd):
                    wrote = False
                    outcome.fail(WRITE, f"write cycle {k} ({'SI' if cycle['se'] else 'D'} = {value}): {node} at "
                                        f"{found:.3g} V at the end of the clock {phase} phase")
    outcome.delay_rise = crossed_delay(figures, "write_delay_rise", source, wrote)
    outcome.delay_fall = crossed_delay(figures, "write_delay_fall", source, wrote)

    # CHAIN
    for name, se in (("chain_d", 0), ("chain_si", 1)):
        data = [stored(c) for c in chain_cycles(se)]
        for k in range(len(data)):
            for phase in ("high", "low"):
                first = figure(figures, f"{name}_q_{phase}_{k}", source)
                if wrong_side(first, data[k], vdd):
                    outcome.fail(WRITE, f"{name} cycle {k}: the first cell's Q at {first:.3g} V, not {data[k]}")
                if k == 0:
                    continue
                want = data[k - 1]
                seen = [("Q", figure(figures, f"{name}_q2_{phase}_{k}", source), want)]
                seen += [(node, figure(figures, f"{name}_second_{node}_{phase}_{k}", source),
                          node_value(want, inverted)) for node, inverted in cell.slave.items()]
                for node, found, node_want in seen:
                    if not wrong_side(found, node_want, vdd):
                        continue
                    race = data[k] != data[k - 1]
                    what = (f"{name} cycle {k}: the second cell's {node} at {found:.3g} V at the end of the clock "
                            f"{phase} phase took the first cell's new value {data[k]}")
                    if race:
                        outcome.fail(SLIP, what)
                    else:
                        outcome.fail(WRITE, f"{name} cycle {k}: the second cell's {node} at {found:.3g} V did not "
                                            f"take {want}")

    # REVERSE CONDUCTION
    for k in (1, 2):
        value = REVERSE_DATA[k]
        for node, inverted in cell.slave.items():
            found = figure(figures, f"reverse_{node}_before_{k}", source)
            if wrong_side(found, node_value(REVERSE_DATA[k - 1], inverted), vdd):
                outcome.fail(WRITE, f"reverse cycle {k}: slave {node} at {found:.3g} V before the edge, not the "
                                    f"earlier value {REVERSE_DATA[k - 1]}")
        for node, inverted in cell.master.items():
            before = figure(figures, f"reverse_{node}_before_{k}", source)
            high = figure(figures, f"reverse_{node}_{k}_max", source)
            low = figure(figures, f"reverse_{node}_{k}_min", source)
            want = node_value(value, inverted)
            if moved_away(before, high, low, want, vdd):
                outcome.fail(REVERSE, f"rising edge {k}: master {node} moved from {before:.3g} V to "
                                      f"{low if want else high:.3g} V, away from {want}, while the slave held the "
                                      "other value")
        q = figure(figures, f"reverse_q_high_{k}", source)
        if wrong_side(q, value, vdd):
            outcome.fail(WRITE, f"reverse cycle {k}: Q at {q:.3g} V after the edge, not {value}")

    # RETENTION AND STATIC LEVELS
    for j, value in enumerate(RETENTION_VALUES):
        q = figure(figures, f"retention_q_stored_{j}", source)
        if wrong_side(q, value, vdd):
            outcome.fail(WRITE, f"retention store of {value}: Q at {q:.3g} V")
        for which in ("master", "slave"):
            for node, inverted in getattr(cell, which).items():
                want = node_value(value, inverted)
                found = figure(figures, f"retention_{node}_stored_{j}", source)
                if wrong_side(found, want, vdd):
                    outcome.fail(WRITE, f"retention store of {value}: {node} at {found:.3g} V")
                    continue
                phases = ("high", "low") if which == "slave" else ("high",)
                for phase in phases:
                    low = figure(figures, f"retention_{node}_{phase}_{j}_min", source)
                    high = figure(figures, f"retention_{node}_{phase}_{j}_max", source)
                    if drifted(low, high, want, vdd):
                        outcome.fail(RETENTION, f"clock stopped {phase} for {HOLD} delays holding {value}: {node} "
                                                f"reached {low if want else high:.3g} V")
        for phase in ("high", "low"):
            q = figure(figures, f"retention_q_{phase}_{j}", source)
            if off_rail(q, value, vdd):
                outcome.fail(LEVEL, f"clock {phase}, Q = {value}: Q at {q:.4g} V, more than {RAIL:.0%} of the swing "
                                    "from its rail")

    # STATIC STATES
    states = static_states()
    off = []
    for state in states:
        q = figure(figures, f"static_q_{state_key(state)}", source)
        if off_rail(q, state["value"], vdd):
            off.append((abs(q - state["value"] * vdd), state, q))
    if off:
        _, state, q = max(off, key=lambda item: item[0])
        outcome.fail(LEVEL, f"{state_name(state)}: Q at {q:.4g} V, more than {RAIL:.0%} of the swing from its rail, "
                            f"the worst of {len(off)} of {len(states)} static states off")

    if outcome.passed and (outcome.delay_rise is None or outcome.delay_fall is None):
        raise RunError(f"{source}: a passing cell has no CLK-to-Q")


def judge_buffer(vdd, figures, source, outcome):
    for state in (0, 1):
        for k, node in enumerate(chain_outputs()):
            found = figure(figures, f"static{state}_{node}", source)
            if off_rail(found, state, vdd):
                outcome.fail(LEVEL, f"A = {state}: X of chain cell {k + 1} at {found:.4g} V, more than {RAIL:.0%} of "
                                    "the swing from its rail")
    if not read_probes((("probe", ("chain_rise", "chain_fall")),), figures, source, outcome, COLLAPSE,
                       f"the end of the chain of {CHAIN}", LEVEL):
        return
    if not read_units(("dc", "rn", "p", "m"), figures, source, outcome, "X of the first cell"):
        return
    ran_through(figures, "pulse", source)
    found = flag(figures, "pulse_high_found", source)
    high = figure(figures, "pulse_high", source) if found else 0.0
    period = outcome.units["p"]
    if collapsed(found, high, period):
        outcome.fail(COLLAPSE, f"after {CHAIN} cells the pulse " + (
            f"is high for {high / period:.1%} of the period" if found else "has no rising and falling crossing "
                                                                              "in its period"))
    outcome.delay_rise = crossed_delay(figures, "pulse_delay_rise", source, outcome.passed)
    outcome.delay_fall = crossed_delay(figures, "pulse_delay_fall", source, outcome.passed)
    if outcome.passed and (outcome.delay_rise is None or outcome.delay_fall is None):
        raise RunError(f"{source}: a passing cell has no A-to-X")


def evaluate(cell, supplies):
    """One function deck a supply, run side by side, and the outcome of each."""
    runs = [function_run(cell, vdd) for vdd in supplies]
    results = runner.run_all(runs)
    return {vdd: read_outcome(cell, vdd, figures, str(run.folder / "run.log"))
            for vdd, run, figures in zip(supplies, runs, results)}


# SEARCH

class FloorPass(RunError):
    pass


def millivolts(vdd):
    return round(vdd * 1000)


def search(judge, grid=corners.SUPPLY_GRID, batch=1, resolution=RESOLUTION):
    """Steps down the grid, batch supplies at a time, to the first failure, then bisects between it and the
    pass above it on a lattice of resolution. The rest of the grid below runs beside the first bisection step,
    so that every failure name has a first supply. judge(list of supplies) gives {supply: passed}."""
    grid = sorted(grid, reverse=True)
    step = millivolts(resolution)
    if batch < 1 or step < 1 or any(millivolts(v) % step for v in grid):
        raise ValueError("the grid must lie on the resolution's lattice and the batch hold a supply")
    outcomes, fail, last_pass = {}, None, None
    for start in range(0, len(grid), batch):
        chunk = grid[start:start + batch]
        outcomes.update(judge(chunk))
        for vdd in chunk:
            if not outcomes[vdd]:
                fail = vdd
                break
            last_pass = vdd
        if fail is not None:
            break
    if fail is None:
        raise FloorPass(f"passes at {grid[-1]:.2f} V, the floor of the grid, so its Vmin lies below the grid")
    if last_pass is None:
        raise RunError(f"fails at {grid[0]:.2f} V, the top of the grid")

    below = [v for v in grid if v < fail and v not in outcomes]
    low, high = millivolts(fail) // step, millivolts(last_pass) // step
    while high - low > 1:
        middle = (low + high) // 2
        vdd = middle * step / 1000
        outcomes.update(judge([vdd] + below))
        below = []
        if outcomes[vdd]:
            high = middle
        else:
            low = middle
    if below:
        outcomes.update(judge(below))
    return high * step / 1000, low * step / 1000, outcomes


def onsets(outcomes):
    """The highest supply at which each failure name was seen."""
    found = {}
    for vdd in sorted(outcomes, reverse=True):
        for name in outcomes[vdd].failures:
            found.setdefault(name, vdd)
    return found


def cell_search(name, batch):
    cell = cells.get(name)
    check_probes(cell)
    seen = {}

    def judge(supplies):
        seen.update(evaluate(cell, supplies))
        return {vdd: seen[vdd].passed for vdd in supplies}

    vmin, below, _ = search(judge, batch=batch)
    return dict(cell=name, vmin=vmin, below=below, onsets={k: v for k, v in onsets(seen).items()},
                outcomes={f"{vdd:.2f}": asdict(seen[vdd]) for vdd in sorted(seen, reverse=True)})


def search_cells(names):
    """Every cell's search in its own thread, all feeding one pool. The first error stops the others."""
    runner.pool()
    batch = max(1, runner.jobs() // len(names))
    found, failures = {}, []

    def one(name):
        try:
            result = found[name] = cell_search(name, batch)
            below = result["outcomes"][f"{result['below']:.2f}"]["failures"]
            print(f"vmin: {name} at {result['vmin']:.2f} V, at {result['below']:.2f} V {', '.join(below)}", flush=True)
        except Exception as error:
            failures.append((name, error))
            if not isinstance(error, FloorPass):
                runner.stop()

    threads = [threading.Thread(target=one, args=(name,)) for name in names]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return found, failures


# DETECTOR CASES

@dataclass(frozen=True)
class Case:
    failure: str
    healthy: str
    planted: str
    vdd: float
    why: str

    def cell(self):
        base = cells.get(self.healthy)
        return replace(base, name=self.planted, netlist=CASES_DIR / f"{self.planted}.spice")


# Each case runs at a supply on the grid, so a healthy run can be the search's own deck.
CASES = (
    Case(SLIP, "ulv_sdff_1", "ulv_sdff_1_slave_overlap", 0.90,
         "the slave's phases come four long-channel inverters late, so at the falling edge the second cell's "
         "slave is still open when its master opens. At 0.90 V the healthy cell's master moves by 73% of the "
         "reverse-conduction limit, against 90% at 0.60 V"),
    Case(REVERSE, "ulv_sdff_1", "ulv_sdff_1_weak_master_keeper", 0.90,
         "the master keeper's pass-gate has L = 1.5 um, and m1 moves by 137% of the limit (0.62 V of 0.45 V) "
         "while the healthy cell's moves by 73%. At L = 2 um and 0.60 V the master no longer holds at all and "
         "the write sequence fails first"),
    Case(WRITE, "ulv_sdff_1", "ulv_sdff_1_starved_pass_gate", 0.90,
         "the master pass-gate has L = 4 um and cannot bring m1 over within the clock phases"),
    Case(RETENTION, "ulv_sdff_iso_1", "ulv_sdff_iso_1_no_slave_keeper", 0.50,
         "without its keeper s1 floats while the clock is low. At 0.60 V its charge outlasted 1,000 cell delays, "
         "and at 0.50 V it flips within them. The case is drawn on ulv_sdff_iso_1, since ulv_sdff_1 already "
         "shows reverse conduction at 0.50 V"),
    Case(LEVEL, "ulv_clkbuf_b15_1", "ulv_clkbuf_b15_1_leaky_output", 0.40,
         "a pMOS with its gate on X holds X up while it is low. At 0.60 V the low level sat 10.4% of the swing "
         "off its rail, too near the limit for a test case, and at 0.40 V it sits at 45%"),
    Case(COLLAPSE, "ulv_clkbuf_b15_1", "ulv_clkbuf_b15_1_skewed", 0.60,
         "long channels on the first stage's nMOS and the output's pMOS slow the rising edge of X alone, so "
         "the high time shrinks at every one of the eight cells"),
)


# The paper's two remedies, planted in both forms alike: the inverter form should stay quiet where the plain
# form fires.
CONTRASTS = (
    (REVERSE, "weak_master_keeper", 0.90),
    (SLIP, "slave_overlap", 0.90),
)


def contrast_cells():
    found = []
    for failure, edit, vdd in CONTRASTS:
        for form in ("ulv_sdff_1", "ulv_sdff_iso_1"):
            planted = f"{form}_{edit}"
            found.append((failure, form, replace(cells.get(form), name=planted,
                                                 netlist=CASES_DIR / f"{planted}.spice"), vdd))
    return found


def run_pairs(pairs):
    """Outcomes of (cell, supply) pairs, one deck each, shared where two pairs are the same."""
    runs = {}
    for cell, vdd in pairs:
        key = (cell.name, vdd)
        if key not in runs:
            runs[key] = (cell, function_run(cell, vdd))
    keys = list(runs)
    results = runner.run_all([runs[key][1] for key in keys])
    return {key: read_outcome(runs[key][0], key[1], figures, str(runs[key][1].folder / "run.log"))
            for key, figures in zip(keys, results)}


def run_cases(cases=None):
    """Every planted case and its healthy cell at the case's supply, with the verdict on each."""
    cases = CASES if cases is None else cases
    pairs = []
    for case in cases:
        pairs += [(case, "planted", case.cell()), (case, "healthy", cells.get(case.healthy))]
    outcomes = run_pairs([(cell, case.vdd) for case, _, cell in pairs])
    rows = []
    for case, role, cell in pairs:
        outcome = outcomes[(cell.name, case.vdd)]
        good = case.failure in outcome.failures if role == "planted" else outcome.passed
        rows.append(dict(failure=case.failure, role=role, cell=cell.name, vdd=case.vdd, good=good,
                         failures=outcome.failures, why=case.why))
    return rows


# RUNS

def core_seconds(mark):
    return sum(runner.times_since(mark, STAGE).values())


OWN_FILES = ("decks/function.sp.j2", "ifclockstudy/vmin.py", "tests/cases/vmin")


def provenance(command):
    return study.run_provenance(command, OWN_FILES)


def saved(name):
    return runner.BUILD / "vmin" / name


def detectors(command):
    """Every planted case must fire its detector and every healthy cell stay quiet; False otherwise."""
    run = provenance(command)
    mark, start = runner.times_mark(), time.monotonic()
    rows = run_cases()
    result = dict(rows=rows, run=run, core_seconds=core_seconds(mark), wall=time.monotonic() - start)
    saved("detectors.json").parent.mkdir(parents=True, exist_ok=True)
    study.save_json(saved("detectors.json"), result)
    good = True
    for row in rows:
        names = ", ".join(row["failures"]) or "quiet"
        verdict = "ok" if row["good"] else "FAIL"
        print(f"vmin detectors: {row['failure']}, {row['role']} {row['cell']} at {row['vdd']:.2f} V: {names}: "
              f"{verdict}")
        good = good and row["good"]
    print(f"vmin detectors: {'PASS' if good else 'FAIL'}, {result['core_seconds']:.0f} core-seconds, "
          f"{result['wall']:.0f} s wall")
    return good


def search_stage(names, reports, command):
    run = provenance(command)
    mark, start = runner.times_mark(), time.monotonic()
    found, failures = search_cells(names)
    contrasts = {}
    if not failures and "ulv_sdff_1" in names and "ulv_sdff_iso_1" in names:
        picked = contrast_cells()
        outcomes = run_pairs([(cell, vdd) for _, _, cell, vdd in picked])
        contrasts = [dict(failure=failure, form=form, cell=cell.name, vdd=vdd,
                          failures=outcomes[(cell.name, vdd)].failures) for failure, form, cell, vdd in picked]
    result = dict(cells={name: found[name] for name in names if name in found},
                  errors={name: str(error) for name, error in failures}, contrasts=contrasts, run=run,
                  core_seconds=core_seconds(mark), wall=time.monotonic() - start)
    saved("search.json").parent.mkdir(parents=True, exist_ok=True)
    # A halving test belongs to the search whose Vmin it ran at, so a new search drops the old test.
    saved("halving.json").unlink(missing_ok=True)
    study.save_json(saved("search.json"), result)
    for name, error in failures:
        print(f"vmin search: FAIL, {name}: {error}", file=sys.stderr)
    print(f"vmin search: {result['core_seconds']:.0f} core-seconds, {result['wall']:.0f} s wall")
    if reports is not None and not failures:
        write_report(result, reports)
        print(f"vmin search: report {reports / 'vmin.md'}")
    return not failures


# HALVING

HALVING_CELLS = ("ulv_sdff_1", "ulv_clkbuf_b15_1")
HALVING_SUPPLIES = (1.80, 0.60)
# A tenth of the 10% CLK-to-Q push-out that judges setup and hold, so that the step cannot move a constraint
# verdict.
HALVING_BOUND = 0.01


def searched_points(name, found):
    """Vmin and the supply just below it from a search, refused where either is missing or they do not lie one
    lattice step apart."""
    try:
        vmin_, below = float(found["vmin"]), float(found["below"])
    except (KeyError, TypeError, ValueError):
        raise RunError(f"the search of {name} gives no Vmin or no supply just below it") from None
    if millivolts(vmin_) - millivolts(below) != millivolts(RESOLUTION):
        raise RunError(f"the search of {name} gives Vmin {vmin_:.3f} V and {below:.3f} V below it, not "
                       f"{RESOLUTION * 1000:.0f} mV apart")
    return vmin_, below


def halving_supplies(vmin_, below):
    return sorted({*HALVING_SUPPLIES, vmin_, below}, reverse=True)


def step_figures(outcome):
    return dict(passed=outcome.passed, failures=list(outcome.failures), delay_rise=outcome.delay_rise,
                delay_fall=outcome.delay_fall)


def step_move(full, half):
    """The larger relative move of the two edges' delays at half the step. None where neither step has a delay
    for either edge, and infinite where one step has a delay that the other lacks."""
    moves = []
    for name in ("delay_rise", "delay_fall"):
        before, after = full[name], half[name]
        if before is None and after is None:
            continue
        if before is None or after is None:
            return math.inf
        moves.append(abs(after - before) / before)
    return max(moves) if moves else None


def unsettled(full, half, bound=HALVING_BOUND):
    """Why the deck's step is not settled at one cell and supply, or None where it is."""
    if full["passed"] != half["passed"]:
        return "the verdict changes"
    if sorted(full["failures"]) != sorted(half["failures"]):
        return "the failure names change"
    move = step_move(full, half)
    if move is not None and math.isinf(move):
        return "only one step gives a delay"
    if move is not None and move >= bound:
        return f"the delay moves by {move:.2%}"
    return None


def halving_stage(reports, command):
    run = provenance(command)
    mark, start = runner.times_mark(), time.monotonic()
    searched = {}
    if saved("search.json").is_file():
        searched = study.load_json(saved("search.json")).get("cells")
        if not isinstance(searched, dict):
            raise RunError(f"{saved('search.json')}: no cells")
    points = {}
    for name in HALVING_CELLS:
        source = "the saved search"
        if name not in searched:
            searched[name] = cell_search(name, runner.jobs())
            source = "a search run by this command"
        points[name] = (*searched_points(name, searched[name]), source)

    pairs = [(cells.get(name), vdd) for name, (vmin_, below, _) in points.items()
             for vdd in halving_supplies(vmin_, below)]
    runs = [function_run(cell, vdd, halved) for cell, vdd in pairs for halved in (False, True)]
    results = runner.run_all(runs)
    rows = []
    for k, (cell, vdd) in enumerate(pairs):
        full, half = (step_figures(read_outcome(cell, vdd, results[j], str(runs[j].folder / "run.log")))
                      for j in (2 * k, 2 * k + 1))
        move = step_move(full, half)
        rows.append(dict(cell=cell.name, vdd=vdd, full=full, half=half,
                         move=None if move is None or math.isinf(move) else move, why=unsettled(full, half)))
    result = dict(rows=rows, bound=HALVING_BOUND, run=run, core_seconds=core_seconds(mark),
                  wall=time.monotonic() - start,
                  searched={name: dict(vmin=v, below=b, source=source) for name, (v, b, source) in points.items()})
    study.save_json(saved("halving.json"), result)

    good = True
    for row in rows:
        verdict = "settled" if row["why"] is None else f"UNSETTLED, {row['why']}"
        print(f"vmin halving: {row['cell']} at {row['vdd']:.2f} V: {verdict}")
        good = good and row["why"] is None
    print(f"vmin halving: {'PASS' if good else 'FAIL'}, {result['core_seconds']:.0f} core-seconds, "
          f"{result['wall']:.0f} s wall")
    if reports is not None:
        write_report(study.load_json(saved("search.json")), reports)
        print(f"vmin halving: report {reports / 'vmin.md'}")
    return good


# REPORT

def shown_time(seconds):
    for scale, unit in ((1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if seconds >= scale:
            return f"{seconds / scale:,.4g} {unit}"
    return f"{seconds * 1e12:,.4g} ps"


def grid_delays(result):
    """Delay of each cell at every grid supply from the top down to its Vmin, and at Vmin itself."""
    rows = {}
    for name, found in result["cells"].items():
        rows[name] = {}
        for key, outcome in found["outcomes"].items():
            vdd = float(key)
            on_grid = any(abs(vdd - v) < 1e-9 for v in corners.SUPPLY_GRID)
            if vdd >= found["vmin"] - 1e-9 and (on_grid or abs(vdd - found["vmin"]) < 1e-9):
                if outcome["failures"]:
                    raise RunError(f"{name} failed at {vdd:.2f} V, above its Vmin {found['vmin']:.2f} V")
                rows[name][vdd] = max(outcome["delay_rise"], outcome["delay_fall"])
    return rows


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    delays = grid_delays(result)
    run = result["run"]
    figure_, axes = pyplot.subplots(figsize=(5.6, 3.8), dpi=110)
    for name, found in delays.items():
        supplies = sorted(found)
        style = "-" if name.startswith("ulv_sdff") else "--"
        axes.plot(supplies, [found[v] for v in supplies], style, marker="o", markersize=3, label=name)
    axes.set_yscale("log")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("CLK-to-Q or A-to-X, worse edge (s)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6)
    caption = textwrap.fill(f"{run['command']}, commit {run['commit']}, {run['seed']}", 150)
    figure_.text(0.01, 0.01, caption, fontsize=5, color="grey")
    figure_.tight_layout(rect=(0, 0.05, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(path, metadata={"Software": None})
    pyplot.close(figure_)


def write_report(result, folder, cases=None, halving=None):
    folder = Path(folder)
    if cases is None and saved("detectors.json").is_file():
        cases = study.load_json(saved("detectors.json"))
    if halving is None and saved("halving.json").is_file():
        halving = study.load_json(saved("halving.json"))
    plot(result, folder / "vmin.png")
    study.write_whole(folder / "vmin.md", report(result, cases, "vmin.png", halving))


def volts(vdd):
    return f"{vdd:.2f} V"


def report(result, cases, plot_name, halving=None):
    found = result["cells"]
    run = result["run"]
    lines = ["# Vmin and failure modes", ""]
    lines += [
        "## Set-up", "",
        "Each cell runs decks/function.sp.j2 once a supply, at tt and 25 C with the combined models. A flip-flop "
        "deck holds two copies of the cell, Q of the first into D and SI of the second, each Q with 0.5 fF. A "
        f"clock-buffer deck holds a chain of {CHAIN} copies, the last driving one more. Every sequence runs in the "
        "one ngspice session, in the order below, and the deck prints levels and times that the stage judges.", "",
        "| cell | sequence | what it does |", "|---|---|---|",
        "| flip-flop | probe | 1 ps clock edges store 0, 1, 0 in a window that grows fourfold, up to "
        f"{PROBE_LIMIT} times, until Q has crossed mid-rail and moved by under {SETTLE_SHARE:.0%} of the swing over "
        "the window's last tenth. Gives CLK-to-Q and Q's transition at 0.5 fF |",
        "| flip-flop | heavy | the same with Q at max_capacitance (50 fF), for the slow clock |",
        "| flip-flop | write | five clock cycles storing 0, 1, 0 through D and 1, 0 through SI, the other input "
        "always opposite |",
        f"| flip-flop | chain_d, chain_si | data {', '.join(map(str, CHAIN_DATA))} into the first cell with SE low, "
        "then high, on the slow clock |",
        "| flip-flop | reverse | data 1, 0, 1 on the slow clock, so master and slave hold opposite values at the "
        "second and third rising edges |",
        f"| flip-flop | retention | 1 and then 0 stored, the clock stopped high and then low for {HOLD:,} cell "
        "delays each, with D at the other value |",
        f"| flip-flop | static | 0 and then 1 stored, and for each the clock high and then low while D, SI and SE "
        f"step one pin at a time through their 8 levels, {len(static_states())} states, each held for the static "
        "hold |",
        "| clock buffer | static | operating point with A low and with A high |",
        "| clock buffer | probe | a 1 ps rising and falling edge into the chain, window grown as above |",
        f"| clock buffer | pulse | {PULSES} periods of a 50% clock, the last measured at the chain's end |", ""]
    lines += [
        "No window is a fixed time. Every window and ramp is a multiple of what the probes measured at the same "
        "supply, which also gives the supplies without a Liberty corner their clock.", "",
        "| unit | rule |", "|---|---|",
        "| cell delay | flip-flop: the larger CLK-to-Q of the probe. Buffer: the chain delay, mean of rise and fall, "
        f"over {CHAIN} |",
        "| data and clock ramp | the cell's own output transition at its light load (flip-flop Q at 0.5 fF, buffer "
        "X driving the next cell), the larger edge, drawn over 20% to 80% |",
        "| slow clock | the flip-flop's own Q transition into its max_capacitance, the larger edge. This is the "
        "library's rule for max_transition, the heaviest transition of our own outputs, taken from the cell "
        "itself at each supply |",
        f"| margins | {MARGIN} cell delays ahead of and past each clock edge |",
        f"| retention hold | {HOLD:,} cell delays |",
        "| static hold | the margin, or the probe's window at 0.5 fF where that is longer. Q settled inside that "
        "window after the probe's clock edge |",
        f"| pulse period | {PERIOD_FACTOR} times the chain delay |",
        f"| maximum step | the cell delay over {STEPS_PER_DELAY}, {HOLD_STEP} cell delays in the retention and "
        f"static sequences, the window over {PROBE_POINTS} in the probes |", ""]
    lines += [
        "A failure is named as follows. Mid-rail is half the swing.", "",
        "| failure | fires when |", "|---|---|",
        f"| {SLIP} | in a cycle where the first cell changes and the second must keep its value, the second cell's "
        "Q or slave node lies past mid-rail toward the first cell's new value at the end of the clock's high or "
        "low phase |",
        f"| {REVERSE} | the master node moves by more than half the swing, away from its value, between the rising "
        "edge and the end of the high phase, while the slave holds the other value |",
        f"| {WRITE} | Q, the slave node or the master node does not lie past mid-rail toward the new value at the "
        "end of a clock phase, or the probe's Q never settles |",
        f"| {RETENTION} | a held storage node crosses mid-rail during a hold, or the probe's Q leaves its level "
        "before the next edge |",
        f"| {LEVEL} | Q at the end of a retention hold or of any static state, or any X of the buffer chain at its "
        f"operating point, lies more than {RAIL:.0%} of the swing from its rail, or the probe's output never "
        "crosses 20% and 80%. The worst static state is named |",
        f"| {COLLAPSE} | the chain's last output has no rising and falling crossing in the measured period, or "
        f"is high for less than {HIGH_FLOOR:.0%} of it, or the probe's edge never reaches the chain's end |", ""]
    lines += [
        "The stage steps down the supply grid, from 1.80 V to 0.15 V, until a supply fails, and bisects on a "
        f"{RESOLUTION * 1000:.0f} mV lattice between that failure and the pass above it. The rest of the grid below "
        "the first failure also runs, so that each failure name has the supply where it first appears. A cell "
        "that passes at 0.15 V fails the stage.", ""]

    lines += ["## Vmin", "",
              "Vmin is taken from the top of the grid. It is the lowest supply of the passing run from 1.80 V down, "
              "so a pass further below the first failure does not lower it.", "",
              "| cell | Vmin | just below | failures just below |", "|---|---|---|---|"]
    for name, cell in found.items():
        below = cell["outcomes"][f"{cell['below']:.2f}"]["failures"]
        lines.append(f"| {name} | {volts(cell['vmin'])} | {volts(cell['below'])} | "
                     f"{'; '.join(f'{k}: {v[0]}' for k, v in below.items())} |")
    again = [sentence for sentence in (passes_again(name, cell) for name, cell in found.items()) if sentence]
    if again:
        lines += [""] + [f"- {sentence}" for sentence in again]
    lines += ["", "Each failure name and the highest supply at which it was seen. Below Vmin the grid steps by "
                  "50 mV, so a name that first appears there is placed to that step.", "",
              "| cell | " + " | ".join(FAILURES) + " |", "|---|" + "---|" * len(FAILURES)]
    for name, cell in found.items():
        onset = cell["onsets"]
        lines.append(f"| {name} | " + " | ".join(volts(onset[f]) if f in onset else "not seen" for f in FAILURES)
                     + " |")
    lines += ["", "'not seen' means at no supply simulated for that cell, down to 0.15 V. A flip-flop whose probe "
                  "fails runs no later sequence at that supply, and a buffer with no edge at the chain's end runs "
                  "no pulse, so the names there are the probe's.", ""]

    delays = grid_delays(result)
    supplies = sorted({v for found_ in delays.values() for v in found_}, reverse=True)
    lines += ["## Delay against supply", "",
              "CLK-to-Q of the flip-flops (the write sequence's D edges, clock at the cell's own ramp, Q into the "
              "second cell and 0.5 fF) and A-to-X of the buffers (the chain's second cell, from the pulse's first "
              "period), the worse of the two edges, at each grid supply down to Vmin and at Vmin.", "",
              "| supply (V) | " + " | ".join(delays) + " |", "|---|" + "---|" * len(delays)]
    for vdd in supplies:
        lines.append(f"| {vdd:.2f} | " + " | ".join(shown_time(delays[n][vdd]) if vdd in delays[n] else ""
                                                     for n in delays) + " |")
    lines += ["", f"![Delay against supply]({plot_name})", "",
              "Delay against supply, delay on a log scale.", ""]

    lines += halving_section(halving, found)

    lines += claim(result)

    if cases:
        lines += ["## Detector cases", "",
                  "Each detector has a planted netlist in tests/cases/vmin/, a small edit of a real cell, that must "
                  "fire it, and the real cell must stay quiet at the same supply. CI runs them with "
                  "`python -m ifclockstudy.vmin detectors`.", "",
                  "| failure | planted | supply | planted fired | healthy cell | healthy | why this supply |",
                  "|---|---|---|---|---|---|---|"]
        rows = cases["rows"]
        for planted in (r for r in rows if r["role"] == "planted"):
            healthy = next(r for r in rows if r["role"] == "healthy" and r["failure"] == planted["failure"])
            lines.append(f"| {planted['failure']} | {planted['cell']} | {volts(planted['vdd'])} | "
                         f"{', '.join(planted['failures']) or 'nothing'} | {healthy['cell']} | "
                         f"{', '.join(healthy['failures']) or 'quiet'} | {planted['why']} |")
        bad = [r for r in rows if not r["good"]]
        lines += ["", "Every planted case fired its detector and every healthy cell stayed quiet." if not bad else
                  "Misses: " + "; ".join(f"{r['role']} {r['cell']} at {volts(r['vdd'])}" for r in bad) + ".", ""]
        crun = cases["run"]
        lines += [f"The cases come from `{crun['command']}` at commit {crun['commit']}, {crun['seed']}, with "
                  f"IFCLOCKSTUDY_JOBS={crun['jobs']} on cores {crun['cores']}, {cases['core_seconds']:,.0f} ngspice "
                  f"core-seconds and {cases['wall']:,.0f} s of wall time.", ""]

    lines += ["## Run", "",
              f"Every other figure here and the plot come from `{run['command']}` at commit {run['commit']}, "
              f"{run['seed']}, with IFCLOCKSTUDY_JOBS={run['jobs']} on cores {run['cores']}. '+changes' marks a run "
              "whose own files were not yet committed. The run took "
              f"{result['core_seconds']:,.0f} ngspice core-seconds and {result['wall']:,.0f} s of wall time. A deck "
              "whose inputs matched an earlier run was read again and counts no core-seconds here.", "",
              "Not run: Vmin at yield (the Monte Carlo stage), the ss corner and any temperature but 25 C."
              + (" The halving test covers two cells at four supplies, so the delays of the other cells and "
                 "supplies carry the deck's step with no halving of their own." if halving else
                 " Nor a halving test of the function deck's step, so the delays above carry the step of a tenth of "
                 "a cell delay, not a settled one."), ""]
    return "\n".join(lines)


def supply_span(high, low):
    return volts(high) if abs(high - low) < 1e-9 else f"from {volts(high)} to {volts(low)}"


def passes_again(name, cell):
    """A sentence for a cell that passes again somewhere below its first failure, or None."""
    ordered = sorted(((float(v), o) for v, o in cell["outcomes"].items()), key=lambda item: -item[0])
    first = next((k for k, (_, o) in enumerate(ordered) if o["failures"]), None)
    if first is None:
        raise RunError(f"the search of {name} holds no failing supply")
    runs = []
    for vdd, outcome in ordered[first:]:
        passed = not outcome["failures"]
        if runs and runs[-1]["passed"] == passed:
            runs[-1]["low"] = vdd
        else:
            runs.append(dict(passed=passed, high=vdd, low=vdd, names=[]))
        runs[-1]["names"] += [f for f in FAILURES if f in outcome["failures"] and f not in runs[-1]["names"]]
    if len(runs) < 2:
        return None
    parts = []
    for run in runs:
        span = ("at " if run["high"] == run["low"] else "") + supply_span(run["high"], run["low"])
        parts.append(f"passes again {span}" if run["passed"] else f"fails by {' and '.join(run['names'])} {span}")
    return (f"Below its Vmin of {volts(cell['vmin'])}, {name} " + ", ".join(parts[:-1]) + f", and {parts[-1]}. Its "
            f"Vmin stays {volts(cell['vmin'])}.")


def shown_delay(seconds):
    return "none" if seconds is None else shown_time(seconds)


def halving_section(halving, found):
    lines = ["## Time-step halving", ""]
    if not halving:
        return lines + ["Not run for this search. `python -m ifclockstudy.vmin halving` runs it.", ""]
    for name, point in halving["searched"].items():
        if name in found and (abs(point["vmin"] - found[name]["vmin"]) > 1e-9
                              or abs(point["below"] - found[name]["below"]) > 1e-9):
            raise RunError(f"the halving test ran {name} at Vmin {point['vmin']:.2f} V, and this search gives "
                           f"{found[name]['vmin']:.2f} V: run the halving test again")
    bound = halving["bound"]
    lines += [
        "The function deck of " + " and ".join(halving["searched"]) + " ran at "
        + ", ".join(volts(v) for v in HALVING_SUPPLIES) + ", Vmin and the supply just below it, once at its "
        "maximum steps and once with every one of them halved (probes, sequences, and the retention and static "
        "step). A point is settled where the verdict and every failure name are the same at both steps and the "
        f"delay of each edge moves by less than {bound:.0%}. That bound is a tenth of the 10% CLK-to-Q push-out "
        "by which setup and hold are judged, so the step cannot move a constraint verdict. The CLK-to-Q or A-to-X "
        "below is the worse edge, and the move is the larger of the two edges'.", "",
        "| cell | supply | verdict | at half the step | failures at both steps | CLK-to-Q or A-to-X "
        "| at half the step | move | settled |", "|---|---|---|---|---|---|---|---|---|"]
    for row in halving["rows"]:
        full, half = row["full"], row["half"]
        names = ", ".join(full["failures"]) if sorted(full["failures"]) == sorted(half["failures"]) else \
            f"{', '.join(full['failures']) or 'none'} against {', '.join(half['failures']) or 'none'}"
        worse = [max(d["delay_rise"], d["delay_fall"]) if None not in (d["delay_rise"], d["delay_fall"]) else None
                 for d in (full, half)]
        move = "" if row["move"] is None else f"{row['move']:.3%}"
        lines.append(f"| {row['cell']} | {volts(row['vdd'])} | {'pass' if full['passed'] else 'fail'} | "
                     f"{'pass' if half['passed'] else 'fail'} | {names or 'none'} | {shown_delay(worse[0])} | "
                     f"{shown_delay(worse[1])} | {move} | {'yes' if row['why'] is None else 'no, ' + row['why']} |")
    bad = [row for row in halving["rows"] if row["why"] is not None]
    lines += ["", "Every point settled at the deck's step." if not bad else
              "Unsettled at the deck's step: " + "; ".join(f"{r['cell']} at {volts(r['vdd'])}, {r['why']}"
                                                          for r in bad) + ".", ""]
    hrun = halving["run"]
    sources = sorted({p["source"] for p in halving["searched"].values()})
    lines += [f"The halving comes from `{hrun['command']}` at commit {hrun['commit']}, {hrun['seed']}, with "
              f"IFCLOCKSTUDY_JOBS={hrun['jobs']} on cores {hrun['cores']}, {halving['core_seconds']:,.0f} ngspice "
              f"core-seconds and {halving['wall']:,.0f} s of wall time. Vmin comes from {' and '.join(sources)}. A "
              "deck at the full step whose inputs matched the search's was read again and counts no core-seconds "
              "here.", ""]
    return lines


def sequenced(cell):
    """The lowest supply at which a flip-flop's probe settled, so that its later sequences ran."""
    return min(float(v) for v, outcome in cell["outcomes"].items() if not outcome["skipped"])


def claim(result):
    found = result["cells"]
    lines = ["## The inverter between master latch and pass-gate", "",
             "A 28nm 0.6V Low-Power DSP for Mobile Applications (text on the ULV cell library) inserts "
             "an inverter between the master latch and the pass-gate to delay the turn-on of the master stages and "
             "avoid reverse current, against data slip-through and reverse conduction. ulv_sdff_iso_1 is "
             "ulv_sdff_1 with that inverter and every shared device the same size.", ""]
    forms = [n for n in ("ulv_sdff_1", "ulv_sdff_iso_1") if n in found]
    if len(forms) < 2:
        return lines + ["This run did not search both flip-flops, so it does not answer the claim.", ""]
    lines += ["| form | Vmin | failures just below | slip-through seen at | reverse conduction seen at |",
              "|---|---|---|---|---|"]
    for name in forms:
        cell = found[name]
        below = cell["outcomes"][f"{cell['below']:.2f}"]["failures"]
        seen = {f: ", ".join(f"{k} V" for k, o in sorted(cell["outcomes"].items(), key=lambda i: -float(i[0]))
                             if f in o["failures"]) or "no supply" for f in (SLIP, REVERSE)}
        lines.append(f"| {name} | {volts(cell['vmin'])} | {', '.join(below)} | {seen[SLIP]} | {seen[REVERSE]} |")
    plain, iso = (found[n] for n in forms)
    lines += ["", "A chain or reverse sequence runs only where the cell's probe settled, so a name can be seen "
                  f"down to {volts(sequenced(plain))} in ulv_sdff_1 and {volts(sequenced(iso))} in ulv_sdff_iso_1.",
              ""]
    for failure in (REVERSE, SLIP):
        onset = {n: found[n]["onsets"].get(failure) for n in forms}
        if onset["ulv_sdff_1"] and not onset["ulv_sdff_iso_1"]:
            lines.append(f"- ulv_sdff_1 shows {failure} from {volts(onset['ulv_sdff_1'])} down, and ulv_sdff_iso_1 "
                         "at no supply. Here our runs agree with the paper: the inverter removes it.")
        elif not onset["ulv_sdff_1"] and onset["ulv_sdff_iso_1"]:
            relation = "below" if onset["ulv_sdff_iso_1"] < iso["vmin"] else "at or above"
            lines.append(f"- ulv_sdff_1 never shows {failure}, and ulv_sdff_iso_1 shows it at "
                         f"{volts(onset['ulv_sdff_iso_1'])}, {relation} its Vmin, where other failures have "
                         "already appeared. Our runs do not show what the paper found for this failure, since the "
                         "plain form has none for the inverter to remove.")
        elif onset["ulv_sdff_1"] and onset["ulv_sdff_iso_1"]:
            lines.append(f"- Both forms show {failure}, ulv_sdff_1 from {volts(onset['ulv_sdff_1'])} and "
                         f"ulv_sdff_iso_1 from {volts(onset['ulv_sdff_iso_1'])}. Our runs do not show the inverter "
                         "removing it.")
        else:
            lines.append(f"- Neither form shows {failure} at any supply where its sequences ran, so our nominal "
                         "cells give the inverter none to remove.")
    shift = (iso["vmin"] - plain["vmin"]) * 1000
    first = {n: ", ".join(found[n]["outcomes"][f"{found[n]['below']:.2f}"]["failures"]) for n in forms}
    lines += ["", f"The inverter moves Vmin by {shift:+.0f} mV, from {volts(plain['vmin'])} to {volts(iso['vmin'])}. "
                  f"Just below Vmin ulv_sdff_1 fails by {first['ulv_sdff_1']} and ulv_sdff_iso_1 by "
                  f"{first['ulv_sdff_iso_1']}.", ""]
    if list(plain["outcomes"][f"{plain['below']:.2f}"]["failures"]) == [REVERSE]:
        lines[-2] += (" At that supply ulv_sdff_1 still stores every value and Q is right. It fails because the "
                      "master node is pulled past mid-rail while the slave pass-gate opens, which the table of failures "
                      "above names reverse conduction.")
    contrasts = result.get("contrasts") or []
    if contrasts:
        lines += ["To see whether the inverter removes the two failures where they do occur, the two edits that "
                  "plant them in ulv_sdff_1 were made to ulv_sdff_iso_1 as well (tests/cases/vmin/, the master "
                  "keeper's pass-gate at L = 1.5 um, and the slave's phases four long-channel inverters late).", "",
                  "| edit | supply | form | failures |", "|---|---|---|---|"]
        for row in contrasts:
            lines.append(f"| {row['cell'][len(row['form']) + 1:].replace('_', ' ')} | {volts(row['vdd'])} | "
                         f"{row['form']} | {', '.join(row['failures']) or 'none'} |")
        lines.append("")
        verdicts = []
        for failure, edit, _ in CONTRASTS:
            plain_row = next(r for r in contrasts if r["form"] == "ulv_sdff_1" and r["cell"].endswith(edit))
            iso_row = next(r for r in contrasts if r["form"] == "ulv_sdff_iso_1" and r["cell"].endswith(edit))
            fired, still = failure in plain_row["failures"], failure in iso_row["failures"]
            what = edit.replace("_", " ")
            if fired and not still:
                verdicts.append(f"With the {what} the plain form shows {failure} and the inverter form does not, "
                                "as the paper found.")
            elif fired and still:
                verdicts.append(f"With the {what} both forms show {failure}, so the inverter does not remove "
                                "it. The planted overlap is four long-channel inverter delays, more than the one "
                                "inverter adds, so this shows only that an overlap of that size passes both forms.")
            else:
                verdicts.append(f"With the {what} the plain form does not show {failure}, so this run cannot judge "
                                "the inverter on it.")
        lines += [" ".join(verdicts), ""]
    return lines


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifclockstudy.vmin",
                                     description="Function sequences with every failure by name, and the Vmin "
                                                 "search over the supply grid.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("detectors", help="every planted case must fire its detector and every healthy cell stay "
                                          "quiet at the case's supply")
    search_ = commands.add_parser("search", help="Vmin of each cell, with the failures just below it")
    search_.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS), choices=DEFAULT_CELLS)
    search_.add_argument("--reports", type=Path, default=None, help="write vmin.md and vmin.png there")
    halving = commands.add_parser("halving", help="the function deck of ulv_sdff_1 and ulv_clkbuf_b15_1 at its "
                                                  "step and at half of it, at 1.80 V, 0.60 V, Vmin and just below")
    halving.add_argument("--reports", type=Path, default=None, help="write vmin.md and vmin.png there again, "
                                                                    "from the saved search and this test")
    rewrite = commands.add_parser("report", help="the report again from the last search's build/vmin/search.json")
    rewrite.add_argument("--reports", type=Path, default=runner.BUILD / "reports")
    arguments = parser.parse_args(argv)

    if arguments.command == "report":
        try:
            write_report(study.load_json(saved("search.json")), arguments.reports)
        except RunError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    def stopped(number, frame):
        runner.stop()
        raise runner.Interrupted(f"stopped by {signal.Signals(number).name}", number)

    handlers = {number: signal.signal(number, stopped) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        if arguments.command == "detectors":
            good = detectors("python -m ifclockstudy.vmin detectors")
        elif arguments.command == "halving":
            command = "python -m ifclockstudy.vmin halving"
            if arguments.reports is not None:
                command += f" --reports {arguments.reports}"
            good = halving_stage(arguments.reports, command)
        else:
            command = "python -m ifclockstudy.vmin search --cells " + " ".join(arguments.cells)
            if arguments.reports is not None:
                command += f" --reports {arguments.reports}"
            good = search_stage(arguments.cells, arguments.reports, command)
        return 0 if good else 1
    except runner.Interrupted as error:
        print(f"error: {error}; workers and their ngspice runs ended", file=sys.stderr)
        return 128 + error.number
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        runner.stop()
        for number, handler in handlers.items():
            signal.signal(number, handler)


if __name__ == "__main__":
    sys.exit(main())
