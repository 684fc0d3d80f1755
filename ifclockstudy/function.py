import math
from dataclasses import dataclass, field

from . import cells, corners, runner
from .spiceout import RunError

# FAILURES
SLIP = "data slip-through"
REVERSE = "reverse conduction"
WRITE = "write failure"
RETENTION = "retention loss"
LEVEL = "output level"
COLLAPSE = "pulse collapse"
FUNCTIONAL = (SLIP, REVERSE, WRITE, RETENTION, LEVEL, COLLAPSE)

# MARGINS
REVERSE_MARGIN = "reverse-conduction margin"
WEAK_WRITE = "weak write"
MARGINS = (REVERSE_MARGIN, WEAK_WRITE)
FAILURES = FUNCTIONAL + MARGINS

# THRESHOLDS, AS SHARES OF THE SWING OR THE PERIOD
HALF = 0.5
QUARTER = 0.25
RAIL = 0.10
HIGH_FLOOR = 0.25

# SEQUENCES, IN CELL DELAYS AT THE SUPPLY
MARGIN = 5
HOLD = 1000
# The flip-flop sequences run at a twentieth of a cell delay. At a tenth, the halving test moved CLK-to-Q near
# Vmin by up to 1.9% and the buffer-driven master peak by 1.2% of the swing. The buffer chain's pulse settles at
# a tenth.
STEPS_PER_DELAY = 20
PULSE_STEPS_PER_DELAY = 10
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

# CLOCK DRIVER OF THE SECOND REVERSE RUN
CLOCK_CELL = "ulv_clkbuf_b15_1"

STAGE = "vmin"


def corner_of(vdd):
    return corners.Corner("tt", 25.0, vdd).name


def larger(a, b):
    """The larger of two deck values, written out, since ngspice's control language has no max of two."""
    return f"(({a}) + ({b}) + abs(({a}) - ({b}))) / 2"


# SITES

@dataclass(frozen=True)
class Site:
    """One copy of a cell in a deck: its instance, whose storage nodes the detectors read, and the prefix of its
    own nets (Q) and of every figure printed for it. A Monte Carlo deck holds one site per sample."""
    instance: str
    prefix: str = ""

    def node(self, name):
        return f"{self.instance}.{name}"

    def net(self, name):
        return f"{self.prefix}{name}"

    def label(self, name):
        return f"{self.prefix}{name}"


DUT = Site("xdut")
SECOND = Site("xsecond", "second_")
BUFFERED = Site("xbuffered", "buffered_")


def storage(cell, site, which):
    """Probe nodes of one site as (deck node, cell node, holds the inverse of the stored value)."""
    return [(site.node(node), node, inverted) for node, inverted in getattr(cell, which).items()]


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


def sdff_probe(name, load, start, site=DUT):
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
    q = site.net("q")
    measures = [delay(site.label("delay_rise"), "clk", "rise", q, "rise", ahead[0], risen),
                delay(site.label("delay_fall"), "clk", "rise", q, "fall", ahead[1], fallen),
                transition(site.label("transition_rise"), q, "rise", ahead[0], risen),
                transition(site.label("transition_fall"), q, "fall", ahead[1], fallen)]
    widen = dict(start=start, factor=PROBE_FACTOR, limit=PROBE_LIMIT, share=SETTLE_SHARE,
                 settle=[(q, risen, 1), (q, fallen, 0)])
    sources = dict(clk=clock, d=data, si=[("0", 0)], se=[("0", 0)])
    return sequence(name, line, sources, stop, f"w / {PROBE_POINTS}", measures, load=load, widen=widen)


