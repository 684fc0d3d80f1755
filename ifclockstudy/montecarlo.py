import argparse
import json
import math
import re
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import cells, function, runner, study
from .function import (LEVEL, LIGHT_LOAD, PROBE_EDGE, PROBE_START, RAIL, Outcome, Site, Timeline, delay, edge,
                       edge_probe, figure, flag, larger, level, off_rail, ran_through, sequence)
from .spiceout import RunError, read_figures

STAGE = "montecarlo"
SUPPLIES = (1.80, 0.90, 0.60)
SEED_BASE = 1000
FLOP_SAMPLES = 50
BUFFER_SAMPLES = 200
WINDOW = 30
FLOP_LOAD = 5e-15
BUFFER_LOADS = {1: 5e-15, 8: 40e-15}
# Maximum step, a share of the window of WINDOW nominal delays.
STEPS_PER_WINDOW = 60

# MEMORY PER DECK, FOR THE POOL
DEVICE_BYTES = 1 << 20
DECK_BYTES = 80 << 20

# A sample whose output never crosses mid-rail inside the window is censored under this name.
SLOW = "no switch in the window"

# QUANTILES
P3 = 0.99865
P2 = 0.977
EMPIRICAL_TAIL = 5
# A 3-sigma quantile exists only while at most 1 sample in 741 (about 1 - P3) is censored.
CENSOR_LIMIT = 1 / 741
CONFIDENCE = 0.95
Z95 = 1.959964


# SAMPLES

def sites(count):
    return [Site(f"xs{k}", f"s{k}_") for k in range(count)]


def output_of(cell):
    return "q" if cell.kind == "sdff" else "x"


def load_of(cell):
    if cell.kind == "sdff":
        return FLOP_LOAD
    drive = int(cell.name.rsplit("_", 1)[1])
    if drive not in BUFFER_LOADS:
        raise RunError(f"{cell.name}: no Monte Carlo load for drive {drive}")
    return BUFFER_LOADS[drive]


def devices(cell, count):
    return len(cell.devices()) * count


def estimated_bytes(cell, count):
    return devices(cell, count) * DEVICE_BYTES + DECK_BYTES


# SEQUENCES

def buffer_probe(site):
    """The edges on A, timed and read at the site's own X."""
    x = site.net("x")
    return edge_probe(x, (site.label("delay_rise"), site.label("delay_fall")),
                      (x, (site.label("transition_rise"), site.label("transition_fall"))), LIGHT_LOAD)


def buffer_switch(sites_, steps=STEPS_PER_WINDOW):
    """A held low for a window, so X settles from the operating point, then a rise and a fall of A at the cell's
    own ramp, each followed by a window. X is read before each edge and at the end. Each delay is looked for from
    a cell delay ahead of its edge, since $& gives td 6 significant digits and a td past a 1 ps edge would miss it."""
    line = Timeline("sw")
    source = [("0", 0)]
    rise = line.at("m")
    risen = edge(line, source, rise, "rn", 1)
    fall = line.at(f"{risen} + m")
    fallen = edge(line, source, fall, "rn", 0)
    stop = line.at(f"{fallen} + m")
    before_rise, before_fall, end = line.at(f"{rise} - dc"), line.at(f"{fall} - dc"), line.at(f"{stop} - dc")
    measures = []
    for site in sites_:
        x = site.net("x")
        measures += [level(site.label("x_low_0"), x, before_rise), level(site.label("x_high"), x, before_fall),
                     level(site.label("x_low_1"), x, end),
                     delay(site.label("delay_rise"), "a", "rise", x, "rise", before_rise, before_fall),
                     delay(site.label("delay_fall"), "a", "fall", x, "fall", before_fall, end)]
    return sequence("switch", line, dict(a=source), stop, f"m / {steps}", measures)


# Write cycles 2 and 3 store 0 over 1 and then 1 over 0, so master and slave hold opposite values at their rising
# edges as at the reverse sequence's edges 1 and 2.
REVERSE_CYCLES = {1: 2, 2: 3}
REVERSE_MARK = "rv_"


def flop_write(cell, sites_, steps=STEPS_PER_WINDOW):
    """The single-cell write sequence at the arc's load, with windows of m: its second and third captures give
    CLK-to-Q rising and falling, and its captures over an opposite slave are read as the reverse sequence's
    edges."""
    found, marks = function.clocked("write", function.write_cycles(), "rn", f"m / {steps}")
    storage = function.storage
    for site in sites_:
        q = site.net("q")
        for k, mark in enumerate(marks):
            for phase in ("high", "low"):
                found["measures"].append(level(site.label(f"q_{phase}_{k}"), q, mark[phase]))
                for node, short, _ in storage(cell, site, "slave"):
                    found["measures"].append(level(site.label(f"{short}_{phase}_{k}"), node, mark[phase]))
            for node, short, _ in storage(cell, site, "master"):
                found["measures"].append(level(site.label(f"{short}_high_{k}"), node, mark["high"]))
        found["measures"] += [
            delay(site.label("delay_rise"), "clk", "rise", q, "rise", marks[1]["ahead"], marks[1]["high"]),
            delay(site.label("delay_fall"), "clk", "rise", q, "fall", marks[2]["ahead"], marks[2]["high"])]
        for edge_, k in REVERSE_CYCLES.items():
            mark = marks[k]
            for node, short, _ in storage(cell, site, "master"):
                found["measures"] += [
                    level(REVERSE_MARK + site.label(f"{short}_before_{edge_}"), node, mark["rise"]),
                    function.extreme(REVERSE_MARK + site.label(f"{short}_{edge_}"), node, mark["rise"], mark["high"]),
                    level(REVERSE_MARK + site.label(f"{short}_end_{edge_}"), node, mark["high"])]
            for node, short, _ in storage(cell, site, "slave"):
                found["measures"] += [
                    level(REVERSE_MARK + site.label(f"{short}_before_{edge_}"), node, mark["rise"]),
                    level(REVERSE_MARK + site.label(f"{short}_end_{edge_}"), node, mark["high"])]
            found["measures"].append(level(REVERSE_MARK + site.label(f"q_high_{edge_}"), q, mark["high"]))
    found["load"] = FLOP_LOAD
    return found


