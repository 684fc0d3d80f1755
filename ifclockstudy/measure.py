import itertools
import math

from . import cells, corners, runner
from . import growth
from .checks import gates
from .growth import CONSTRAINT_BOUND, MIDPOINT_BOUND, grid_values, grow, state_label, when, write_rule
from .tables import choose_points, interpolate1
from .spiceout import RunError

SLEW_POINTS = 7
# A row midway between two slew rows of a delay table is kept where the rows' mean misses it by more than half
# the unseen-point bound, and its two halves are probed in the next round.
SLEW_SHARE = 0.5
SLEW_ROUNDS = 4
SLEW_MOST = 15
ROW_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy", "fall_energy")
LOAD_POINTS = 7
LIGHT_LOAD = 0.5e-15
WIDEN_LIMIT = 6
TOLERANCE = 0.25e-12
STEP_LIMIT = 24
# Doublings of a search's first bracket before a pass and a fail are both simulated; STEP_LIMIT counts
# the bisection steps after them.
BRACKET_LIMIT = 24
# Data-to-clock offset of the reference capture past the data ramp, in CLK-to-Q plus Q transition. At
# 600 ps, ulv_sdff_1's CLK-to-Q with D falling at 18.7 ps was still 0.36 ps above its settled value, which
# moved the 10% push-out, and so the setup, by 3 ps.
LONG_OFFSET = 8
# Half-width of the first bracket of a table search, around the nearest earlier result of its deck plus
# the model's step between the two points.
BRACKET = 1e-12
# Narrowest CLK pulse a pulse search draws. It peaks within 2% of mid-rail at any slew above 15 ps,
# so a pass there points at a broken search set-up rather than at a short pulse width.
PULSE_FLOOR = 1e-12
# Start states of a constraint search. A scan mux node of sky130_fd_sc_hd__sdfxtp_1 keeps charge from the
# pin's level before the write for far longer than the rest, so a search from the present start alone can
# come out short by several ps, and each value holds for the start that needs the most.
HISTORIES = ("present", "settled")


def geometric(first, last, count):
    ratio = (last / first) ** (1 / (count - 1))
    return [first * ratio ** i for i in range(count)]


def rounded(value, digits=3):
    if value == 0:
        return 0.0
    return float(f"{value:.{digits}g}")


def storage_nodes(cell):
    return list(cell.master) + list(cell.slave)


def base_context(cell, title):
    return dict(title=title, cell=cell.name, netlist=str(cell.path), ports=cell.ports(),
                storage_nodes=storage_nodes(cell))


# DELAY EDGES

def related(cell):
    return cell.clock or cell.inputs[0]


def clock_edges(cell, vdd, state=None):
    """The CLK-to-Q rise and fall edges, each with its side states, or a buffer's two edges."""
    if not cell.sequential:
        return [dict(name=edge, input=edge, output=edge, value=int(edge == "rise"), levels={}, side={}, storage={})
                for edge in ("rise", "fall")]
    edges = []
    for output, value in (("rise", 1), ("fall", 0)):
        states = cell.side_states(value)
        if state is not None:
            states = [state[output]]
        for number, levels in enumerate(states):
            edges.append(dict(name=f"{output}{number}" if state is None else output, input="rise", output=output,
                              value=value, levels={p: vdd * v for p, v in levels.items()}, side=levels,
                              storage=cell.storage_levels(value, 1 - value, vdd)))
    return edges


def delay_run(stage, cell, corner, name, points, edges, tmax, lead):
    static = [p for p in cell.inputs if p != related(cell)]
    context = dict(base_context(cell, f"{stage} {cell.name} {name}"), related=related(cell), static=static,
                   output=cell.outputs[0], points=points, edges=edges, lead=lead, tmax=tmax,
                   widen_limit=WIDEN_LIMIT)
    expect = [f"{figure}_{edge['name']}_{k}" for k in range(len(points)) for edge in edges
              for figure in ("unsettled", "delay", "transition", "energy")]
    return runner.Run(stage, cell.name, corner.name, name, "delay.sp.j2", context, expect)


def delay_results(figures, points, edges, source):
    results = []
    for k, point in enumerate(points):
        for edge in edges:
            key = f"{edge['name']}_{k}"
            if figures[f"unsettled_{key}"] != 0:
                raise RunError(f"{source}: output of edge {edge['name']} at point {k} did not settle")
            results.append(dict(point=point, edge=edge, delay=figures[f"delay_{key}"],
                                transition=figures[f"transition_{key}"], energy=figures[f"energy_{key}"]))
    return results