def clocked(name, cycles, clock_ramp, tmax, clock="clk"):
    """Cycles of the clock, each with its D, SI and SE levels, set a margin ahead of the rising edge and held
    a margin past the falling one. Returns the sequence without measures, and each cycle's named times."""
    line = Timeline(name[0] + name[-1])
    points = [("0", 0)]
    pins = {pin: [("0", cycles[0][pin])] for pin in ("d", "si", "se")}
    marks, start = [], "0"
    for k, cycle in enumerate(cycles):
        if k:
            start = line.at(start)
            for pin, pin_points in pins.items():
                edge(line, pin_points, start, "rn", cycle[pin])
        rise = line.at(f"{start} + rn + m")
        risen = edge(line, points, rise, clock_ramp, 1)
        fall = line.at(f"{risen} + m")
        fallen = edge(line, points, fall, clock_ramp, 0)
        start = line.at(f"{fallen} + m")
        marks.append(dict(ahead=line.at(f"{rise} - m / 2"), rise=rise, risen=risen, fall=fall, fallen=fallen,
                          high=line.at(f"{fall} - dc"), low=line.at(f"{start} - dc")))
    stop = line.at(f"{start} + m")
    sources = {clock: points, **pins}
    return sequence(name, line, sources, stop, tmax, []), marks


def stored(cycle):
    return cycle["si"] if cycle["se"] else cycle["d"]


def node_value(value, inverted):
    return value ^ inverted


def write_cycles():
    """Stores through D, then through SI, with the other input always opposite, so the mux must choose."""
    cycles = []
    for se, value in ((0, 0), (0, 1), (0, 0), (1, 1), (1, 0)):
        d = value if not se else 1 - value
        cycles.append(dict(d=d, si=1 - d, se=se))
    return cycles


def sdff_write(cell, sites=(DUT,)):
    cycles = write_cycles()
    found, marks = clocked("write", cycles, "rn", f"dc / {STEPS_PER_DELAY}")
    for site in sites:
        for k, mark in enumerate(marks):
            for phase in ("high", "low"):
                found["measures"].append(level(site.label(f"q_{phase}_{k}"), site.net("q"), mark[phase]))
                for node, short, _ in storage(cell, site, "slave"):
                    found["measures"].append(level(site.label(f"{short}_{phase}_{k}"), node, mark[phase]))
            for node, short, _ in storage(cell, site, "master"):
                found["measures"].append(level(site.label(f"{short}_high_{k}"), node, mark["high"]))
        q = site.net("q")
        found["measures"] += [
            delay(site.label("delay_rise"), "clk", "rise", q, "rise", marks[1]["ahead"], marks[1]["high"]),
            delay(site.label("delay_fall"), "clk", "rise", q, "fall", marks[2]["ahead"], marks[2]["high"])]
    return found


CHAIN_DATA = (1, 1, 0, 0, 1)


def chain_cycles(se):
    """Data into the first cell for a race in each direction. In cycles 2 and 4 the first cell changes while
    the second must keep its value, and in cycle 3 the second takes the first cell's earlier change."""
    return [dict(d=(1 - value) if se else value, si=value if se else 1 - value, se=se) for value in CHAIN_DATA]


def sdff_chain(cell, se, pairs=((DUT, SECOND),)):
    """Q of each first cell drives D and SI of its second, so SE alone picks a D chain or an SI chain. The second
    cell is read from the second cycle on, since in the first it takes whatever the first cell held at the
    operating point."""
    name = "chain_si" if se else "chain_d"
    found, marks = clocked(name, chain_cycles(se), "rs", f"dc / {STEPS_PER_DELAY}")
    for first, second in pairs:
        for k, mark in enumerate(marks):
            for phase in ("high", "low"):
                found["measures"].append(level(first.label(f"q_{phase}_{k}"), first.net("q"), mark[phase]))
                if k == 0:
                    continue
                found["measures"].append(level(second.label(f"q_{phase}_{k}"), second.net("q"), mark[phase]))
                for node, short, _ in storage(cell, second, "slave"):
                    found["measures"].append(level(second.label(f"{short}_{phase}_{k}"), node, mark[phase]))
    return found


REVERSE_DATA = (1, 0, 1)
REVERSE_EDGES = (1, 2)