def as_reverse(figures):
    """The write sequence's reverse readings under the names the reverse judge reads."""
    prefix = f"write_{REVERSE_MARK}"
    return dict(figures, **{"reverse_" + name[len(prefix):]: value for name, value in figures.items()
                            if name.startswith(prefix)})


def sequences(cell, sites_, steps=STEPS_PER_WINDOW):
    if cell.kind == "sdff":
        return [flop_write(cell, sites_, steps)]
    found = buffer_switch(sites_, steps)
    found["load"] = load_of(cell)
    return [found]


def probes(cell):
    if cell.kind == "sdff":
        return [function.sdff_probe("probe", LIGHT_LOAD, PROBE_START, sites(1)[0])]
    return [buffer_probe(sites(1)[0])]


def probe_units(cell):
    """Units of the nominal deck from its own probe: the cell delay, the cell's own ramp at its light load, and a
    window of WINDOW cell delays."""
    site = sites(1)[0]
    rise, fall = f"k_probe_{site.label('delay_rise')}", f"k_probe_{site.label('delay_fall')}"
    ramp_rise, ramp_fall = f"k_probe_{site.label('transition_rise')}", f"k_probe_{site.label('transition_fall')}"
    return [("dc", larger(rise, fall)), ("rn", f"{larger(ramp_rise, ramp_fall)} / 0.6"), ("m", f"{WINDOW} * dc")]


def fixed_units(units, nominal):
    """Units of a sample deck: the nominal deck's delay unit and ramp, and a window of WINDOW nominal delays of
    the arc, the larger edge."""
    return [("dc", f"{units['dc']:.9g}"), ("rn", f"{units['rn']:.9g}"),
            ("m", f"{WINDOW * max(nominal):.9g}")]


# DECKS

def sources_of(cell):
    return ["clk", "d", "si", "se"] if cell.kind == "sdff" else ["a"]


def saved_nodes(cell, sites_):
    saved = list(sources_of(cell))
    for site in sites_:
        saved.append(site.net(output_of(cell)))
        if cell.kind == "sdff":
            saved += [site.node(node) for node in list(cell.master) + list(cell.slave)]
    return saved


def deck(cell, section, count, seed, blocks, name):
    """One deck of count instances at section, over the supply blocks, each block a dict of vdd, probes, units and
    sequences."""
    function.check_probes(cell)
    sites_ = sites(count)
    pins = {pin: pin.lower() for pin in cell.inputs}
    samples = [dict(site=site, pins=dict(pins, **{cell.outputs[0]: site.net(output_of(cell))}),
                    output=site.net(output_of(cell))) for site in sites_]
    everything = []
    for block in blocks:
        for found in block["probes"] + block["sequences"]:
            found["sources"] = function.idle(sources_of(cell), found)
            everything.append(found)
    names = function.deck_variables([b for block in blocks for b in block["probes"]],
                                    [u for block in blocks for u in block["units"]],
                                    [s for block in blocks for s in block["sequences"]])
    process = "ss" if section == "ss" else "tt"
    corner = f"{process}_025C_{blocks[0]['vdd']:.2f}".replace(".", "v")
    title = f"montecarlo {cell.name}, {count} instance{'s' if count > 1 else ''} at section {section}" + (
        f", seed {seed}" if seed is not None else "")
    context = dict(title=title, section=section, seed=seed, cell=cell.name, netlist=str(cell.path),
                   ports=cell.ports(), output=cell.outputs[0], samples=samples, load=load_of(cell),
                   sources=sources_of(cell), saved=saved_nodes(cell, sites_), blocks=blocks, variables=names)
    return runner.Run(STAGE, cell.name, corner, name, "montecarlo.sp.j2", context, memory=estimated_bytes(cell, count),
                      reader=log_figures)


RESET = re.compile(r"^\s*reset\b", re.I | re.M)
SEED = re.compile(r"^\s*\.options\s+seed=(\d+)\s*$", re.I | re.M)


def check_deck(text, source, seed):
    """A sample deck never resets, since a reset draws every sample again, and carries its seed as an option of
    the netlist, since a seed set in the control block does not reach the draws."""
    if RESET.search(text):
        raise RunError(f"{source}: the deck calls reset, which draws every sample again")
    found = SEED.findall(text)
    if found != [str(seed)]:
        raise RunError(f"{source}: the deck carries seed options {found}, not .options seed={seed} alone")


def nominal_run(cell, supplies=SUPPLIES, name="nominal_tt"):
    blocks = [dict(vdd=vdd, probes=probes(cell), units=probe_units(cell), sequences=sequences(cell, sites(1)))
              for vdd in supplies]
    return deck(cell, "tt", 1, None, blocks, name)


def sample_blocks(cell, count, nominal, steps=STEPS_PER_WINDOW):
    return [dict(vdd=vdd, probes=[], units=fixed_units(nominal[vdd]["units"], nominal[vdd]["delays"]),
                 sequences=sequences(cell, sites(count), steps)) for vdd in sorted(nominal, reverse=True)]


def global_run(cell, nominal):
    return deck(cell, "ss", 1, None, sample_blocks(cell, 1, nominal), "nominal_ss")


def sample_run(cell, count, seed, nominal, steps=STEPS_PER_WINDOW, prefix=""):
    name = f"{prefix}seed{seed}_{count}" + ("" if steps == STEPS_PER_WINDOW else f"_steps{steps}")
    run = deck(cell, "tt_mm", count, seed, sample_blocks(cell, count, nominal, steps), name)
    check_deck(runner.render(run.template, dict(run.context, corner=run.corner)), str(run.folder), seed)
    return run


# READING

SUPPLY_LINE = re.compile(r"^supply = (\S+)\s*$", re.M)