def window(slew, load, estimate):
    return slew + 3 * estimate(load)


# PRE-RUN

# The probe tries up to PROBE_LIMIT windows, from PROBE_START and each four times the last, so the last
# is 3.4 ms, past any cell that works at 0.15 V.
PROBE_START = 50e-12
PROBE_LIMIT = 14
PROBE_POINTS = 400
PROBE_RAMP = 1e-12


def probe(cell_names, corner):
    """CLK-to-Q, or a buffer's delay, of each cell at the light load after a 1 ps edge. The slowest is the
    corner's first guess, which sizes the pre-run's windows and steps and the halving test's first step."""
    vdd = corner.vdd
    runs = []
    for name in cell_names:
        cell = cells.get(name)
        edges = clock_edges(cell, vdd, state=first_states(cell) if cell.sequential else None)
        static = [p for p in cell.inputs if p != related(cell)]
        context = dict(base_context(cell, f"probe {cell.name}"), related=related(cell), static=static,
                       output=cell.outputs[0], load=LIGHT_LOAD, edges=edges, start=PROBE_START,
                       limit=PROBE_LIMIT, points=PROBE_POINTS, ramp=PROBE_RAMP)
        expect = [f"unsettled_{edge['name']}" for edge in edges]
        runs.append(runner.Run("probe", cell.name, corner.name, "probe", "probe.sp.j2", context, expect))
    found = {}
    for run, figures in zip(runs, runner.run_all(runs)):
        for edge in run.context["edges"]:
            if figures[f"unsettled_{edge['name']}"] != 0:
                raise RunError(f"{run.folder}: {run.cell} did not switch within {PROBE_LIMIT} windows")
        delays = [figures.get(f"delay_{edge['name']}") for edge in run.context["edges"]]
        if None in delays:
            raise RunError(f"{run.folder}: a settled edge printed no delay")
        found[run.cell] = max(delays)
    return found


def prerun(cell_names, corner, tmax):
    """Light and heavy load delay and transition of the library's own outputs."""
    vdd = corner.vdd
    probed = probe(cell_names, corner)
    guess = max(probed.values())
    seen = {}
    for attempt in range(2):
        runs = []
        for name in cell_names:
            cell = cells.get(name)
            points = []
            for load in (LIGHT_LOAD, cell.max_capacitance):
                slew = guess / 5 if attempt == 0 else seen[(name, load)]["transition"]
                points.append(dict(slew=slew, load=load, window=4 * guess))
            lead = max(p["slew"] for p in points) / 1.2 + guess / 2
            edges = clock_edges(cell, vdd, state=first_states(cell))
            runs.append(delay_run("prerun", cell, corner, f"pass{attempt}", points, edges, tmax, lead))
        seen = {}
        for run, figures in zip(runs, runner.run_all(runs)):
            for result in delay_results(figures, run.context["points"], run.context["edges"], str(run.folder)):
                key = (run.cell, result["point"]["load"])
                entry = seen.setdefault(key, dict(transition=0.0, delay=0.0))
                entry["transition"] = max(entry["transition"], result["transition"])
                entry["delay"] = max(entry["delay"], result["delay"])

    light = min(v["transition"] for (_, load), v in seen.items() if load == LIGHT_LOAD)
    heavy = max(v["transition"] for (_, load), v in seen.items() if load != LIGHT_LOAD)
    slews = [rounded(s * 1e9) * 1e-9 for s in geometric(light, heavy, SLEW_POINTS)]
    loads = {n: [rounded(c * 1e12) * 1e-12 for c in geometric(LIGHT_LOAD, cells.get(n).max_capacitance, LOAD_POINTS)]
             for n in cell_names}
    outputs = [dict(cell=c, load=l, **v) for (c, l), v in sorted(seen.items())]
    return dict(corner=corner.name, slews=slews, loads=loads, outputs=outputs, guess=guess, probe=probed)


def loads_of(index, cell_name):
    """The load index of one cell, which ends at that cell's own max_capacitance."""
    try:
        return index["loads"][cell_name]
    except KeyError:
        raise RunError(f"the pre-run of {index['corner']} has no load index for {cell_name}") from None


def estimator(index, cell_name):
    """Delay plus transition against load, from the pre-run, to size windows."""
    rows = sorted((o["load"], o["delay"] + o["transition"]) for o in index["outputs"] if o["cell"] == cell_name)
    if len(rows) != 2:
        raise RunError(f"pre-run has no light and heavy load for {cell_name}")
    (l0, e0), (l1, e1) = rows
    return lambda load: e0 + (e1 - e0) * (load - l0) / (l1 - l0)