def sdff_reverse(cell, name="reverse", sites=(DUT,), clock="clk", ramp="rs"):
    """Master and slave hold opposite values at the second and third rising edges. Each master node is read at
    the start of the clock edge, which ends the low phase before the slave opens, over the high phase for its
    peak, and at the end of the high phase with the slave and Q."""
    cycles = [dict(d=value, si=1 - value, se=0) for value in REVERSE_DATA]
    found, marks = clocked(name, cycles, ramp, f"dc / {STEPS_PER_DELAY}", clock)
    for site in sites:
        for k in REVERSE_EDGES:
            mark = marks[k]
            for node, short, _ in storage(cell, site, "master"):
                found["measures"] += [level(site.label(f"{short}_before_{k}"), node, mark["rise"]),
                                      extreme(site.label(f"{short}_{k}"), node, mark["rise"], mark["high"]),
                                      level(site.label(f"{short}_end_{k}"), node, mark["high"])]
            for node, short, _ in storage(cell, site, "slave"):
                found["measures"] += [level(site.label(f"{short}_before_{k}"), node, mark["rise"]),
                                      level(site.label(f"{short}_end_{k}"), node, mark["high"])]
            found["measures"].append(level(site.label(f"q_high_{k}"), site.net("q"), mark["high"]))
    return found


RETENTION_VALUES = (1, 0)


def sdff_retention(cell, sites=(DUT,)):
    """Each value is stored, then the clock stops high and then low for the hold each time, with D at the
    other value so that every closed pass-gate has the opposite level across it."""
    line = Timeline("rt")
    clock = [("0", 0)]
    data = [("0", RETENTION_VALUES[0])]
    measures, start = [], "0"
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
        for site in sites:
            measures.append(level(site.label(f"q_stored_{j}"), site.net("q"), before))
            for which in ("master", "slave"):
                for node, short, _ in storage(cell, site, which):
                    measures += [level(site.label(f"{short}_stored_{j}"), node, before),
                                 extreme(site.label(f"{short}_high_{j}"), node, change, high_end)]
                    if which == "slave":
                        measures.append(extreme(site.label(f"{short}_low_{j}"), node, fallen, low_end))
            measures += [level(site.label(f"q_high_{j}"), site.net("q"), high_end),
                         level(site.label(f"q_low_{j}"), site.net("q"), low_end)]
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


def sdff_static(sites=(DUT,)):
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
        measures += [level(site.label(f"q_{state_key(state)}"), site.net("q"), now) for site in sites]
        previous = state
    stop = line.at(f"{now} + m")
    return sequence("static", line, sources, stop, f"{HOLD_STEP} * dc", measures)


def sdff_plan(cell):
    probes = [sdff_probe("probe", LIGHT_LOAD, PROBE_START), sdff_probe("heavy", cell.max_capacitance, "w")]
    units = [("dc", larger("k_probe_delay_rise", "k_probe_delay_fall")),
             ("rn", f"{larger('k_probe_transition_rise', 'k_probe_transition_fall')} / 0.6"),
             ("rs", f"{larger('k_heavy_transition_rise', 'k_heavy_transition_fall')} / 0.6"),
             ("m", f"{MARGIN} * dc"), ("h", f"{HOLD} * dc"), ("hs", larger("m", "probe_window"))]
    # The second reverse run drives the clock buffer's input at the data ramp, and the buffer's own edge
    # reaches CLK of the third copy.
    sequences = [sdff_write(cell), sdff_chain(cell, 0), sdff_chain(cell, 1), sdff_reverse(cell),
                 sdff_reverse(cell, "buffered", (BUFFERED,), "clk_in", "rn"), sdff_retention(cell), sdff_static()]
    # Every sequence after the probes runs with Q at the light load.
    for found in sequences:
        found["load"] = LIGHT_LOAD
    return probes, units, sequences


def chain_outputs():
    return ["x"] + [f"n{k}" for k in range(2, CHAIN + 1)]