def supply_chunks(text, source):
    """The log cut at each printed supply, as {supply: figures}. Each chunk is read on its own, since every
    supply prints the same names."""
    marks = list(SUPPLY_LINE.finditer(text))
    if not marks:
        raise RunError(f"{source}: no supply printed")
    read_figures(text[:marks[0].start()], source)
    chunks = {}
    for k, mark in enumerate(marks):
        end = marks[k + 1].start() if k + 1 < len(marks) else len(text)
        figures = read_figures(text[mark.start():end], source)
        vdd = round(figures["supply"], 6)
        if vdd in chunks:
            raise RunError(f"{source}: supply {vdd} printed twice")
        if "ok" not in figures:
            raise RunError(f"{source}: the block at {vdd:.2f} V did not run to its end")
        chunks[vdd] = figures
    return chunks


def log_figures(text, source):
    """The runner's reader of a Monte Carlo log: every figure keyed by its supply and name."""
    return {f"{vdd:.6g}/{name}": value for vdd, figures in supply_chunks(text, source).items()
            for name, value in figures.items()}


def chunks_of(figures, source, supplies):
    found = {}
    for key, value in figures.items():
        vdd, name = key.split("/", 1)
        found.setdefault(round(float(vdd), 6), {})[name] = value
    for vdd in supplies:
        if vdd not in found:
            raise RunError(f"{source}: nothing printed at {vdd:.2f} V")
    return found


def block_ran(figures, source, vdd):
    if not flag(figures, "ok", source):
        raise RunError(f"{source}: the deck stopped at {vdd:.2f} V (a probe did not settle or a unit is not "
                       "positive)")


def judge_flop_level(vdd, figures, source, outcome, site):
    """Q past mid-rail toward its value but more than RAIL of the swing from its rail at the end of a phase."""
    for k, cycle in enumerate(function.write_cycles()):
        value = function.stored(cycle)
        for phase in ("high", "low"):
            q = figure(figures, f"write_{site.label(f'q_{phase}_{k}')}", source)
            if not function.wrong_side(q, value, vdd) and off_rail(q, value, vdd):
                outcome.fail(LEVEL, f"write cycle {k}: Q at {q:.4g} V at the end of the clock {phase} phase, more "
                                    f"than {RAIL:.0%} of the swing from its rail")


def judge_buffer_sample(vdd, figures, source, outcome, site):
    ran_through(figures, "switch", source)
    for name, want in (("x_low_0", 0), ("x_high", 1), ("x_low_1", 0)):
        found = figure(figures, f"switch_{site.label(name)}", source)
        if off_rail(found, want, vdd):
            outcome.fail(LEVEL, f"X at {found:.4g} V where it should stand at {want}, more than {RAIL:.0%} of the "
                                "swing from its rail")
    for edge_ in ("rise", "fall"):
        name = f"switch_{site.label(f'delay_{edge_}')}"
        if flag(figures, f"{name}_crossed", source):
            setattr(outcome, f"delay_{edge_}", figure(figures, name, source))
        else:
            outcome.fail(SLOW, f"X did not cross mid-rail ({edge_}) inside the window of {WINDOW} nominal delays")


def judge_sample(cell, vdd, figures, source, site):
    outcome = Outcome(cell.name, vdd)
    if cell.kind == "sdff":
        ran_through(figures, "write", source)
        try:
            function.judge_write(cell, vdd, figures, source, outcome, site)
        except RunError as error:
            # The write judge takes a missing crossing beside right levels as a broken deck. A sample's Q may
            # still cross before its window opens or after it ends, which censors the sample instead.
            if "has no crossing" not in str(error):
                raise
            outcome.fail(SLOW, f"Q did not cross mid-rail inside the window of {WINDOW} nominal delays")
        judge_flop_level(vdd, figures, source, outcome, site)
        function.judge_reverse(cell, vdd, as_reverse(figures), source, outcome, site)
    else:
        judge_buffer_sample(vdd, figures, source, outcome, site)
    return outcome


@dataclass
class Sample:
    seed: int
    index: int
    vdd: float
    failures: list
    margins: list
    delay_rise: float = None
    delay_fall: float = None
    details: list = field(default_factory=list)

    @property
    def censored(self):
        return bool(self.failures)

    def delay(self, edge_):
        return None if self.censored else getattr(self, f"delay_{edge_}")


def sample_of(outcome, seed, index):
    censored = bool(outcome.failures)
    details = [f"{name}: {text}" for name, texts in list(outcome.failures.items()) + list(outcome.margins.items())
               for text in texts[:1]]
    return Sample(seed, index, outcome.vdd, sorted(outcome.failures), sorted(outcome.margins),
                  None if censored else outcome.delay_rise, None if censored else outcome.delay_fall, details)


def read_samples(cell, run, figures_, count, seed):
    """Every sample of a deck at every supply, judged by the Vmin stage's detectors on its own nodes."""
    source = str(run.folder / "run.log")
    chunks = chunks_of(figures_, source, wanted_supplies(run))
    found = []
    for vdd in wanted_supplies(run):
        figures = chunks[vdd]
        block_ran(figures, source, vdd)
        for index, site in enumerate(sites(count)):
            found.append(sample_of(judge_sample(cell, vdd, figures, source, site), seed, index))
    return found


def wanted_supplies(run):
    return [round(block["vdd"], 6) for block in run.context["blocks"]]


def read_nominal(cell, run, figures_):
    """Units and the arc's delays at each supply, from a single-instance deck. The nominal cell must pass."""
    source = str(run.folder / "run.log")
    chunks = chunks_of(figures_, source, wanted_supplies(run))
    found = {}
    for vdd in wanted_supplies(run):
        figures = chunks[vdd]
        block_ran(figures, source, vdd)
        outcome = judge_sample(cell, vdd, figures, source, sites(1)[0])
        if outcome.failures:
            raise RunError(f"{source}: the nominal {cell.name} fails at {vdd:.2f} V: "
                           + "; ".join(f"{name}: {texts[0]}" for name, texts in outcome.failures.items()))
        units = {name: figure(figures, f"unit_{name}", source) for name in ("dc", "rn", "m")}
        found[vdd] = dict(units=units, delays=(outcome.delay_rise, outcome.delay_fall),
                          margins=sorted(outcome.margins))
    return found