# DELAY AND TRANSITION

def delay_tables(cell, corner, index, tmax):
    vdd = corner.vdd
    slews, loads = index["slews"], loads_of(index, cell.name)
    estimate = estimator(index, cell.name)
    lead = max(slews) / 1.2 + index["guess"] / 2

    # side states
    corners_ = [(slews[0], loads[0]), (slews[-1], loads[-1])]
    points = [dict(slew=s, load=c, window=window(s, c, estimate)) for s, c in corners_]
    edges = clock_edges(cell, vdd)
    run = delay_run("sidestate", cell, corner, "scan", points, edges, tmax, lead)
    (figures,) = runner.run_all([run])
    totals = {}
    for result in delay_results(figures, points, edges, str(run.folder)):
        edge = result["edge"]
        key = (edge["output"], edge["name"])
        totals[key] = totals.get(key, 0.0) + result["delay"]
    chosen = {}
    scan = []
    for edge in edges:
        total = totals[(edge["output"], edge["name"])]
        scan.append(dict(output=edge["output"], side=edge["side"], delay_sum=total))
        best = chosen.get(edge["output"])
        if best is None or total > totals[(edge["output"], best["name"])]:
            chosen[edge["output"]] = edge
    state = {output: edge["side"] for output, edge in chosen.items()}

    # tables, one deck per slew row
    edges = clock_edges(cell, vdd, state=state)

    def run_rows(named):
        runs = []
        for name, slew in named:
            points = [dict(slew=slew, load=c, window=window(slew, c, estimate)) for c in loads]
            runs.append(delay_run("delay", cell, corner, name, points, edges, tmax, lead))
        found = {}
        for (_, slew), run, figures in zip(named, runs, runner.run_all(runs)):
            row = {name: [None] * len(loads) for name in ROW_TABLES}
            for result in delay_results(figures, run.context["points"], edges, str(run.folder)):
                j = loads.index(result["point"]["load"])
                output = result["edge"]["output"]
                row[f"cell_{output}"][j] = result["delay"]
                row[f"{output}_transition"][j] = result["transition"]
                row[f"{output}_energy"][j] = internal_energy(result, vdd)
            found[slew] = row
        return found

    rows = run_rows([(f"row{i}", slew) for i, slew in enumerate(slews)])
    probes = refine_rows(rows, run_rows)
    slews = sorted(rows)
    tables = {name: [rows[slew][name] for slew in slews] for name in ROW_TABLES}
    return dict(tables=tables, side_states=state, scan=scan, lead=lead, slews=slews, probes=probes)


def refine_rows(rows, run_rows):
    """Adds a slew row midway in each interval whose rows' mean misses it, round by round, and returns every
    probe. rows maps a slew to its row; run_rows takes (name, slew) pairs and returns rows by slew."""
    probes = []
    slews = sorted(rows)
    intervals = list(zip(slews, slews[1:]))
    for round_ in range(SLEW_ROUNDS):
        if not intervals:
            break
        named = [(f"probe{round_}_{k}", (a + b) / 2) for k, (a, b) in enumerate(intervals)]
        probed = run_rows(named)
        split = []
        for (a, b), (_, middle) in zip(intervals, named):
            share = row_share(rows[a], rows[b], probed[middle])
            kept = share > SLEW_SHARE and len(rows) < SLEW_MOST
            probes.append(dict(slew=middle, share=share, kept=kept))
            if kept:
                rows[middle] = probed[middle]
                split += [(a, middle), (middle, b)]
        intervals = split
    return probes


def row_share(below, above, middle):
    """The worst miss of a row midway between two others against their mean, as a share of the unseen bound."""
    worst = 0.0
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        for low, high, value in zip(below[name], above[name], middle[name]):
            limit = max(gates.DELAY_RELATIVE * abs(value), gates.DELAY_ABSOLUTE * 1e-9)
            worst = max(worst, abs((low + high) / 2 - value) / limit)
    return worst


def internal_energy(result, vdd):
    """Supply energy less leakage, and less the load's CV^2 where the supply charged it."""
    energy = result["energy"]
    if result["edge"]["output"] == "rise":
        energy -= result["point"]["load"] * vdd * vdd
    return energy