def edge_probe(output, delays, transitions, load=None):
    """A rising and a falling 1 ps edge on A, in a window that grows until output settles. delays names A-to-output
    of each edge, and transitions gives the node whose transitions are read and the name of each."""
    line = Timeline("pb")
    source = [("0", 0)]
    up, down = line.at("w"), line.at("2 * w")
    edge(line, source, up, PROBE_EDGE, 1)
    edge(line, source, down, PROBE_EDGE, 0)
    stop = line.at("3 * w")
    risen, fallen = line.at("2 * w - w / 100"), line.at("3 * w - w / 100")
    ahead = [line.at(f"{up} - w / 100"), line.at(f"{down} - w / 100")]
    node, names = transitions
    measures = [delay(delays[0], "a", "rise", output, "rise", ahead[0], risen),
                delay(delays[1], "a", "fall", output, "fall", ahead[1], fallen),
                transition(names[0], node, "rise", ahead[0], risen),
                transition(names[1], node, "fall", ahead[1], fallen)]
    widen = dict(start=PROBE_START, factor=PROBE_FACTOR, limit=PROBE_LIMIT, share=SETTLE_SHARE,
                 settle=[(output, risen, 1), (output, fallen, 0)])
    return sequence("probe", line, dict(a=source), stop, f"w / {PROBE_POINTS}", measures, load=load, widen=widen)


def buffer_probe():
    """The edges into the chain, timed to its end, with the first cell's transitions."""
    return edge_probe(chain_outputs()[-1], ("chain_rise", "chain_fall"),
                      ("x", ("transition_rise", "transition_fall")))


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
    return sequence("pulse", line, dict(a=source), stop, f"dc / {PULSE_STEPS_PER_DELAY}", measures)


def buffer_plan():
    units = [("dc", f"(k_probe_chain_rise + k_probe_chain_fall) / 2 / {CHAIN}"),
             ("rn", f"{larger('k_probe_transition_rise', 'k_probe_transition_fall')} / 0.6"),
             ("p", f"{PERIOD_FACTOR} * (k_probe_chain_rise + k_probe_chain_fall) / 2"),
             ("m", f"{MARGIN} * dc")]
    return [buffer_probe()], units, [buffer_pulse()]


def plan(cell):
    return sdff_plan(cell) if cell.kind == "sdff" else buffer_plan()


def level_names(cell):
    """Every level the detectors read, as printed: node levels at a time and the extremes over a window."""
    probes, _, sequences = plan(cell)
    names = []
    for found in probes + sequences:
        for measure in found["measures"]:
            name = f"{found['name']}_{measure['name']}"
            if measure["kind"] == "level":
                names.append(name)
            elif measure["kind"] == "extreme":
                names += [f"{name}_max", f"{name}_min"]
    if cell.kind != "sdff":
        names += [f"static{state}_{node}" for state in (0, 1) for node in chain_outputs()]
    return names


# DECK

DIVISORS = {1: "function", 2: "function_half", 4: "function_quarter", 8: "function_eighth",
            16: "function_sixteenth"}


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


def idle(sources, found):
    """A source that a sequence does not drive stands at 0, so no waveform carries over from the one before."""
    return dict({source: [("0", 0)] for source in sources}, **found["sources"])


def function_run(cell, vdd, divisor=1):
    """The function deck of one cell at one supply, with every maximum step divided by divisor."""
    check_probes(cell)
    if divisor not in DIVISORS:
        raise ValueError(f"no function deck divides its step by {divisor}")
    probes, units, sequences = plan(cell)
    if divisor > 1:
        for found in probes + sequences:
            found["tmax"] = f"({found['tmax']}) / {divisor}"
    if cell.kind == "sdff":
        sources = ["clk", "d", "si", "se", "clk_in"]
        saved = ["clk", "d", "si", "se", "q", "clk_in", "clk_buffered", SECOND.net("q"), BUFFERED.net("q")]
        saved += [node for site, which in ((DUT, "master"), (DUT, "slave"), (SECOND, "slave"),
                                           (BUFFERED, "master"), (BUFFERED, "slave"))
                  for node, _, _ in storage(cell, site, which)]
        clock = cells.get(CLOCK_CELL)
        extra = dict(clock_cell=clock.name, clock_netlist=str(clock.path), clock_ports=clock.ports(),
                     second=SECOND, buffered=BUFFERED)
        outputs = []
    else:
        sources = ["a"]
        outputs = chain_outputs()
        saved = ["a"] + outputs
        extra = {}
    for found in probes + sequences:
        found["sources"] = idle(sources, found)
    title = f"function {cell.name} at {vdd:.2f} V" + (f", every maximum step over {divisor}" if divisor > 1 else "")
    context = dict(title=title, cell=cell.name, netlist=str(cell.path),
                   ports=cell.ports(), kind="sdff" if cell.kind == "sdff" else "buf", load=LIGHT_LOAD,
                   outputs=outputs, saved=saved, probes=probes, units=units, sequences=sequences,
                   variables=deck_variables(probes, units, sequences), **extra)
    expect = [f"{probes[0]['name']}_{suffix}" for suffix in ("stop", "reached", "settled")]
    return runner.Run(STAGE, cell.name, corner_of(vdd), DIVISORS[divisor], "function.sp.j2", context, expect)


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