# STATISTICS

def binomial_cdf(n, p):
    """P(B <= k) for k = 0 to n, for B binomial in n and p."""
    found, total = [], 0.0
    for k in range(n + 1):
        total += math.exp(math.lgamma(n + 1) - math.lgamma(k + 1) - math.lgamma(n - k + 1) + k * math.log(p)
                          + (n - k) * math.log1p(-p))
        found.append(min(total, 1.0))
    return found


def order_ranks(n, p, confidence=CONFIDENCE):
    """Ranks (1-based) of the order statistics that bracket the p quantile at the confidence given, each end
    holding at most half the rest. An end is None where no sample lies far enough out."""
    tail = (1 - confidence) / 2
    cdf = binomial_cdf(n, p)
    lower = 0
    while lower < n and cdf[lower] <= tail:
        lower += 1
    upper = n
    while upper > 0 and 1 - cdf[upper - 1] <= tail:
        upper -= 1
    upper += 1
    return (lower if lower >= 1 else None), (upper if upper <= n else None)


def empirical_quantile(values, p):
    ordered = sorted(values)
    return ordered[max(1, math.ceil(len(ordered) * p)) - 1]


def normal_ppf(p):
    """Inverse of the standard normal distribution, by bisection on erfc."""
    low, high = -10.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(-middle / math.sqrt(2)) < p:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@dataclass
class Quantile:
    value: float = None
    low: float = None
    high: float = None
    kind: str = ""
    check: float = None


def quantile(delays, censored, p=P3):
    """The p quantile of the population whose switched samples are delays and whose censored samples lie beyond
    every window. Empirical where n(1 - p) reaches EMPIRICAL_TAIL, with an order-statistic interval, else from a
    log-normal fit of the switched samples, marked fitted, with the empirical P2 quantile beside it. None where
    more than CENSOR_LIMIT of the samples are censored."""
    n = len(delays) + censored
    if n == 0 or censored / n > CENSOR_LIMIT:
        return None
    ordered = sorted(delays) + [math.inf] * censored
    if n * (1 - p) >= EMPIRICAL_TAIL:
        value = ordered[math.ceil(n * p) - 1]
        low, high = order_ranks(n, p)
        return Quantile(value, ordered[low - 1] if low else None,
                        ordered[high - 1] if high and ordered[high - 1] < math.inf else None, "empirical")
    if len(delays) < 3 or min(delays) <= 0:
        raise RunError(f"a log-normal fit needs three positive delays, not {len(delays)}")
    logs = [math.log(d) for d in delays]
    mu = sum(logs) / len(logs)
    s = math.sqrt(sum((x - mu) ** 2 for x in logs) / (len(logs) - 1))
    z = normal_ppf(p)
    spread = Z95 * s * math.sqrt(1 / len(logs) + z * z / (2 * (len(logs) - 1)))
    centre = mu + z * s
    return Quantile(math.exp(centre), math.exp(centre - spread), math.exp(centre + spread), "fitted",
                    empirical_quantile(ordered, P2))


@dataclass
class Figures:
    cell: str
    vdd: float
    edge: str
    samples: int
    switched: int
    nominal: float
    nominal_ss: float = None
    mean: float = None
    sd: float = None
    gauss: float = None
    quantile: Quantile = None
    shortfall: float = None
    local_global: float = None
    failures: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)

    @property
    def censored(self):
        return self.samples - self.switched

    @property
    def yield_(self):
        return self.switched / self.samples

    @property
    def absent(self):
        """Why the 3-sigma quantile does not exist, or an empty string."""
        if self.quantile is not None:
            return ""
        names = ", ".join(f"{name} {count}" for name, count in sorted(self.failures.items(), key=lambda i: (-i[1], i[0])))
        return (f"no 3-sigma quantile: {self.censored} of {self.samples} censored ({self.censored / self.samples:.2%}, "
                f"over 1 in 741): {names}")


def statistics(cell, vdd, edge_, samples, nominal, nominal_ss=None):
    """Figures of one cell, supply and edge over its samples."""
    chosen = [s for s in samples if round(s.vdd, 6) == round(vdd, 6)]
    if not chosen:
        raise RunError(f"{cell}: no sample at {vdd:.2f} V")
    delays = [s.delay(edge_) for s in chosen if not s.censored]
    if any(d is None for d in delays):
        raise RunError(f"{cell} at {vdd:.2f} V: a sample that switched has no {edge_} delay")
    found = Figures(cell, vdd, edge_, len(chosen), len(delays), nominal, nominal_ss)
    for sample in chosen:
        for name in sample.failures:
            found.failures[name] = found.failures.get(name, 0) + 1
        for name in sample.margins:
            found.margins[name] = found.margins.get(name, 0) + 1
    if len(delays) >= 2:
        found.mean = sum(delays) / len(delays)
        found.sd = math.sqrt(sum((d - found.mean) ** 2 for d in delays) / (len(delays) - 1))
        found.gauss = found.mean + 3 * found.sd
    found.quantile = quantile(delays, found.censored) if len(delays) >= 3 else None
    if found.quantile is not None:
        found.shortfall = 100 * (found.quantile.value - found.gauss) / found.quantile.value
        if nominal_ss is not None and nominal_ss != nominal:
            found.local_global = (found.quantile.value - nominal) / (nominal_ss - nominal)
    return found


# RUNS

OWN_FILES = ("decks/montecarlo.sp.j2", "ifclockstudy/montecarlo.py", "ifclockstudy/function.py")
FLOP_SEEDS = 4