def direct_delays(cell, corner, index, tmax, state, points, name="unseen"):
    """Delay and transition at arbitrary points, both edges, in the side states of the tables."""
    vdd = corner.vdd
    estimate = estimator(index, cell.name)
    lead = max(max(index["slews"]), max(p[0] for p in points)) / 1.2 + index["guess"] / 2
    deck_points = [dict(slew=s, load=c, window=window(s, c, estimate)) for s, c in points]
    edges = clock_edges(cell, vdd, state=state)
    run = delay_run("check", cell, corner, name, deck_points, edges, tmax, lead)
    (figures,) = runner.run_all([run])
    values = {}
    for result in delay_results(figures, deck_points, edges, str(run.folder)):
        key = (result["point"]["slew"], result["point"]["load"])
        output = result["edge"]["output"]
        values.setdefault(key, {})[f"cell_{output}"] = result["delay"]
        values[key][f"{output}_transition"] = result["transition"]
    return [values[(s, c)] for s, c in points]


# CONSTRAINT SEARCHES

def data_pins(cell):
    return [p for p in cell.inputs if p != cell.clock]


def constraint_states(cell, pin):
    """Levels of the other data pins under which an edge on pin changes the next state."""
    others = [p for p in data_pins(cell) if p != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, bits))
        if cell.next_value(dict(levels, **{pin: 0})) != cell.next_value(dict(levels, **{pin: 1})):
            states.append(levels)
    return states


def search(cell, vdd, pin, kind, edge, levels, related_slew, constrained_slew, seed, width, guess, chain=1,
           delay=None, history="present", shift=0.0):
    """One search row; delay, CLK-to-Q plus Q transition at the load, sizes the capture window, the write pulse
    and the reference offset, and the corner's first guess stands in for it where the pre-run has not measured it.

    In the present history each transient starts with pin at its post-capture level and the value that level
    stores, and writes the value that Q leaves at the capture: a setup row moves pin to its pre-capture level and
    then writes, a hold row writes and then moves it. In the settled history pin stands at its pre-capture level
    from the operating point, which CLK high and the value that Q leaves at the capture start from, and the
    write is the closing edge of that pulse. shift moves every edge later by that time."""
    delay = delay or guess
    new = 1 if edge == "rise" else 0
    before = cell.next_value(dict(levels, **{pin: 1 - new}))
    after = cell.next_value(dict(levels, **{pin: new}))
    if before == after:
        raise ValueError(f"{cell.name}: an edge on {pin} in state {levels} changes nothing")
    if kind == "setup":
        sign, expect, prior = 1, after, 1
    elif kind == "hold":
        sign, expect, prior = -1, before, 0
    else:
        raise ValueError(f"not a constraint kind: {kind}")
    if history not in HISTORIES:
        raise ValueError(f"not a search history: {history}")
    settled = history == "settled"
    row = dict(related_slew=related_slew, constrained_slew=constrained_slew, sign=sign, expect=expect,
               settle=guess / 2 + shift, window=4 * delay, push=1, xmin=-1.0, clamp=0, late=0, clock0=0.0,
               clock1=vdd, open=int(settled), write=2 * delay + related_slew / 0.6, prior=prior,
               rest=LONG_OFFSET * delay + constrained_slew, seed=seed, chain=chain, width=width,
               long=LONG_OFFSET * delay + constrained_slew)
    for other in data_pins(cell):
        if other == pin:
            start = 1 - new if settled else new
            row[f"{other}_vs"], row[f"{other}_v0"], row[f"{other}_v1"] = vdd * start, vdd * (1 - new), vdd * new
        else:
            row[f"{other}_vs"] = row[f"{other}_v0"] = row[f"{other}_v1"] = vdd * levels[other]
    stored = before if settled and kind == "setup" else after
    for node, level in cell.storage_levels(stored, stored, vdd).items():
        row[f"ic_{node}"] = level
    return row


def pulse_search(cell, vdd, high, value, related_slew, seed, width, guess, chain=1):
    """A CLK pulse after which the stored value must be new; high pulses open the slave, low ones the master.

    Each transient writes the old value with a full clock pulse and then moves the first pin that decides the
    next state to the new one, which leaves master and slave as the pulse finds them in use."""
    if not related_slew > 0:
        raise ValueError(f"{cell.name}: a pulse search needs a positive CLK slew, not {related_slew}")
    state = cell.side_states(value)[0]
    deciding = next(p for p in data_pins(cell) if cell.next_value(dict(state, **{p: 1 - state[p]})) != value)
    row = dict(related_slew=related_slew, constrained_slew=related_slew, sign=0, expect=value,
               settle=guess / 2, window=4 * guess, push=0, xmin=PULSE_FLOOR, clamp=0,
               late=0 if high else 1, clock0=0.0 if high else vdd, clock1=vdd if high else 0.0, open=0,
               write=2 * guess + related_slew / 0.6, prior=0, rest=LONG_OFFSET * guess + related_slew,
               seed=seed, chain=chain, width=width, long=4 * guess + related_slew / 0.6)
    for pin in data_pins(cell):
        start = 1 - state[pin] if pin == deciding else state[pin]
        row[f"{pin}_vs"], row[f"{pin}_v0"], row[f"{pin}_v1"] = vdd * start, vdd * state[pin], vdd * state[pin]
    for node, level in cell.storage_levels(1 - value, 1 - value, vdd).items():
        row[f"ic_{node}"] = level
    return row