def off_value(level_, value, vdd):
    """How far a node lies from the rail of its value, as a share of the swing."""
    return (vdd - level_ if value else level_) / vdd


def weak(before, value, vdd):
    """The node lies more than a quarter of the swing from the rail of its value."""
    return off_value(before, value, vdd) > QUARTER


def drifted(low, high, value, vdd):
    """A held node whose excursion over the hold crosses mid-rail away from its value."""
    return wrong_side(low if value else high, value, vdd)


def off_rail(level_, value, vdd):
    return abs(level_ - value * vdd) > RAIL * vdd


def collapsed(found, high, period):
    return not found or high < HIGH_FLOOR * period


def worst(records, key):
    """The record with the largest key, the first of equals."""
    picked = None
    for record in records:
        if picked is None or record[key] > picked[key]:
            picked = record
    return picked


@dataclass
class Outcome:
    cell: str
    vdd: float
    failures: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    delay_rise: float = None
    delay_fall: float = None
    units: dict = field(default_factory=dict)
    skipped: bool = False
    # The master through the reverse sequence, per clock drive and edge.
    master: dict = field(default_factory=dict)

    def fail(self, name, detail):
        (self.margins if name in MARGINS else self.failures).setdefault(name, []).append(detail)

    @property
    def passed(self):
        return not self.failures

    @property
    def names(self):
        return list(self.failures) + list(self.margins)

    def fired(self, name):
        """Whether a failure or margin was named, or None for a margin whose sequence did not run."""
        if name in MARGINS and "slow" not in self.master:
            return None
        return name in self.failures or name in self.margins

    @property
    def delay(self):
        return max(self.delay_rise, self.delay_fall)


def read_outcome(cell, vdd, figures, source, site=DUT):
    outcome = Outcome(cell.name, vdd)
    if cell.kind == "sdff":
        judge_sdff(cell, vdd, figures, source, outcome, site)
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


def judge_sdff(cell, vdd, figures, source, outcome, site=DUT):
    delays = (site.label("delay_rise"), site.label("delay_fall"))
    if not read_probes((("probe", delays), ("heavy", delays)), figures, source, outcome, WRITE,
                       "Q after a 1 ps clock edge (light load, then max_capacitance)", RETENTION):
        return
    if not read_units(("dc", "rn", "rs", "m", "h", "hs"), figures, source, outcome, "Q"):
        return
    for name in ("write", "chain_d", "chain_si", "reverse", "buffered", "retention", "static"):
        ran_through(figures, name, source)
    judge_write(cell, vdd, figures, source, outcome, site)
    for se in (0, 1):
        judge_chain(cell, vdd, figures, source, outcome, se, site, SECOND)
    judge_reverse(cell, vdd, figures, source, outcome, site)
    outcome.master["buffered"] = reverse_edges(cell, vdd, figures, source, "buffered", BUFFERED)
    judge_retention(cell, vdd, figures, source, outcome, site)
    judge_static(vdd, figures, source, outcome, site)
    if outcome.passed and (outcome.delay_rise is None or outcome.delay_fall is None):
        raise RunError(f"{source}: a passing cell has no CLK-to-Q")