def plan_of(cell, decks_, count, seed_base):
    """Seeds and instances per deck. A flip-flop deck never holds more than FLOP_SAMPLES instances."""
    limit = FLOP_SAMPLES if cell.kind == "sdff" else BUFFER_SAMPLES
    if count < 1 or count > limit:
        raise RunError(f"{cell.name}: a deck holds 1 to {limit} instances, not {count}")
    return [(seed_base + d, count) for d in range(decks_)]


def simulate(plans):
    """plans: {cell name: [(seed, count)]}. The nominal decks run first, since they set every window, then the ss
    decks and every sample deck side by side. Returns {cell name: result}."""
    chosen = {name: cells.get(name) for name in plans}
    nominal_runs = {name: nominal_run(cell) for name, cell in chosen.items()}
    nominal = {name: read_nominal(chosen[name], run, figures)
               for (name, run), figures in zip(nominal_runs.items(), runner.run_all(list(nominal_runs.values())))}
    runs, owners = [], []
    for name, cell in chosen.items():
        runs.append(global_run(cell, nominal[name]))
        owners.append((name, None, 1))
        for seed, count in plans[name]:
            runs.append(sample_run(cell, count, seed, nominal[name]))
            owners.append((name, seed, count))
    # The largest decks start first, so that smaller ones fill the memory they leave.
    order = sorted(range(len(runs)), key=lambda k: -runs[k].memory)
    figures = dict(zip(order, runner.run_all([runs[k] for k in order])))
    found = {name: dict(cell=name, nominal=nominal[name], samples=[], seeds=[]) for name in chosen}
    for k, (name, seed, count) in enumerate(owners):
        cell = chosen[name]
        if seed is None:
            found[name]["ss"] = read_nominal(cell, runs[k], figures[k])
        else:
            found[name]["samples"] += read_samples(cell, runs[k], figures[k], count, seed)
            found[name]["seeds"].append(seed)
    return found


def cell_figures(result):
    rows = []
    for vdd in SUPPLIES:
        for k, edge_ in enumerate(("rise", "fall")):
            nominal = result["nominal"][vdd]["delays"][k]
            ss = result["ss"][vdd]["delays"][k] if "ss" in result else None
            rows.append(statistics(result["cell"], vdd, edge_, result["samples"], nominal, ss))
    return rows


def load(path):
    """A saved result, with its samples and nominal figures as save wrote them."""
    data = study.load_json(path)
    try:
        data["samples"] = [Sample(**sample) for sample in data["samples"]]
        for key in ("nominal", "ss"):
            data[key] = {float(vdd): dict(n, delays=tuple(n["delays"])) for vdd, n in data[key].items()}
    except (KeyError, TypeError, ValueError) as error:
        raise RunError(f"{path}: not a saved Monte Carlo result ({error})") from None
    return data


def save(result, folder):
    folder.mkdir(parents=True, exist_ok=True)
    data = dict(result, samples=[asdict(s) for s in result["samples"]],
                nominal={f"{v:.2f}": n for v, n in result["nominal"].items()},
                ss={f"{v:.2f}": n for v, n in result.get("ss", {}).items()})
    path = folder / f"{result['cell']}.json"
    partial = path.with_suffix(".json.part")
    partial.write_text(json.dumps(data, indent=1))
    partial.replace(path)
    return path


# SHOWING