# Columns a reference capture depends on; searches that agree in all of them share one. The data slew and the
# rest that follows from it move the reference's CLK-to-Q by far less than the search resolves.
REFERENCE_KEYS = ("related_slew", "sign", "expect", "settle", "window", "push", "late", "clock0", "clock1",
                  "open", "write", "prior")


def links(searches):
    """For each chained search, the nearest earlier search whose result seeds it, or -1.

    Nearness is the summed distance of both slews on a log scale, so a table row seeds the next row's
    entry below it rather than the far end of its own row."""
    found = []
    for k, row in enumerate(searches):
        best, distance = -1, math.inf
        for j in range(k) if row["chain"] > 0 else ():
            gap = sum(abs(math.log(row[key] / searches[j][key])) for key in ("related_slew", "constrained_slew"))
            if gap <= distance:
                best, distance = j, gap
        found.append(best)
    return found


def shared_references(searches):
    """For each search, the first earlier one whose long-offset capture it can take, or -1."""
    first = {}
    reuse = []
    for k, row in enumerate(searches):
        key = tuple(row[name] for name in REFERENCE_KEYS)
        reuse.append(first.get(key, -1))
        first.setdefault(key, k)
    return reuse


def constraint_run(stage, cell, corner, name, searches, tmax, load, tolerance=TOLERANCE):
    columns = list(searches[0])
    for row in searches:
        if list(row) != columns:
            raise ValueError("searches of one deck must share their columns")
    storage = {key[3:]: searches[0][key] for key in columns if key.startswith("ic_")}
    if any(row[f"ic_{node}"] != level for row in searches for node, level in storage.items()):
        raise ValueError("searches of one deck must start from the same stored levels")
    rows = [{key: value for key, value in row.items() if not key.startswith("ic_")} for row in searches]
    for row, reuse, link in zip(rows, shared_references(rows), links(rows)):
        row["reuse"] = reuse
        row["link"] = link
    context = dict(base_context(cell, f"{stage} {cell.name} {name}"), related=cell.clock, pins=data_pins(cell),
                   output=cell.outputs[0], load=load, columns=list(rows[0]), searches=rows, storage=storage,
                   tmax=tmax, tolerance=tolerance, step_limit=STEP_LIMIT, widen_limit=BRACKET_LIMIT)
    expect = [f"{figure}_{k}" for k in range(len(searches))
              for figure in ("result", "lower", "steps", "widened", "failed", "reference", "disordered")]
    return runner.Run(stage, cell.name, corner.name, name, "constraint.sp.j2", context, expect)


def search_results(figures, searches, source):
    results = []
    for k, row in enumerate(searches):
        if figures[f"disordered_{k}"] != 0:
            raise RunError(f"{source}: search {k} drew a source whose times run backwards in "
                           f"{int(figures[f'disordered_{k}'])} transients")
        if figures[f"failed_{k}"] != 0:
            floor = f" above its floor of {row['xmin']:.3g} s" if row["xmin"] > 0 else ""
            raise RunError(f"{source}: search {k} found no pass and fail within {BRACKET_LIMIT} doublings of its "
                           f"bracket and {STEP_LIMIT} bisection steps{floor}")
        results.append(dict(value=figures[f"result_{k}"], lower=figures[f"lower_{k}"],
                            steps=int(figures[f"steps_{k}"]), widened=int(figures[f"widened_{k}"]),
                            reference=figures[f"reference_{k}"]))
    return results


def run_searches(stage, cell, corner, jobs, tmax, load):
    """Runs named lists of searches, one deck each, and returns their results by name."""
    runs = [constraint_run(stage, cell, corner, name, rows, tmax, load) for name, rows in jobs]
    outcome = {}
    for run, (name, rows), figures in zip(runs, jobs, runner.run_all(runs)):
        outcome[name] = search_results(figures, rows, str(run.folder))
    return outcome