def judge_write(cell, vdd, figures, source, outcome, site=DUT):
    wrote = True
    for k, cycle in enumerate(write_cycles()):
        value = stored(cycle)
        for phase in ("high", "low"):
            checks = [("Q", figure(figures, f"write_{site.label(f'q_{phase}_{k}')}", source), value)]
            checks += [(node, figure(figures, f"write_{site.label(f'{node}_{phase}_{k}')}", source),
                        node_value(value, inverted)) for node, inverted in cell.slave.items()]
            if phase == "high":
                checks += [(node, figure(figures, f"write_{site.label(f'{node}_high_{k}')}", source),
                            node_value(value, inverted)) for node, inverted in cell.master.items()]
            for node, found, want in checks:
                if wrong_side(found, want, vdd):
                    wrote = False
                    outcome.fail(WRITE, f"write cycle {k} ({'SI' if cycle['se'] else 'D'} = {value}): {node} at "
                                        f"{found:.3g} V at the end of the clock {phase} phase")
    outcome.delay_rise = crossed_delay(figures, f"write_{site.label('delay_rise')}", source, wrote)
    outcome.delay_fall = crossed_delay(figures, f"write_{site.label('delay_fall')}", source, wrote)


def judge_chain(cell, vdd, figures, source, outcome, se, first=DUT, second=SECOND):
    name = "chain_si" if se else "chain_d"
    data = [stored(c) for c in chain_cycles(se)]
    for k in range(len(data)):
        for phase in ("high", "low"):
            found = figure(figures, f"{name}_{first.label(f'q_{phase}_{k}')}", source)
            if wrong_side(found, data[k], vdd):
                outcome.fail(WRITE, f"{name} cycle {k}: the first cell's Q at {found:.3g} V, not {data[k]}")
            if k == 0:
                continue
            want = data[k - 1]
            seen = [("Q", figure(figures, f"{name}_{second.label(f'q_{phase}_{k}')}", source), want)]
            seen += [(node, figure(figures, f"{name}_{second.label(f'{node}_{phase}_{k}')}", source),
                      node_value(want, inverted)) for node, inverted in cell.slave.items()]
            for node, level_, node_want in seen:
                if not wrong_side(level_, node_want, vdd):
                    continue
                if data[k] != data[k - 1]:
                    outcome.fail(SLIP, f"{name} cycle {k}: the second cell's {node} at {level_:.3g} V at the end of "
                                       f"the clock {phase} phase took the first cell's new value {data[k]}")
                else:
                    outcome.fail(WRITE, f"{name} cycle {k}: the second cell's {node} at {level_:.3g} V did not "
                                        f"take {want}")


def reverse_edges(cell, vdd, figures, source, name="reverse", site=DUT):
    """Each master node at each edge of a reverse sequence: where it stood before the edge and at its peak
    toward the slave's value, both as shares of the swing from the rail of its own value, the move between
    them, whether master and slave held opposite values before the edge, and whether the master, the slave
    and Q all hold the new value at the end of the high phase."""
    records = []
    for k in REVERSE_EDGES:
        value, earlier = REVERSE_DATA[k], REVERSE_DATA[k - 1]

        def read(short):
            return figure(figures, f"{name}_{site.label(short)}", source)

        slaves_before = [(node, read(f"{node}_before_{k}"), node_value(earlier, inverted))
                         for node, inverted in cell.slave.items()]
        right = not wrong_side(read(f"q_high_{k}"), value, vdd)
        right = right and not any(wrong_side(read(f"{node}_end_{k}"), node_value(value, inverted), vdd)
                                  for node, inverted in cell.slave.items())
        right = right and not any(wrong_side(read(f"{node}_end_{k}"), node_value(value, inverted), vdd)
                                  for node, inverted in cell.master.items())
        for node, inverted in cell.master.items():
            want = node_value(value, inverted)
            before = read(f"{node}_before_{k}")
            peak = read(f"{node}_{k}_min") if want else read(f"{node}_{k}_max")
            held = not any(wrong_side(level_, slave_want, vdd) for _, level_, slave_want in slaves_before)
            records.append(dict(edge=k, value=value, node=node, want=want, before_volts=before, peak_volts=peak,
                                before=off_value(before, want, vdd), peak=off_value(peak, want, vdd),
                                move=off_value(peak, want, vdd) - off_value(before, want, vdd),
                                opposite=held and not wrong_side(before, want, vdd), right=right,
                                slaves=[dict(node=n, volts=v, want=w) for n, v, w in slaves_before],
                                q=read(f"q_high_{k}")))
    return records