def shown_time(seconds):
    if seconds is None:
        return "-"
    for unit, scale in (("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if abs(seconds) >= scale:
            return f"{seconds / scale:.4g} {unit}"
    return f"{seconds / 1e-15:.4g} fs"


def shown_quantile(found):
    if found.quantile is None:
        return found.absent
    q = found.quantile
    text = f"{shown_time(q.value)} {q.kind}, 95% {shown_time(q.low)} to " + (
        shown_time(q.high) if q.high is not None else "beyond every sample")
    if q.kind == "fitted":
        text += f", empirical 0.977 quantile {shown_time(q.check)}"
    return text


def shown_counts(counts, total):
    if not counts:
        return "none"
    return ", ".join(f"{name} {count} ({count / total:.1%})" for name, count in sorted(counts.items(),
                                                                                       key=lambda i: (-i[1], i[0])))


def table(rows):
    lines = ["| supply | edge | nominal | ss nominal | samples | mean | sd | mean + 3 sd | 0.99865 quantile | "
             "shortfall | local over global | yield, failures | margins |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for f in rows:
        lines.append(
            f"| {f.vdd:.2f} V | {f.edge} | {shown_time(f.nominal)} | {shown_time(f.nominal_ss)} | {f.samples} | "
            f"{shown_time(f.mean)} | {shown_time(f.sd)} | {shown_time(f.gauss)} | {shown_quantile(f)} | "
            + (f"{f.shortfall:.1f}%" if f.shortfall is not None else "-") + " | "
            + (f"{f.local_global:.2f}" if f.local_global is not None else "-") + " | "
            f"{f.yield_:.2%}, {shown_counts(f.failures, f.samples)} | {shown_counts(f.margins, f.samples)} |")
    return "\n".join(lines)


def summary(result):
    return f"## {result['cell']}\n\nseeds {', '.join(str(s) for s in result['seeds'])}\n\n" + table(cell_figures(result))


# HAND CALCULATION

HAND_WIDTH = 0.42
HAND_LENGTH = 0.15
HAND_BIAS = 0.30
HAND_STEP = 0.005
HAND_DEVICES = 200
HAND_CELL = "ulv_clkbuf_b10_1"
KIT_DEVICES = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
# A check that cannot tell a factor of 2 is no check, so prediction and measurement must agree within this.
HAND_RATIO = 2 ** 0.5


def kit_files():
    root = corners_root() / "continuous"
    return root / "models_global.spice", root / "models_fet.spice"


def corners_root():
    from . import corners
    return corners.model_library().parent


def joined(lines):
    """SPICE lines with their + continuations joined."""
    found = []
    for line in lines:
        if line.startswith("+") and found:
            found[-1] += " " + line[1:]
        else:
            found.append(line)
    return found


def kit_subckt(text, device):
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{device}\s", line)), None)
    if start is None:
        raise RunError(f"the kit's models_fet.spice has no subcircuit {device}")
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return joined(lines[start:end])


def expression(lines, name, source):
    for line in lines:
        match = re.search(rf"\b{name}\s*=\s*\{{([^}}]*)\}}", line)
        if match:
            return match.group(1)
    raise RunError(f"{source}: no {name} expression")


def kit_constant(text, name, source):
    match = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        raise RunError(f"{source}: no {name}")
    return float(match.group(1))


def threshold_sigma(device, width=HAND_WIDTH, length=HAND_LENGTH):
    """Sigma of delvto from the kit's own expression: the expression with its mismatch draw at one sigma less the
    same at zero, every global and process term at zero. Returns the sigma and the area term alone."""
    global_path, fet_path = kit_files()
    fet = fet_path.read_text(errors="replace")
    lines = kit_subckt(fet, device)
    delvto = expression(lines, "delvto", fet_path)
    if "swx_vth" in delvto:
        delvto = delvto.replace("swx_vth", f"({expression(lines, 'swx_vth', fet_path)})")
    mm = f"sw_mm_vth0_{device}"
    area = kit_constant(global_path.read_text(errors="replace"), mm, global_path)

    def value(draw):
        text = delvto.replace("AGAUSS(0,1.0,1)", f"({draw})").replace(mm, repr(area))
        text = re.sub(r"\bsw_vth0_\w+", "0", text)
        names = dict(l=length, w=width, mult=1, mismatch_factor=1, MC_MM_SWITCH=1, sqrt=math.sqrt)
        left = set(re.findall(r"[A-Za-z_]\w*", text)) - set(names)
        if left:
            raise RunError(f"{fet_path}: delvto of {device} holds terms the hand calculation does not know: "
                           f"{sorted(left)}")
        return eval(text, {"__builtins__": {}}, names)

    return value(1) - value(0), area / math.sqrt(width * length)


def device_run(section, seed, count, sweep):
    context = dict(title=f"single devices at section {section}" + (f", seed {seed}" if seed is not None else ""),
                   section=section, seed=seed, count=count, sweep=sweep, bias=HAND_BIAS, step=HAND_STEP,
                   width=HAND_WIDTH, length=HAND_LENGTH, netlist="")
    name = f"devices_{section}" + (f"_seed{seed}" if seed is not None else "")
    return runner.Run(STAGE, "devices", "tt_025C_0v30", name, "mismatch_device.sp.j2", context,
                      memory=(2 * count * DEVICE_BYTES + DECK_BYTES))


def spread(values):
    logs = [math.log(v) for v in values]
    mean = sum(logs) / len(logs)
    return math.sqrt(sum((x - mean) ** 2 for x in logs) / (len(logs) - 1))


def hand_samples(cell, seed, nominal):
    """HAND_CELL's samples at HAND_BIAS with a 1 ps edge on A, so that every delay is a sum of two stage delays,
    each set by the current of one device. A ramp as slow as the cell's own output lets a sample switch before A
    reaches mid-rail."""
    units = dict(nominal[HAND_BIAS]["units"], rn=PROBE_EDGE / 0.6)
    switch = buffer_switch(sites(BUFFER_SAMPLES))
    switch["load"] = load_of(cell)
    blocks = [dict(vdd=HAND_BIAS, probes=[], units=fixed_units(units, nominal[HAND_BIAS]["delays"]),
                   sequences=[switch])]
    run = deck(cell, "tt_mm", BUFFER_SAMPLES, seed, blocks, f"hand_seed{seed}_{BUFFER_SAMPLES}")
    check_deck(runner.render(run.template, dict(run.context, corner=run.corner)), str(run.folder), seed)
    return run


def hand_calculation(seed=SEED_BASE):
    """Predicted and measured spread of ln Id for each device type at HAND_BIAS, and the edge spread of
    HAND_CELL at that supply."""
    cell = cells.get(HAND_CELL)
    nominal_deck = nominal_run(cell, (HAND_BIAS,), "hand_nominal_tt")
    nominal_figures, devices_nominal, devices_mm = runner.run_all(
        [nominal_deck, device_run("tt", None, 1, True), device_run("tt_mm", seed, HAND_DEVICES, False)])
    nominal = read_nominal(cell, nominal_deck, nominal_figures)
    samples_deck = hand_samples(cell, seed, nominal)
    samples_figures, = runner.run_all([samples_deck])
    samples = read_samples(cell, samples_deck, samples_figures, BUFFER_SAMPLES, seed)
    found = dict(seed=seed, devices=HAND_DEVICES, samples=len(samples), kinds={}, edges={})
    for kind, device in KIT_DEVICES.items():
        sigma, area = threshold_sigma(device)
        slope = (math.log(figure(devices_nominal, f"slope_{kind}_high", "devices"))
                 - math.log(figure(devices_nominal, f"slope_{kind}_low", "devices"))) / (2 * HAND_STEP)
        currents = [figure(devices_mm, f"id{kind}{k}", "devices") for k in range(HAND_DEVICES)]
        found["kinds"][kind] = dict(device=device, area=area, sigma_vt=sigma, slope=slope, predicted=sigma * slope,
                                    measured=spread(currents), nominal=figure(devices_nominal, f"id{kind}0", "devices"))
    # X falls through the input stage's pMOS and the output stage's nMOS, and rises through the other two. Each
    # stage's share of the delay is taken as the inverse of its device's nominal current, the stages' loads
    # being alike.
    for edge_, first, last in (("fall", "p", "n"), ("rise", "n", "p")):
        delays = [s.delay(edge_) for s in samples if not s.censored]
        if len(delays) < 3 or min(delays) <= 0:
            raise RunError(f"{samples_deck.folder}: too few positive {edge_} delays for the hand calculation")
        slow = [1 / found["kinds"][kind]["nominal"] for kind in (first, last)]
        share = slow[0] / sum(slow)
        predicted = math.hypot(share * found["kinds"][first]["predicted"],
                               (1 - share) * found["kinds"][last]["predicted"])
        found["edges"][edge_] = dict(output=last, switched=len(delays), censored=len(samples) - len(delays),
                                     share=share, total=spread(delays), predicted=predicted)
    return found


def hand_section(found):
    lines = ["## Hand calculation", "",
             f"The kit's delvto expressions give the threshold sigma of one {HAND_WIDTH}/{HAND_LENGTH} um device, "
             "with every global and process term at zero. The subthreshold slope d ln Id / dVgs comes from a DC "
             f"sweep of the nominal device (section tt) {HAND_STEP * 1000:.0f} mV either side of |Vgs| = |Vds| = "
             f"{HAND_BIAS:.2f} V, and their product predicts the sigma of ln Id. We measure it on {found['devices']} "
             f"devices of each type in one deck at section tt_mm (seed {found['seed']}).", "",
             "| device | area term alone | threshold sigma | d ln Id / dVgs | Id, nominal | predicted sigma of ln Id | "
             "measured | measured over predicted |",
             "|---|---|---|---|---|---|---|---|"]
    for kind in ("n", "p"):
        k = found["kinds"][kind]
        lines.append(f"| {k['device']} | {k['area'] * 1000:.1f} mV | {k['sigma_vt'] * 1000:.1f} mV | "
                     f"{k['slope']:.1f} /V | {k['nominal'] * 1e12:.4g} pA | {k['predicted']:.3f} | "
                     f"{k['measured']:.3f} | {k['measured'] / k['predicted']:.2f} |")
    lines += ["", f"{HAND_CELL} then runs {found['samples']} samples at {HAND_BIAS:.2f} V (seed {found['seed']}) "
              "with a 1 ps edge on A and 5 fF on X, since a ramp as slow as the cell's own output lets a sample "
              "switch before A reaches mid-rail. Each edge passes through one device of each type, and each stage "
              "is weighted by the inverse of its device's nominal current.", "",
              "| X edge | output stage | samples that switched | input stage share | measured sigma of ln delay | "
              "predicted | measured over predicted |",
              "|---|---|---|---|---|---|---|"]
    for edge_ in ("fall", "rise"):
        e = found["edges"][edge_]
        lines.append(f"| {edge_} | {KIT_DEVICES[e['output']]} | {e['switched']} of {found['samples']} | "
                     f"{e['share']:.0%} | {e['total']:.3f} | {e['predicted']:.3f} | {e['total'] / e['predicted']:.2f} |")
    n, p = found["kinds"]["n"], found["kinds"]["p"]
    weaker = "nMOS" if n["nominal"] < p["nominal"] else "pMOS"
    ratio = max(n["nominal"], p["nominal"]) / min(n["nominal"], p["nominal"])
    least = min(e["switched"] for e in found["edges"].values())
    lines += ["", f"Every ratio must lie within a factor of {HAND_RATIO:.3g} either way, which a factor of 2 misses. "
              f"At this bias one device type carries {ratio:.0f} times the other's current, so the {weaker} stage "
              f"sets both edges of the cell and the edge whose output stage is the other type checks the {weaker} "
              "again. That type's own check rests on the single devices. "
              f"{found['samples'] - least} of {found['samples']} samples did not switch, and a spread measured "
              "without that slow tail reads low."]
    return "\n".join(lines)


def hand_agrees(found):
    ratios = [k["measured"] / k["predicted"] for k in found["kinds"].values()]
    ratios += [e["total"] / e["predicted"] for e in found.get("edges", {}).values()]
    return all(1 / HAND_RATIO <= ratio <= HAND_RATIO for ratio in ratios)


# REPORT

FLOPS = tuple(name for name, cell in cells.CELLS.items() if cell.library == "ulv" and cell.kind == "sdff")
BUFFERS = tuple(name for name, cell in cells.CELLS.items() if cell.library == "ulv" and cell.kind == "buf")
BINS = 30


def histogram(result, rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(1, len(SUPPLIES), figsize=(5 * len(SUPPLIES), 3.8))
    for axis, vdd in zip(axes, SUPPLIES):
        for f, colour in zip([r for r in rows if r.vdd == vdd], ("tab:red", "tab:blue")):
            delays = [s.delay(f.edge) for s in result["samples"] if round(s.vdd, 6) == vdd and not s.censored]
            scale = 1e-9
            axis.hist([d / scale for d in delays], bins=BINS, alpha=0.45, color=colour,
                      label=f"{f.edge}, {f.switched} of {f.samples}")
            marks = [(f.nominal, "-", "nominal"), (f.gauss, "--", "mean + 3 sd")]
            if f.quantile is not None:
                marks.append((f.quantile.value, ":", f"0.99865 quantile, {f.quantile.kind}"))
            for value, style, name in marks:
                if value is not None:
                    axis.axvline(value / scale, color=colour, linestyle=style, label=f"{f.edge} {name}")
        axis.set_title(f"{result['cell']} at {vdd:.2f} V")
        axis.set_xlabel("delay (ns)")
        axis.set_ylabel("samples")
        axis.legend(fontsize=6)
    figure_.tight_layout()
    figure_.savefig(path, dpi=110)
    plt.close(figure_)


def write_report(results, folder, run, extra="", note=""):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# Monte Carlo of local mismatch", "",
             f"We ran `{run['command']}` at commit {run['commit']} with IFCLOCKSTUDY_JOBS={run['jobs']} on cores "
             f"{run['cores']}. Section tt_mm of the combined models, 25 C, supplies "
             + ", ".join(f"{v:.2f}" for v in SUPPLIES) + " V in one session per deck. Deck d carries "
             f"`.options seed=` {SEED_BASE} + d. It took {run['wall']:.0f} s of wall time and "
             f"{run['core_seconds']:.0f} ngspice core-seconds." + (f" {note}" if note else ""), "",
             "- Samples are parallel instances of the cell, driven by the same ideal sources. Each runs the "
             "single-cell write sequence with windows of 30 nominal delays, and its second and third captures "
             "give the delay (CLK-to-Q at 5 fF, or A-to-X at 5 fF for drive 1 and 40 fF for drive 8).",
             "- A sample with a functional failure, or whose output does not cross mid-rail inside the window, is "
             "censored and counted by name in the yield. A margin failure alone keeps its delay and counts in the "
             "margin column.",
             "- The quantile is empirical where n(1 - p) reaches 5, else from a log-normal fit of the samples "
             "that switched, marked fitted, with the empirical 0.977 quantile beside it. Where more than 1 sample "
             "in 741 is censored there is no 3-sigma quantile.",
             "- Shortfall is the quantile less mean + 3 sd, over the quantile. Local over global is the quantile "
             "less the nominal delay, over the ss nominal less the tt nominal at the same supply.", ""]
    for result in results:
        rows = cell_figures(result)
        picture = f"montecarlo_{result['cell']}.png"
        histogram(result, rows, folder / picture)
        lines += [summary(result), "", f"![{result['cell']}]({picture})", ""]
    if extra:
        lines += [extra, ""]
    path = folder / "montecarlo.md"
    partial = path.with_suffix(".md.part")
    partial.write_text("\n".join(lines))
    partial.replace(path)
    return path


# STAGE

def run_stage(plans, command, reports=None, extra=None):
    start, mark = time.monotonic(), runner.times_mark()
    results = simulate(plans)
    run = dict(study.run_provenance(command, OWN_FILES), wall=time.monotonic() - start,
               core_seconds=sum(runner.times_since(mark, STAGE).values()))
    run["seed"] = "; ".join(f"{name} {', '.join(str(seed) for seed, _ in plan)}" for name, plan in plans.items())
    for result in results.values():
        result["run"] = run
        save(result, runner.BUILD / "mc")
        print(summary(result))
        print()
    if reports is not None:
        print(f"wrote {write_report(list(results.values()), reports, run, extra() if extra else '')}")
    print(f"montecarlo: {run['wall']:.0f} s wall, {run['core_seconds']:.0f} core-seconds")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifclockstudy.montecarlo",
                                     description="Local mismatch by Monte Carlo: samples as parallel instances at "
                                                 "section tt_mm, judged by the Vmin stage's detectors, with delay "
                                                 "statistics per cell, supply and edge.")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="decks of the cells given, with their figures")
    one.add_argument("--cells", nargs="+", required=True, choices=FLOPS + BUFFERS)
    one.add_argument("--decks", type=int, default=1)
    one.add_argument("--samples", type=int, default=FLOP_SAMPLES, help="instances per deck")
    one.add_argument("--seed", type=int, default=SEED_BASE, help="seed of the first deck")
    one.add_argument("--reports", type=Path, default=None, help="write montecarlo.md and its histograms there")
    whole = commands.add_parser("study", help=f"{FLOP_SEEDS} decks of {FLOP_SAMPLES} for each flip-flop, one of "
                                              f"{BUFFER_SAMPLES} for each clock buffer, the hand calculation and "
                                              "the report")
    whole.add_argument("--reports", type=Path, default=runner.BUILD / "reports")
    again = commands.add_parser("report", help="the report again from the saved results in build/mc, with the hand "
                                               "calculation run afresh")
    again.add_argument("--reports", type=Path, default=runner.BUILD / "reports")
    commands.add_parser("hand", help=f"the hand calculation alone: threshold sigma from the kit's expressions "
                                     f"against {HAND_DEVICES} single devices and the edges of {HAND_CELL} at "
                                     f"{HAND_BIAS:.2f} V")
    arguments = parser.parse_args(argv)

    def body():
        if arguments.command == "report":
            results = [load(runner.BUILD / "mc" / f"{name}.json") for name in FLOPS + BUFFERS]
            runs = {json.dumps(result["run"], sort_keys=True) for result in results}
            if len(runs) != 1:
                raise RunError("the saved results come from more than one run")
            found = hand_calculation()
            (runner.BUILD / "mc" / "hand.json").write_text(json.dumps(found, indent=1))
            note = (f"The report and the hand calculation were written again by `python -m ifclockstudy.montecarlo "
                    f"report` at commit {study.commit(OWN_FILES)}.")
            print(f"wrote {write_report(results, arguments.reports, results[0]['run'], hand_section(found), note)}")
            return 0 if hand_agrees(found) else 1
        if arguments.command == "hand":
            found = hand_calculation()
            print(hand_section(found))
            return 0 if hand_agrees(found) else 1
        extra = None
        if arguments.command == "run":
            plans = {name: plan_of(cells.get(name), arguments.decks, arguments.samples, arguments.seed)
                     for name in arguments.cells}
            command = (f"python -m ifclockstudy.montecarlo run --cells {' '.join(arguments.cells)} --decks "
                       f"{arguments.decks} --samples {arguments.samples} --seed {arguments.seed}")
            if arguments.reports is not None:
                command += f" --reports {arguments.reports}"
        else:
            plans = {name: plan_of(cells.get(name), FLOP_SEEDS, FLOP_SAMPLES, SEED_BASE) for name in FLOPS}
            plans.update({name: plan_of(cells.get(name), 1, BUFFER_SAMPLES, SEED_BASE) for name in BUFFERS})
            command = f"python -m ifclockstudy.montecarlo study --reports {arguments.reports}"
            hand = {}

            def extra():
                hand.update(hand_calculation())
                (runner.BUILD / "mc" / "hand.json").write_text(json.dumps(hand, indent=1))
                return hand_section(hand)

        run_stage(plans, command, getattr(arguments, "reports", None), extra)
        if arguments.command == "study" and not hand_agrees(hand):
            print("error: the hand calculation and the Monte Carlo differ by more than a factor of "
                  f"{HAND_RATIO:.2f}", file=sys.stderr)
            return 1
        return 0

    return runner.exit_status(body)


if __name__ == "__main__":
    sys.exit(main())