def run_histories(stage, cell, corner, jobs, tmax, load):
    """Runs named lists of search arguments from the present start, then from the settled one clamped at each
    present result, so that each result is the larger of the two. Steps count both searches."""
    present = run_searches(stage, cell, corner, [(name, [search(cell, **a) for a in args]) for name, args in jobs],
                           tmax, load)
    settled_jobs = []
    for name, args in jobs:
        rows = []
        for a, found in zip(args, present[name]):
            row = search(cell, **dict(a, history="settled", chain=0, seed=found["value"] - BRACKET, width=BRACKET))
            row.update(xmin=found["value"], clamp=1)
            rows.append(row)
        settled_jobs.append((f"{name}_settled", rows))
    settled = run_searches(stage, cell, corner, settled_jobs, tmax, load)
    outcome = {}
    for name, _ in jobs:
        outcome[name] = [dict(value=max(p["value"], q["value"]), present=p["value"], settled=q["value"],
                              steps=p["steps"] + q["steps"], widened=p["widened"] + q["widened"],
                              reference=p["reference"], settled_reference=q["reference"])
                         for p, q in zip(present[name], settled[f"{name}_settled"])]
    return outcome


# CONSTRAINT TABLES

def constraint_specs(cell):
    specs = []
    for pin in data_pins(cell):
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                specs.append(dict(pin=pin, kind=kind, edge=edge, states=constraint_states(cell, pin)))
    return specs


def spec_name(spec):
    return f"{spec['pin']}_{spec['kind']}_{spec['edge']}"


def first_seed(kind, guess):
    return 0.3 * guess if kind == "setup" else 0.0