def judge_reverse(cell, vdd, figures, source, outcome, site=DUT):
    """Reverse conduction where the master moved past half the swing toward the slave's value and the value
    or Q is then wrong, and its margin where the value survived. The weak write is read apart, at the end of
    the low phase, so a master that a weak mux left near mid-rail is not named reverse conduction."""
    records = reverse_edges(cell, vdd, figures, source, "reverse", site)
    outcome.master["slow"] = records
    for record in records:
        k, value, node = record["edge"], record["value"], record["node"]
        where = f"reverse cycle {k} (storing {value})"
        for slave in record["slaves"]:
            if wrong_side(slave["volts"], slave["want"], vdd):
                outcome.fail(WRITE, f"{where}: slave {slave['node']} at {slave['volts']:.3g} V before the edge, not "
                                    f"the earlier value {REVERSE_DATA[k - 1]}")
        if weak(record["before_volts"], record["want"], vdd):
            outcome.fail(WEAK_WRITE, f"{where}: master {node} at {record['before_volts']:.3g} V at the end of the "
                                     f"low phase, {record['before']:.0%} of the swing from its rail")
        moved = record["opposite"] and record["move"] > HALF
        shown = (f"master {node} moved from {record['before_volts']:.3g} V to {record['peak_volts']:.3g} V, "
                 f"{record['move']:.0%} of the swing toward the slave's value")
        if moved and not record["right"]:
            outcome.fail(REVERSE, f"{where}: {shown}, and the value is lost by the end of the high phase")
        elif moved:
            outcome.fail(REVERSE_MARGIN, f"{where}: {shown}, and the value survived")
        elif not record["right"]:
            outcome.fail(WRITE, f"{where}: the master, the slave or Q does not hold {value} at the end of the high "
                                f"phase (Q at {record['q']:.3g} V)")


def judge_retention(cell, vdd, figures, source, outcome, site=DUT):
    for j, value in enumerate(RETENTION_VALUES):
        def read(short):
            return figure(figures, f"retention_{site.label(short)}", source)

        q = read(f"q_stored_{j}")
        if wrong_side(q, value, vdd):
            outcome.fail(WRITE, f"retention store of {value}: Q at {q:.3g} V")
        for which in ("master", "slave"):
            for node, inverted in getattr(cell, which).items():
                want = node_value(value, inverted)
                found = read(f"{node}_stored_{j}")
                if wrong_side(found, want, vdd):
                    outcome.fail(WRITE, f"retention store of {value}: {node} at {found:.3g} V")
                    continue
                for phase in ("high", "low") if which == "slave" else ("high",):
                    low, high = read(f"{node}_{phase}_{j}_min"), read(f"{node}_{phase}_{j}_max")
                    if drifted(low, high, want, vdd):
                        outcome.fail(RETENTION, f"clock stopped {phase} for {HOLD} delays holding {value}: {node} "
                                                f"reached {low if want else high:.3g} V")
        for phase in ("high", "low"):
            q = read(f"q_{phase}_{j}")
            if off_rail(q, value, vdd):
                outcome.fail(LEVEL, f"clock {phase}, Q = {value}: Q at {q:.4g} V, more than {RAIL:.0%} of the swing "
                                    "from its rail")


def judge_static(vdd, figures, source, outcome, site=DUT):
    states = static_states()
    off = []
    for state in states:
        q = figure(figures, f"static_{site.label(f'q_{state_key(state)}')}", source)
        if off_rail(q, state["value"], vdd):
            off.append((abs(q - state["value"] * vdd), state, q))
    if off:
        _, state, q = max(off, key=lambda item: item[0])
        outcome.fail(LEVEL, f"{state_name(state)}: Q at {q:.4g} V, more than {RAIL:.0%} of the swing from its rail, "
                            f"the worst of {len(off)} of {len(states)} static states off")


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


def evaluate(cell, supplies, divisor=1):
    """One function deck a supply, run side by side, and the outcome of each."""
    runs = [function_run(cell, vdd, divisor) for vdd in supplies]
    results = runner.run_all(runs)
    return {vdd: read_outcome(cell, vdd, figures, str(run.folder / "run.log"))
            for vdd, run, figures in zip(supplies, runs, results)}