def constraint_tables(cell, corner, index, tmax, only=None, split=()):
    vdd = corner.vdd
    slews = index["slews"]
    loads = loads_of(index, cell.name)
    load = loads[len(loads) // 2]
    guess = index["guess"]
    wide, narrow = 0.1 * guess, 0.02 * guess
    delay = estimator(index, cell.name)(load)
    middle = len(slews) // 2
    specs = [spec for spec in constraint_specs(cell) if only is None or spec_name(spec) in only]

    # curvature pre-scan
    jobs = []
    for spec in specs:
        state = spec["states"][0]
        for axis in ("related", "constrained"):
            rows = []
            for k, slew in enumerate(slews):
                rs, cs = (slew, slews[middle]) if axis == "related" else (slews[middle], slew)
                rows.append(search(cell, vdd, spec["pin"], spec["kind"], spec["edge"], state, rs, cs,
                                   first_seed(spec["kind"], guess), wide if k == 0 else narrow, guess,
                                   chain=int(k > 0), delay=delay))
            jobs.append((f"prescan_{spec_name(spec)}_{axis}", rows))
    prescan = run_searches("prescan", cell, corner, jobs, tmax, load)

    tables = {}
    for spec in specs:
        name = spec_name(spec)
        along_related = [r["value"] for r in prescan[f"prescan_{name}_related"]]
        along_constrained = [r["value"] for r in prescan[f"prescan_{name}_constrained"]]
        index_1 = [slews[i] for i in choose_points(slews, along_related, CONSTRAINT_BOUND, most=3)]
        index_2 = [slews[i] for i in choose_points(slews, along_constrained, CONSTRAINT_BOUND, most=3)]
        centre = along_related[middle]

        # The pre-scan ran the first side state only, and seeds the others until their own grid exists.
        def seed(rs, cs, state, along_related=along_related, along_constrained=along_constrained, centre=centre):
            return (interpolate1(slews, along_related, rs) + interpolate1(slews, along_constrained, cs) - centre)

        tables[name] = dict(spec=spec, index_1=index_1, index_2=index_2, seed=seed,
                            prescan=dict(related=along_related, constrained=along_constrained),
                            curves={1: (list(slews), along_related), 2: (list(slews), along_constrained)})

    def evaluate(stage, prefix, tables, shift):
        return search_wanted(stage, prefix, cell, corner, tables, tmax, load, guess, delay, shift)

    grow(tables, evaluate, split)
    results = {}
    for name, table in tables.items():
        results[name] = dict(pin=table["spec"]["pin"], kind=table["spec"]["kind"], edge=table["spec"]["edge"],
                             states=table["spec"]["states"], index_1=table["index_1"], index_2=table["index_2"],
                             values=grid_values(table), prescan=table["prescan"], rounds=table["rounds"],
                             midpoints=table["midpoints"],
                             searches=sum(sum(e["steps"]) for e in table["entries"].values()))
        if "when" in table:
            results[name]["when"] = table["when"]
    return dict(tables=results, load=load)


def search_wanted(stage, prefix, cell, corner, tables, tmax, load, guess, delay, shift=0.0):
    """Searches each table's wanted points in every side state, one deck per table and state, with every edge
    shifted by shift times the maximum step. Returns {table name: {point: dict(states, steps)}}."""
    jobs = []
    for name, table in tables.items():
        spec = table["spec"]
        for s, state in enumerate(spec["states"]):
            args = [dict(vdd=corner.vdd, pin=spec["pin"], kind=spec["kind"], edge=spec["edge"], levels=state,
                         related_slew=rs, constrained_slew=cs, seed=table["seed"](rs, cs, s), width=BRACKET,
                         guess=guess, chain=1, delay=delay, shift=shift * tmax)
                    for rs, cs in table["wanted"]]
            if args:
                jobs.append((f"{prefix}_{name}_s{s}", args))
    if not jobs:
        return {}
    outcome = run_histories(stage, cell, corner, jobs, tmax, load)
    found = {}
    for name, table in tables.items():
        for s, _ in enumerate(table["spec"]["states"]):
            for point, result in zip(table["wanted"], outcome.get(f"{prefix}_{name}_s{s}", [])):
                entry = found.setdefault(name, {}).setdefault(point, dict(states=[], steps=[]))
                entry["states"].append(result["value"])
                entry["steps"].append(result["steps"])
    return found


def direct_constraints(cell, corner, load, tmax, requests, guess, delay=None):
    """Fresh searches at given points in every state, seeded from nothing a table holds.

    requests maps a name to (spec, points); all decks go to the pool at once."""
    vdd = corner.vdd
    jobs = []
    for name, (spec, points) in requests.items():
        for s, state in enumerate(spec["states"]):
            args = [dict(vdd=vdd, pin=spec["pin"], kind=spec["kind"], edge=spec["edge"], levels=state,
                         related_slew=rs, constrained_slew=cs, seed=first_seed(spec["kind"], guess),
                         width=0.1 * guess, guess=guess, chain=0, delay=delay)
                    for rs, cs in points]
            jobs.append((f"{name}_s{s}", args))
    outcome = run_histories("check", cell, corner, jobs, tmax, load)
    return {name: [max(outcome[f"{name}_s{s}"][k]["value"] for s in range(len(spec["states"])))
                   for k in range(len(points))]
            for name, (spec, points) in requests.items()}


# PULSE WIDTH

def pulse_tables(cell, corner, index, tmax):
    vdd = corner.vdd
    slews = index["slews"]
    loads = loads_of(index, cell.name)
    load = loads[len(loads) // 2]
    guess = index["guess"]
    jobs = []
    for high in (True, False):
        for value in (0, 1):
            rows = [pulse_search(cell, vdd, high, value, slew, 0.5 * guess + slew / 0.6,
                                 0.1 * guess if k == 0 else 0.02 * guess, guess, chain=int(k > 0))
                    for k, slew in enumerate(slews)]
            jobs.append((f"pulse_{'high' if high else 'low'}_{value}", rows))
    outcome = run_searches("pulse", cell, corner, jobs, tmax, load)
    tables = {}
    for high in (True, False):
        found = [outcome[f"pulse_{'high' if high else 'low'}_{value}"] for value in (0, 1)]
        tables["rise_constraint" if high else "fall_constraint"] = dict(
            index_1=list(slews), values=[max(a["value"], b["value"]) for a, b in zip(*found)],
            searches=sum(r["steps"] for results in found for r in results))
    return tables


# POWER, CAPACITANCE AND LEAKAGE

def power_item(cell, vdd, levels, switching, edge, slew, master, slave, duration, guess):
    item = dict(event=int(switching is not None), slew=slew, time=guess / 2 + slew / 1.2,
                end=guess / 2 + slew / 0.6 + duration)
    for pin in cell.inputs:
        if pin == switching:
            item[f"{pin}_v0"], item[f"{pin}_v1"] = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        else:
            item[f"{pin}_v0"] = item[f"{pin}_v1"] = vdd * levels[pin]
    for node, level in cell.storage_levels(master, slave, vdd).items():
        item[f"ic_{node}"] = level
    return item


def power_items(cell, vdd, slews, guess):
    """Leakage in every input and stored state, and each input's edges that leave Q alone."""
    if not cell.sequential:
        return buffer_power_items(cell, vdd, slews, guess)
    items, labels = [], []

    # leakage states
    for bits in itertools.product((0, 1), repeat=len(cell.inputs) + 1):
        levels = dict(zip(cell.inputs, bits[:-1]))
        stored = bits[-1]
        master = stored if levels[cell.clock] else cell.next_value(levels)
        items.append(power_item(cell, vdd, levels, None, None, slews[0], master, stored, 20 * guess, guess))
        labels.append(dict(kind="leakage", when=when(dict(levels, **{cell.outputs[0]: stored})),
                           levels=levels, output=stored))

    # clock edges that store what Q already holds
    levels = dict(cell.side_states(0)[0], **{cell.clock: 0})
    for edge in ("rise", "fall"):
        for slew in slews:
            levels[cell.clock] = 0 if edge == "rise" else 1
            items.append(power_item(cell, vdd, levels, cell.clock, edge, slew, 0, 0, 4 * guess, guess))
            labels.append(dict(kind="event", pin=cell.clock, when="", edge=edge, slew=slew, output=0))

    # data edges with the clock low and high
    for pin in data_pins(cell):
        state = constraint_states(cell, pin)[0]
        for clock in (0, 1):
            for edge in ("rise", "fall"):
                for slew in slews:
                    levels = dict(state, **{cell.clock: clock, pin: 0 if edge == "rise" else 1})
                    master = 0 if clock else cell.next_value(levels)
                    items.append(power_item(cell, vdd, levels, pin, edge, slew, master, 0, 4 * guess, guess))
                    labels.append(dict(kind="event", pin=pin, when=cell.clock if clock else f"!{cell.clock}",
                                       edge=edge, slew=slew, output=0))
    return items, labels


def buffer_power_items(cell, vdd, slews, guess):
    """A buffer's two leakage states, and its input edges for the pin charge; the arc's energy comes
    from the delay decks."""
    pin = cell.inputs[0]
    items, labels = [], []
    for level in (0, 1):
        items.append(power_item(cell, vdd, {pin: level}, None, None, slews[0], 0, 0, 20 * guess, guess))
        labels.append(dict(kind="leakage", when=when({pin: level}), levels={pin: level}, output=level))
    for edge in ("rise", "fall"):
        for slew in slews:
            items.append(power_item(cell, vdd, {pin: 0 if edge == "rise" else 1}, pin, edge, slew, 0, 0, 4 * guess,
                                    guess))
            labels.append(dict(kind="arc", pin=pin, when="", edge=edge, slew=slew, output=int(edge == "rise")))
    return items, labels


def power_tables(cell, corner, index, tmax):
    vdd = corner.vdd
    slews = index["slews"]
    load = loads_of(index, cell.name)[0]
    items, labels = power_items(cell, vdd, slews, index["guess"])
    columns = list(items[0])
    groups = {"leakage": [], "events": []}
    for item, label in zip(items, labels):
        groups["leakage" if label["kind"] == "leakage" else "events"].append((item, label))
    runs = []
    for name, rows in groups.items():
        context = dict(base_context(cell, f"power {cell.name} {name}"), pins=list(cell.inputs),
                       output=cell.outputs[0], load=load, columns=columns, items=[r[0] for r in rows], tmax=tmax)
        expect = []
        for k, (item, label) in enumerate(rows):
            expect += [f"output_{k}"] + ([f"energy_{k}"] + [f"charge_{p.lower()}_{k}" for p in cell.inputs]
                                         if item["event"] else [f"leakage_{k}"])
        runs.append(runner.Run("power", cell.name, corner.name, name, "power.sp.j2", context, expect))
    leakage, events = [], []
    for run, (name, rows), figures in zip(runs, groups.items(), runner.run_all(runs)):
        for k, (item, label) in enumerate(rows):
            held = figures[f"output_{k}"]
            expected = vdd * label["output"]
            if abs(held - expected) > 0.1 * vdd:
                raise RunError(f"{run.folder}: item {k} left the output at {held:.3g} V, not {expected:.3g} V")
            if label["kind"] == "leakage":
                leakage.append(dict(when=label["when"], value=figures[f"leakage_{k}"]))
            else:
                events.append(dict(label, energy=figures[f"energy_{k}"],
                                   charge=figures[f"charge_{label['pin'].lower()}_{k}"]))
    return dict(leakage=leakage, events=events, load=load)


def first_states(cell):
    if not cell.sequential:
        return None
    return {"rise": cell.side_states(1)[0], "fall": cell.side_states(0)[0]}
