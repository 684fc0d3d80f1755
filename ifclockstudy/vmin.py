import argparse
import math
import sys
import textwrap
import threading
import time
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from . import cells, corners, function, runner, study
from .function import (CHAIN, CHAIN_DATA, COLLAPSE, FAILURES, FUNCTIONAL, HALF, HIGH_FLOOR, HOLD, HOLD_STEP, LEVEL,
                       MARGIN, PERIOD_FACTOR, PROBE_LIMIT, PROBE_POINTS, PULSES, QUARTER, RAIL, RETENTION,
                       REVERSE, REVERSE_MARGIN, SETTLE_SHARE, SLIP, STAGE, STEPS_PER_DELAY, WEAK_WRITE, WRITE)
from .spiceout import RunError

# SEARCH
RESOLUTION = 0.01
CASES_DIR = runner.ROOT / "tests" / "cases" / "vmin"
DEFAULT_CELLS = tuple(name for name, cell in cells.CELLS.items() if cell.library == "ulv")
VMIN = "Vmin"
LIMITS = (VMIN, REVERSE_MARGIN, WEAK_WRITE)


class FloorPass(RunError):
    pass


def millivolts(vdd):
    return round(vdd * 1000)


def supply(millivolts_):
    return millivolts_ / 1000


def bracket(outcomes, limit):
    """The judged supply just above the first supply from the top at which limit fires, and that supply. None
    where it fires nowhere it was judged, and (None, top) where it fires at the top. A supply where a margin
    could not be judged (None) is passed over."""
    above = None
    for vdd in sorted(outcomes, reverse=True):
        fired = outcomes[vdd].get(limit)
        if fired is None:
            continue
        if fired:
            return above, vdd
        above = vdd
    return None


def search(judge, limits=(VMIN,), grid=corners.SUPPLY_GRID, batch=1, resolution=RESOLUTION):
    """Steps down the grid, batch supplies at a time, to the first functional failure. The rest of the grid below
    then runs beside the first bisection steps, so that every name has a first supply, and each limit is bisected
    on a lattice of resolution between the first supply from the top where it fires and the judged supply above.
    judge(list of supplies) gives {supply: {limit: fired}}, with None for a margin that could not be judged.
    Returns {limit: dict(limit, below, lowest)} and every supply's verdicts."""
    grid = sorted((supply(millivolts(v)) for v in grid), reverse=True)
    step = millivolts(resolution)
    if batch < 1 or step < 1 or any(millivolts(v) % step for v in grid) or VMIN not in limits:
        raise ValueError("the grid must lie on the resolution's lattice, the batch hold a supply and Vmin be a limit")
    outcomes = {}

    def judged(supplies):
        found = judge(supplies)
        for vdd in supplies:
            if found[vdd].get(VMIN) is None:
                raise RunError(f"no functional verdict at {vdd:.2f} V")
        outcomes.update(found)

    for start in range(0, len(grid), batch):
        chunk = grid[start:start + batch]
        judged(chunk)
        if any(outcomes[vdd][VMIN] for vdd in chunk):
            break
    first = bracket(outcomes, VMIN)
    if first is None:
        raise FloorPass(f"passes at {grid[-1]:.2f} V, the floor of the grid, so its Vmin lies below the grid")
    if first[0] is None:
        raise RunError(f"fails at {grid[0]:.2f} V, the top of the grid")

    wanted = [vdd for vdd in grid if vdd not in outcomes]
    while True:
        for limit in limits:
            found = bracket(outcomes, limit)
            if found is None or found[0] is None:
                continue
            high, low = millivolts(found[0]) // step, millivolts(found[1]) // step
            if high - low > 1:
                middle = supply((high + low) // 2 * step)
                if middle in outcomes:
                    raise RunError(f"{limit} was not judged at {middle:.2f} V, inside its bracket from "
                                   f"{found[0]:.2f} V to {found[1]:.2f} V")
                wanted.append(middle)
        if not wanted:
            break
        judged(sorted(set(wanted), reverse=True))
        wanted = []

    found = {}
    for limit in limits:
        pair = bracket(outcomes, limit) or (None, None)
        lowest = [vdd for vdd, verdicts in outcomes.items() if verdicts.get(limit) is not None]
        found[limit] = dict(limit=pair[0], below=pair[1], lowest=min(lowest) if lowest else None)
    return found, outcomes


def verdicts(outcome, limits):
    return {limit: (not outcome.passed) if limit == VMIN else outcome.fired(limit) for limit in limits}


def onsets(outcomes):
    """The highest supply at which each failure or margin name was seen."""
    found = {}
    for vdd in sorted(outcomes, reverse=True):
        for name in outcomes[vdd].names:
            found.setdefault(name, vdd)
    return found


def cell_search(name, batch):
    cell = cells.get(name)
    function.check_probes(cell)
    limits = LIMITS if cell.kind == "sdff" else (VMIN,)
    seen = {}

    def judge(supplies):
        seen.update(function.evaluate(cell, supplies))
        return {vdd: verdicts(seen[vdd], limits) for vdd in supplies}

    found, _ = search(judge, limits, batch=batch)
    return dict(cell=name, vmin=found[VMIN]["limit"], below=found[VMIN]["below"],
                limits={limit: found[limit] for limit in limits if limit != VMIN}, onsets=onsets(seen),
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
            margins = "".join(f"; {limit} {shown_limit(result['limits'][limit])}" for limit in result["limits"])
            print(f"vmin: {name} at {result['vmin']:.2f} V, at {result['below']:.2f} V {', '.join(below)}{margins}",
                  flush=True)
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


def shown_limit(found):
    if found["below"] is None:
        return "not reached" + (f" down to {volts(found['lowest'])}" if found["lowest"] is not None else "")
    if found["limit"] is None:
        return f"already at {volts(found['below'])}"
    return volts(found["limit"])


# DETECTOR CASES

@dataclass(frozen=True)
class Case:
    failure: str
    healthy: str
    planted: str
    vdd: float
    why: str
    # Names that must stay quiet on the planted cell.
    absent: tuple = ()

    def cell(self):
        base = cells.get(self.healthy)
        return replace(base, name=self.planted, netlist=CASES_DIR / f"{self.planted}.spice")


# Each case runs at a supply on the grid, so a healthy run can be the search's own deck.
CASES = (
    Case(SLIP, "ulv_sdff_1", "ulv_sdff_1_slave_overlap", 0.90,
         "the slave's phases come four long-channel inverters late, so at the falling edge the second cell's "
         "slave is still open when its master opens. At 0.90 V the healthy cell's master moves by 37% of the "
         "swing in the reverse sequence"),
    Case(REVERSE, "ulv_sdff_1", "ulv_sdff_1_weak_mux_weak_keeper", 0.90,
         "the scan mux's D branch has long channels and its SI branch leaks, so the master starts the edge storing 1 "
         "23% of the swing off its rail. With the master keeper's pass-gate at L = 1.5 um the slave pulls it to the "
         "other rail, a move of 77%, and the value is lost. The write sequence, whose clock ramps at the data ramp, "
         "loses a value too",
         absent=(REVERSE_MARGIN,)),
    Case(REVERSE_MARGIN, "ulv_sdff_1", "ulv_sdff_1_weak_mux_holding_keeper", 0.90,
         "the same mux, and the master keeper's pass-gate at L = 1.3 um. The master starts 23% off its rail and "
         "peaks at 79%, a move of 56%, and the keeper brings it back",
         absent=FUNCTIONAL),
    Case(REVERSE_MARGIN, "ulv_sdff_1", "ulv_sdff_1_weak_master_keeper", 0.90,
         "the master keeper's pass-gate has L = 1.5 um and the mux is healthy. The master moves from its rail to "
         "69% of the swing, and the value survives",
         absent=FUNCTIONAL),
    Case(WEAK_WRITE, "ulv_sdff_iso_1", "ulv_sdff_iso_1_weak_mux", 0.90,
         "the weak mux of the cases above, on the isolated form. The master stands 36% of the swing off its rail "
         "at the end of the low phase and does not move, since no path leads back from the slave. The write "
         "sequence, on its faster clock, loses the value from there",
         absent=(REVERSE, REVERSE_MARGIN)),
    Case(WRITE, "ulv_sdff_1", "ulv_sdff_1_starved_pass_gate", 0.90,
         "the master pass-gate has L = 4 um and cannot bring m1 over within the clock phases"),
    Case(RETENTION, "ulv_sdff_iso_1", "ulv_sdff_iso_1_no_slave_keeper", 0.50,
         "without its keeper s1 floats while the clock is low. At 0.60 V its charge outlasted 1,000 cell delays, "
         "and at 0.50 V it flips within them"),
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
    ((REVERSE, REVERSE_MARGIN), "weak_master_keeper", 0.90),
    ((SLIP,), "slave_overlap", 0.90),
)


def contrast_cells():
    found = []
    for names, edit, vdd in CONTRASTS:
        for form in ("ulv_sdff_1", "ulv_sdff_iso_1"):
            planted = f"{form}_{edit}"
            found.append((names, form, replace(cells.get(form), name=planted,
                                               netlist=CASES_DIR / f"{planted}.spice"), vdd))
    return found


def run_pairs(pairs):
    """Outcomes of (cell, supply) pairs, one deck each, shared where two pairs are the same."""
    runs = {}
    for cell, vdd in pairs:
        key = (cell.name, vdd)
        if key not in runs:
            runs[key] = (cell, function.function_run(cell, vdd))
    keys = list(runs)
    results = runner.run_all([runs[key][1] for key in keys])
    return {key: function.read_outcome(runs[key][0], key[1], figures, str(runs[key][1].folder / "run.log"))
            for key, figures in zip(keys, results)}


def case_verdict(case, role, outcome):
    """A planted cell must show its name and none of the names it must not, and a healthy cell none at all."""
    if role == "healthy":
        return not outcome.names
    return case.failure in outcome.names and not any(name in outcome.names for name in case.absent)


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
        rows.append(dict(failure=case.failure, role=role, planted=case.planted, cell=cell.name, vdd=case.vdd,
                         good=case_verdict(case, role, outcome), failures=outcome.failures, margins=outcome.margins,
                         absent=list(case.absent), why=case.why, master=outcome.master))
    return rows


# RUNS

def core_seconds(mark):
    return sum(runner.times_since(mark, STAGE).values())


OWN_FILES = ("decks/function.sp.j2", "ifclockstudy/function.py", "ifclockstudy/vmin.py", "tests/cases/vmin")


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
        names = ", ".join(list(row["failures"]) + list(row["margins"])) or "quiet"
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
    contrasts = []
    if not failures and "ulv_sdff_1" in names and "ulv_sdff_iso_1" in names:
        picked = contrast_cells()
        outcomes = run_pairs([(cell, vdd) for _, _, cell, vdd in picked])
        contrasts = [dict(names=list(names_), form=form, cell=cell.name, vdd=vdd,
                          failures=outcomes[(cell.name, vdd)].names) for names_, form, cell, vdd in picked]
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

HALVING_CELLS = ("ulv_sdff_1", "ulv_sdff_iso_1", "ulv_clkbuf_b15_1")
HALVING_SUPPLIES = (1.80, 0.60)
# A tenth of the 10% CLK-to-Q push-out that judges setup and hold, so that the step cannot move a constraint
# verdict. The same share of the swing bounds every level a detector reads.
HALVING_BOUND = 0.01
HALVING_DIVISORS = tuple(sorted(function.DIVISORS))
STEP_NAMES = {1: "the deck's step", 2: "half the step", 4: "a quarter of the step", 8: "an eighth of the step",
              16: "a sixteenth of the step"}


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


def step_figures(cell, outcome, figures):
    levels = {name: figures[name] for name in function.level_names(cell) if name in figures}
    return dict(passed=outcome.passed, failures=outcome.names, delay_rise=outcome.delay_rise,
                delay_fall=outcome.delay_fall, levels=levels)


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


def level_move(full, half, vdd):
    """The level that moves most at half the step, as (name, move as a share of the swing). A level printed at
    one step only moves infinitely, and two steps with no level give (None, None)."""
    names = sorted(set(full["levels"]) | set(half["levels"]))
    picked = (None, None)
    for name in names:
        if name not in full["levels"] or name not in half["levels"]:
            return name, math.inf
        move = abs(half["levels"][name] - full["levels"][name]) / vdd
        if picked[1] is None or move > picked[1]:
            picked = (name, move)
    return picked


def unsettled(full, half, vdd, bound=HALVING_BOUND):
    """Why one step is not settled against half of it at one cell and supply, or None where it is."""
    if full["passed"] != half["passed"]:
        return "the verdict changes"
    if sorted(full["failures"]) != sorted(half["failures"]):
        return "the failure names change"
    move = step_move(full, half)
    if move is not None and math.isinf(move):
        return "only one step gives a delay"
    if move is not None and move >= bound:
        return f"the delay moves by {move:.2%}"
    name, shift = level_move(full, half, vdd)
    if shift is not None and math.isinf(shift):
        return f"only one step prints {name}"
    if shift is not None and shift >= bound:
        return f"{name} moves by {shift:.2%} of the swing"
    return None


def comparison(vdd, divisor, full, half):
    move = step_move(full, half)
    name, shift = level_move(full, half, vdd)
    finite = (lambda x: None if x is None or math.isinf(x) else x)
    return dict(divisor=divisor, full=full, half=half, move=finite(move), level=name, level_move=finite(shift),
                why=unsettled(full, half, vdd))


def settle(keys, simulate, compare, divisors=HALVING_DIVISORS):
    """Each key at the deck's step and at half of it. Where the two differ by the bound or more the step is halved
    again, up to the last divisor, so each key names the step at which it settled, or None. simulate(list of
    (key, divisor)) runs the decks, and compare(key, coarse, fine) judges two of them."""
    rows = {key: dict(comparisons=[], settled=None) for key in keys}
    open_ = list(keys)
    simulate([(key, divisor) for key in keys for divisor in divisors[:2]])
    for coarse, fine in zip(divisors, divisors[1:]):
        if coarse != divisors[0]:
            simulate([(key, fine) for key in open_])
        still = []
        for key in open_:
            found = compare(key, coarse, fine)
            rows[key]["comparisons"].append(found)
            if found["why"] is None:
                rows[key]["settled"] = coarse
            else:
                still.append(key)
        open_ = still
        if not open_:
            break
    return rows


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

    pairs = [(name, vdd) for name, (vmin_, below, _) in points.items() for vdd in halving_supplies(vmin_, below)]
    figures = {}

    def simulate(wanted):
        runs = [function.function_run(cells.get(name), vdd, divisor) for (name, vdd), divisor in wanted]
        for ((name, vdd), divisor), run, found in zip(wanted, runs, runner.run_all(runs)):
            outcome = function.read_outcome(cells.get(name), vdd, found, str(run.folder / "run.log"))
            figures[(name, vdd, divisor)] = step_figures(cells.get(name), outcome, found)

    def compare(key, coarse, fine):
        name, vdd = key
        return comparison(vdd, coarse, figures[(name, vdd, coarse)], figures[(name, vdd, fine)])

    rows = {key: dict(cell=key[0], vdd=key[1], **row) for key, row in settle(pairs, simulate, compare).items()}
    result = dict(rows=list(rows.values()), bound=HALVING_BOUND, run=run, core_seconds=core_seconds(mark),
                  wall=time.monotonic() - start,
                  searched={name: dict(vmin=v, below=b, source=source) for name, (v, b, source) in points.items()})
    study.save_json(saved("halving.json"), result)

    good = True
    for row in result["rows"]:
        first = row["comparisons"][0]
        if first["why"] is None:
            verdict = "settled"
        else:
            verdict = f"UNSETTLED, {first['why']}; " + (
                f"settled at {STEP_NAMES[row['settled']]}" if row["settled"] else
                f"not settled by {STEP_NAMES[HALVING_DIVISORS[-1]]}")
        print(f"vmin halving: {row['cell']} at {row['vdd']:.2f} V: {verdict}")
        good = good and first["why"] is None
    print(f"vmin halving: {'PASS' if good else 'FAIL'}, {result['core_seconds']:.0f} core-seconds, "
          f"{result['wall']:.0f} s wall")
    if reports is not None:
        write_report(study.load_json(saved("search.json")), reports)
        print(f"vmin halving: report {reports / 'vmin.md'}")
    return good


# REPORT

def volts(vdd):
    return f"{vdd:.2f} V"


def share(value):
    return f"{value:.0%}"


def shown_time(seconds):
    for scale, unit in ((1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if seconds >= scale:
            return f"{seconds / scale:,.4g} {unit}"
    return f"{seconds * 1e12:,.4g} ps"


def shown_delay(seconds):
    return "none" if seconds is None else shown_time(seconds)


def names_of(outcome):
    return list(outcome["failures"]) + list(outcome.get("margins", {}))


def ordered(cell):
    return sorted(((float(v), o) for v, o in cell["outcomes"].items()), key=lambda item: -item[0])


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


def worst_edge(records, key="move"):
    return function.worst(records, key) if records else None


def master_points(result):
    """Each flip-flop's worst master peak and the level it started from, per clock drive, at every supply where
    the reverse sequence ran."""
    found = {}
    for name, cell in result["cells"].items():
        for vdd, outcome in ordered(cell):
            for drive, records in outcome.get("master", {}).items():
                picked = worst_edge(records)
                found.setdefault(name, {}).setdefault(drive, {})[vdd] = picked
    return found


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    delays = grid_delays(result)
    masters = master_points(result)
    run = result["run"]
    figure_, (left, right) = pyplot.subplots(1, 2, figsize=(9.6, 3.9), dpi=110)
    for name, found in delays.items():
        supplies = sorted(found)
        style = "-" if name.startswith("ulv_sdff") else "--"
        left.plot(supplies, [found[v] for v in supplies], style, marker="o", markersize=3, label=name)
    left.set_yscale("log")
    left.set_xlabel("supply (V)")
    left.set_ylabel("CLK-to-Q or A-to-X, worse edge (s)")
    left.grid(True, which="both", linewidth=0.3)
    left.legend(fontsize=6)
    for name, drives in masters.items():
        for drive, style in (("slow", "-"), ("buffered", "--")):
            points = drives.get(drive, {})
            supplies = sorted(points)
            label = f"{name}, {'slow clock' if drive == 'slow' else 'clock from ' + function.CLOCK_CELL}"
            right.plot(supplies, [points[v]["peak"] * 100 for v in supplies], style, marker="o", markersize=3,
                       label=label)
            if drive == "slow":
                right.plot(supplies, [points[v]["before"] * 100 for v in supplies], ":", marker=".", markersize=3,
                           label=f"{name}, level before the edge")
    right.axhline(HALF * 100, color="grey", linewidth=0.6)
    right.axhline(QUARTER * 100, color="grey", linewidth=0.6, linestyle=":")
    right.set_xlabel("supply (V)")
    right.set_ylabel("master from its rail, worst edge (% of swing)")
    right.grid(True, linewidth=0.3)
    right.legend(fontsize=5)
    caption = textwrap.fill(f"{run['command']}, commit {run['commit']}, {run['seed']}", 200)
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


def supply_span(high, low):
    return volts(high) if abs(high - low) < 1e-9 else f"from {volts(high)} to {volts(low)}"


def passes_again(name, cell):
    """A sentence for a cell that passes again somewhere below its first functional failure, or None."""
    steps = ordered(cell)
    first = next((k for k, (_, o) in enumerate(steps) if o["failures"]), None)
    if first is None:
        raise RunError(f"the search of {name} holds no failing supply")
    runs = []
    for vdd, outcome in steps[first:]:
        passed = not outcome["failures"]
        if runs and runs[-1]["passed"] == passed:
            runs[-1]["low"] = vdd
        else:
            runs.append(dict(passed=passed, high=vdd, low=vdd, names=[]))
        runs[-1]["names"] += [f for f in FUNCTIONAL if f in outcome["failures"] and f not in runs[-1]["names"]]
    if len(runs) < 2:
        return None
    parts = []
    for run in runs:
        span = ("at " if run["high"] == run["low"] else "") + supply_span(run["high"], run["low"])
        parts.append(f"passes again {span}" if run["passed"] else f"fails by {' and '.join(run['names'])} {span}")
    return (f"Below its Vmin of {volts(cell['vmin'])}, {name} " + ", ".join(parts[:-1]) + f", and {parts[-1]}. Its "
            f"Vmin stays {volts(cell['vmin'])}.")


def why_quiet(name, outcome):
    """Why a supply does not show a name that supplies above and below it show."""
    if outcome["skipped"]:
        return (f"the probe failed there ({', '.join(names_of(outcome))}), so no later sequence ran and "
                f"{name} could not be judged")
    records = outcome.get("master", {}).get("slow")
    if name in (REVERSE, REVERSE_MARGIN, WEAK_WRITE) and records:
        picked = worst_edge(records, "before" if name == WEAK_WRITE else "move")
        where = (f"the master stood {share(picked['before'])} of the swing from its rail before the edge storing "
                 f"{picked['value']} and peaked at {share(picked['peak'])}")
        if name == WEAK_WRITE:
            return f"{where}, within a quarter of the swing at the end of the low phase"
        if not picked["opposite"]:
            return f"{where}, and master and slave did not hold opposite values before the edge"
        if picked["move"] <= HALF:
            start = " after a weak write" if picked["before"] > QUARTER else ""
            lost = "" if picked["right"] else ", and the value was lost, which is named write failure"
            return f"{where}{start}, a move of {share(picked['move'])}, not more than half the swing{lost}"
        if name == REVERSE:
            return f"{where}, a move of {share(picked['move'])}, and the value survived, which is the margin"
        return f"{where}, a move of {share(picked['move'])}, and the value was lost, which is reverse conduction"
    others = names_of(outcome)
    return f"no sequence showed {name} there, and the cell " + (f"shows {', '.join(others)}" if others else "passes")


def gaps(name, cell):
    """Sentences for every supply that lies between two supplies showing a name and does not show it."""
    steps = ordered(cell)
    showing = [vdd for vdd, outcome in steps if name in names_of(outcome)]
    if len(showing) < 2:
        return []
    sentences = []
    for vdd, outcome in steps:
        if showing[-1] < vdd < showing[0] and name not in names_of(outcome):
            above, below = min(v for v in showing if v > vdd), max(v for v in showing if v < vdd)
            sentences.append(f"{cell['cell']} shows {name} at {volts(above)} and {volts(below)} but not at "
                             f"{volts(vdd)}: {why_quiet(name, outcome)}.")
    return sentences


def shown_names(outcome):
    return ", ".join(names_of(outcome)) or "none"


def limit_cells(cell, limit):
    found = cell.get("limits", {}).get(limit)
    if found is None:
        return "no master", ""
    if found["below"] is None:
        return shown_limit(found), ""
    return shown_limit(found), shown_names(cell["outcomes"][f"{found['below']:.2f}"])


def setup_section():
    lines = [
        "## Set-up", "",
        "Each cell runs decks/function.sp.j2 once a supply, at tt and 25 C with the combined models. A flip-flop "
        "deck holds two copies of the cell, Q of the first into D and SI of the second, and a third copy whose "
        f"CLK comes from {function.CLOCK_CELL}, each Q with 0.5 fF. A clock-buffer deck holds a chain of {CHAIN} "
        "copies, the last driving one more. Every sequence runs in the one ngspice session, in the order below, "
        "and the deck prints levels and times that the stage judges.", "",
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
        "second and third rising edges. The master is read at the start of each edge, at its peak over the high "
        "phase, and with the slave and Q at the end of the high phase |",
        f"| flip-flop | buffered | the reverse sequence again on the third copy, its CLK driven by "
        f"{function.CLOCK_CELL} whose input ramps at the data ramp. Reported, never judged |",
        f"| flip-flop | retention | 1 and then 0 stored, the clock stopped high and then low for {HOLD:,} cell "
        "delays each, with D at the other value |",
        f"| flip-flop | static | 0 and then 1 stored, and for each the clock high and then low while D, SI and SE "
        f"step one pin at a time through their 8 levels, {len(function.static_states())} states, each held for the "
        "static hold |",
        "| clock buffer | static | operating point with A low and with A high |",
        "| clock buffer | probe | a 1 ps rising and falling edge into the chain, window grown as above |",
        f"| clock buffer | pulse | {PULSES} periods of a 50% clock, the last measured at the chain's end |", "",
        "No window is a fixed time. Every window and ramp is a multiple of what the probes measured at the same "
        "supply, which also gives the supplies without a Liberty corner their clock.", "",
        "| unit | rule |", "|---|---|",
        "| cell delay | flip-flop: the larger CLK-to-Q of the probe. Buffer: the chain delay, mean of rise and fall, "
        f"over {CHAIN} |",
        "| data and clock ramp | the cell's own output transition at its light load (flip-flop Q at 0.5 fF, buffer "
        "X driving the next cell), the larger edge, drawn over 20% to 80% |",
        "| slow clock | the flip-flop's own Q transition into its max_capacitance, the larger edge. This is the "
        "library's rule for max_transition, the heaviest transition of our own outputs, taken from the cell "
        "itself at each supply, so the stage needs no Liberty |",
        f"| margins | {MARGIN} cell delays ahead of and past each clock edge |",
        f"| retention hold | {HOLD:,} cell delays |",
        "| static hold | the margin, or the probe's window at 0.5 fF where that is longer. Q settled inside that "
        "window after the probe's clock edge |",
        f"| pulse period | {PERIOD_FACTOR} times the chain delay |",
        f"| maximum step | the cell delay over {STEPS_PER_DELAY} in the flip-flop sequences and over "
        f"{function.PULSE_STEPS_PER_DELAY} in the buffer pulse, {HOLD_STEP} cell delays in the retention and static "
        f"sequences, the window over {PROBE_POINTS} in the probes |", "",
        "A failure is functional where a value or an output is wrong, and a margin where a storage node was "
        "pushed or left off its rail but the value survived. Mid-rail is half the swing. A master level is given "
        "as its distance from the rail of the value it must hold, as a share of the swing, and its move is its "
        "peak toward the slave's value less its level at the start of the edge.", "",
        "| failure | kind | fires when |", "|---|---|---|",
        f"| {SLIP} | functional | in a cycle where the first cell changes and the second must keep its value, the "
        "second cell's Q or slave node lies past mid-rail toward the first cell's new value at the end of the "
        "clock's high or low phase |",
        f"| {REVERSE} | functional | on the slow clock, master and slave hold opposite values at the start of the "
        "edge, the master moves by more than half the swing toward the slave's value during the high phase, and "
        "the master, the slave or Q does not hold the new value at the end of the high phase |",
        f"| {WRITE} | functional | Q, the slave node or the master node does not lie past mid-rail toward the new "
        "value at the end of a clock phase (in the reverse sequence, without a move past half the swing), or the "
        "probe's Q never settles |",
        f"| {RETENTION} | functional | a held storage node crosses mid-rail during a hold, or the probe's Q leaves "
        "its level before the next edge |",
        f"| {LEVEL} | functional | Q at the end of a retention hold or of any static state, or any X of the buffer "
        f"chain at its operating point, lies more than {RAIL:.0%} of the swing from its rail, or the probe's "
        "output never crosses 20% and 80%. The worst static state is named |",
        f"| {COLLAPSE} | functional | the chain's last output has no rising and falling crossing in the measured "
        f"period, or is high for less than {HIGH_FLOOR:.0%} of it, or the probe's edge never reaches the chain's "
        "end |",
        f"| {REVERSE_MARGIN} | margin | as reverse conduction, with the value and Q right at the end of the high "
        "phase |",
        f"| {WEAK_WRITE} | margin | on the slow clock, the master lies more than {QUARTER:.0%} of the swing from "
        "its rail at the start of the edge, the end of the low phase before the slave opens |", "",
        "The stage steps down the supply grid, from 1.80 V to 0.15 V, until a supply fails functionally, and "
        f"bisects on a {RESOLUTION * 1000:.0f} mV lattice between that failure and the pass above it. The rest of "
        "the grid below the first failure also runs, so that each name has the supply where it first appears. "
        "Each margin's limit is found the same way on the same decks, between the first supply from the top "
        "where the margin fires and the supply above it. A cell that passes at 0.15 V fails the stage.", ""]
    return lines


def vmin_section(found):
    lines = ["## Vmin", "",
             "Vmin is taken from the top of the grid, on functional failures alone. It is the lowest supply of the "
             "passing run from 1.80 V down, so a pass further below the first failure does not lower it. Each "
             "margin limit is the lowest supply above the first one where that margin fires, judged on the slow "
             "clock. 'not reached' gives the lowest supply where the margin could be judged.", "",
             "| cell | Vmin | names just below | reverse-conduction margin | names just below | weak write "
             "| names just below |", "|---|---|---|---|---|---|---|"]
    for name, cell in found.items():
        below = cell["outcomes"][f"{cell['below']:.2f}"]
        margin = limit_cells(cell, REVERSE_MARGIN)
        weak = limit_cells(cell, WEAK_WRITE)
        lines.append(f"| {name} | {volts(cell['vmin'])} | {shown_names(below)} at {volts(cell['below'])} | "
                     f"{margin[0]} | {margin[1]} | {weak[0]} | {weak[1]} |")
    lines += ["", "What fired just below each limit:", ""]
    for name, cell in found.items():
        points = [(VMIN, cell["below"])] + [(limit, value["below"]) for limit, value in cell.get("limits", {}).items()
                                              if value["below"] is not None]
        for limit, vdd in points:
            outcome = cell["outcomes"][f"{vdd:.2f}"]
            details = {**outcome["failures"], **outcome.get("margins", {})}
            wanted = [n for n in details if limit == VMIN and n in FUNCTIONAL or n == limit]
            lines.append(f"- {name}, {limit} at {volts(vdd)}: "
                         + "; ".join(f"{n}: {details[n][0]}" for n in wanted))
    notes = [sentence for sentence in (passes_again(name, cell) for name, cell in found.items()) if sentence]
    notes += [sentence for name, cell in found.items() for failure in FAILURES for sentence in gaps(failure, cell)]
    lines += [""]
    if notes:
        lines += ["Supplies where a name seen above and below is absent:", ""] + [f"- {n}" for n in notes] + [""]
    else:
        lines += ["No supply passes between two supplies that show the same name.", ""]
    lines += ["Each name and the highest supply at which it was seen. Below Vmin the grid steps by 50 mV, so a name "
              "that first appears there is placed to that step.", "",
              "| cell | " + " | ".join(FAILURES) + " |", "|---|" + "---|" * len(FAILURES)]
    for name, cell in found.items():
        onset = cell["onsets"]
        lines.append(f"| {name} | " + " | ".join(volts(onset[f]) if f in onset else "not seen" for f in FAILURES)
                     + " |")
    lines += ["", "'not seen' means at no supply simulated for that cell, down to 0.15 V. A flip-flop whose probe "
                  "fails runs no later sequence at that supply, and a buffer with no edge at the chain's end runs "
                  "no pulse, so the names there are the probe's. The margins have no meaning for a buffer.", ""]
    return lines


def master_section(found):
    lines = ["## Master in the reverse sequence", "",
             "Each flip-flop at every supply simulated. The edge is the one whose master moved most on the slow "
             "clock, and the buffer-driven columns give the edge that moved most on the third copy, whose CLK comes "
             f"from {function.CLOCK_CELL}. The weak-write column is the larger level before either edge. Levels are "
             "shares of the swing from the rail of the master's value, and the move is the peak less the level "
             "before. 'right' means the master, the slave and Q hold the new value at the end of the high phase.",
             ""]
    for name, cell in found.items():
        if not cell.get("limits"):
            continue
        lines += [f"### {name}", "",
                  "| supply | edge storing | before | peak | move | value and Q | weak write | buffer-driven before "
                  "| peak | move | value and Q | names |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for vdd, outcome in ordered(cell):
            slow = outcome.get("master", {}).get("slow")
            if not slow:
                lines.append(f"| {vdd:.2f} | not run, the probe failed | | | | | | | | | | {shown_names(outcome)} |")
                continue
            picked, weakest = worst_edge(slow), worst_edge(slow, "before")
            other = worst_edge(outcome["master"].get("buffered") or [])
            buffered = ([share(other["before"]), share(other["peak"]), share(other["move"]),
                         "right" if other["right"] else "lost"] if other else ["", "", "", ""])
            lines.append(f"| {vdd:.2f} | {picked['value']} | {share(picked['before'])} | {share(picked['peak'])} | "
                         f"{share(picked['move'])} | {'right' if picked['right'] else 'lost'} | "
                         f"{share(weakest['before'])} | " + " | ".join(buffered) + f" | {shown_names(outcome)} |")
        lines.append("")
    return lines


def delay_section(result, plot_name):
    delays = grid_delays(result)
    supplies = sorted({v for found_ in delays.values() for v in found_}, reverse=True)
    lines = ["## Delay against supply", "",
             "CLK-to-Q of the flip-flops (the write sequence's D edges, clock at the cell's own ramp, Q into the "
             "second cell and 0.5 fF) and A-to-X of the buffers (the chain's second cell, from the pulse's first "
             "period), the worse of the two edges, at each grid supply down to Vmin and at Vmin.", "",
             "| supply (V) | " + " | ".join(delays) + " |", "|---|" + "---|" * len(delays)]
    for vdd in supplies:
        lines.append(f"| {vdd:.2f} | " + " | ".join(shown_time(delays[n][vdd]) if vdd in delays[n] else ""
                                                     for n in delays) + " |")
    lines += ["", f"![Delay and master against supply]({plot_name})", "",
              "Left, delay against supply on a log scale. Right, the flip-flops' master peak on each clock drive "
              "and its level before the edge, with half and a quarter of the swing marked.", ""]
    return lines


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
        "The function deck of " + ", ".join(halving["searched"]) + " ran at "
        + ", ".join(volts(v) for v in HALVING_SUPPLIES) + ", Vmin and the supply just below it, once at its "
        "maximum steps and once with every one of them halved (probes, sequences, and the retention and static "
        "step). A point is settled where the verdict and every name are the same at both steps, the delay of each "
        f"edge moves by less than {bound:.0%}, and every level a detector reads (the master before the edge, its "
        "peak and its level at the end of the high phase on both clock drives, the slave and Q levels of every "
        f"sequence, the extremes over the retention holds, the buffer chain's levels) moves by less than {bound:.0%} "
        "of the swing. An unsettled point is run again at half the step and compared once more, until it settles "
        "or the step reaches a sixteenth. The delay bound is a tenth of the 10% CLK-to-Q push-out by which setup "
        "and hold are judged. The CLK-to-Q or A-to-X below is the worse edge, and both moves are the largest.", "",
        "| cell | supply | verdict | at half the step | names at both steps | CLK-to-Q or A-to-X | move "
        "| level that moves most | its move | settled at |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in halving["rows"]:
        first = row["comparisons"][0]
        full, half = first["full"], first["half"]
        names = ", ".join(full["failures"]) if sorted(full["failures"]) == sorted(half["failures"]) else \
            f"{', '.join(full['failures']) or 'none'} against {', '.join(half['failures']) or 'none'}"
        worse = (max(full["delay_rise"], full["delay_fall"])
                 if None not in (full["delay_rise"], full["delay_fall"]) else None)
        move = "" if first["move"] is None else f"{first['move']:.3%}"
        shift = "" if first["level_move"] is None else f"{first['level_move']:.3%}"
        settled = STEP_NAMES[row["settled"]] if row["settled"] else f"not by {STEP_NAMES[HALVING_DIVISORS[-1]]}"
        lines.append(f"| {row['cell']} | {volts(row['vdd'])} | {'pass' if full['passed'] else 'fail'} | "
                     f"{'pass' if half['passed'] else 'fail'} | {names or 'none'} | {shown_delay(worse)} | {move} | "
                     f"{first['level'] or ''} | {shift} | {settled} |")
    bad = [row for row in halving["rows"] if row["comparisons"][0]["why"] is not None]
    lines += ["", "Every point settled at the deck's step." if not bad else
              "Unsettled at the deck's step: " + "; ".join(
                  f"{r['cell']} at {volts(r['vdd'])}, {r['comparisons'][0]['why']}" for r in bad) + ".", ""]
    hrun = halving["run"]
    sources = sorted({p["source"] for p in halving["searched"].values()})
    lines += [f"The halving comes from `{hrun['command']}` at commit {hrun['commit']}, {hrun['seed']}, with "
              f"IFCLOCKSTUDY_JOBS={hrun['jobs']} on cores {hrun['cores']}, {halving['core_seconds']:,.0f} ngspice "
              f"core-seconds and {halving['wall']:,.0f} s of wall time. Vmin comes from {' and '.join(sources)}. A "
              "deck at the full step whose inputs match the search's is read again and counts no core-seconds "
              "here.", ""]
    return lines


def sequenced(cell):
    """The lowest supply at which a flip-flop's probe settled, so that its later sequences ran."""
    return min(float(v) for v, outcome in cell["outcomes"].items() if not outcome["skipped"])


def largest_move(cell):
    """The largest move of the master on the slow clock at any supply, as a share of the swing, in volts and with
    its supply."""
    best = None
    for vdd, outcome in ordered(cell):
        for record in outcome.get("master", {}).get("slow") or []:
            if best is None or record["move"] > best[2]:
                best = (record["move"] * vdd, vdd, record["move"])
    return best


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
    watched = (SLIP, REVERSE, REVERSE_MARGIN)
    lines += ["| form | Vmin | names just below | " + " | ".join(f"{f} seen at" for f in watched) + " |",
              "|---|---|---|" + "---|" * len(watched)]
    for name in forms:
        cell = found[name]
        below = cell["outcomes"][f"{cell['below']:.2f}"]
        seen = {f: ", ".join(f"{vdd:.2f} V" for vdd, o in ordered(cell) if f in names_of(o)) or "no supply"
                for f in watched}
        lines.append(f"| {name} | {volts(cell['vmin'])} | {shown_names(below)} | "
                     + " | ".join(seen[f] for f in watched) + " |")
    plain, iso = (found[n] for n in forms)
    lines += ["", "A chain or reverse sequence runs only where the cell's probe settled, so a name can be seen "
                  f"down to {volts(sequenced(plain))} in ulv_sdff_1 and {volts(sequenced(iso))} in ulv_sdff_iso_1.",
              ""]
    for failure in (REVERSE, REVERSE_MARGIN, SLIP):
        onset = {n: found[n]["onsets"].get(failure) for n in forms}
        if onset["ulv_sdff_1"] and not onset["ulv_sdff_iso_1"]:
            lines.append(f"- ulv_sdff_1 shows {failure} from {volts(onset['ulv_sdff_1'])} down, and ulv_sdff_iso_1 "
                         "at no supply. Here our runs agree with the paper: the inverter removes it.")
        elif not onset["ulv_sdff_1"] and onset["ulv_sdff_iso_1"]:
            relation = "below" if onset["ulv_sdff_iso_1"] < iso["vmin"] else "at or above"
            lines.append(f"- ulv_sdff_1 never shows {failure}, and ulv_sdff_iso_1 shows it at "
                         f"{volts(onset['ulv_sdff_iso_1'])}, {relation} its Vmin. Our runs do not show what the paper "
                         "found for this failure, since the plain form has none for the inverter to remove.")
        elif onset["ulv_sdff_1"] and onset["ulv_sdff_iso_1"]:
            lines.append(f"- Both forms show {failure}, ulv_sdff_1 from {volts(onset['ulv_sdff_1'])} and "
                         f"ulv_sdff_iso_1 from {volts(onset['ulv_sdff_iso_1'])}. Our runs do not show the inverter "
                         "removing it.")
        else:
            lines.append(f"- Neither form shows {failure} at any supply where its sequences ran, so our nominal "
                         "cells give the inverter none to remove.")
    moves = {n: largest_move(found[n]) for n in forms}
    if all(moves.values()):
        lines.append("- On the slow clock the master of ulv_sdff_1 moves by up to "
                     f"{moves['ulv_sdff_1'][0] * 1000:.0f} mV ({share(moves['ulv_sdff_1'][2])} of the swing, at "
                     f"{volts(moves['ulv_sdff_1'][1])}), and that of ulv_sdff_iso_1 by up to "
                     f"{moves['ulv_sdff_iso_1'][0] * 1000:.0f} mV ({moves['ulv_sdff_iso_1'][2]:.1%}, at "
                     f"{volts(moves['ulv_sdff_iso_1'][1])}).")
    shift = (iso["vmin"] - plain["vmin"]) * 1000
    first = {n: " and ".join(names_of(found[n]["outcomes"][f"{found[n]['below']:.2f}"])) for n in forms}
    lines += ["", f"The inverter moves Vmin by {shift:+.0f} mV, from {volts(plain['vmin'])} to {volts(iso['vmin'])}. "
                  f"Just below Vmin ulv_sdff_1 shows {first['ulv_sdff_1']} and ulv_sdff_iso_1 shows "
                  f"{first['ulv_sdff_iso_1']}.", ""]
    contrasts = result.get("contrasts") or []
    if contrasts:
        lines += ["To see whether the inverter removes the two failures where they do occur, the two edits that "
                  "plant them in ulv_sdff_1 were made to ulv_sdff_iso_1 as well (tests/cases/vmin/, the master "
                  "keeper's pass-gate at L = 1.5 um, and the slave's phases four long-channel inverters late).", "",
                  "| edit | supply | form | names |", "|---|---|---|---|"]
        for row in contrasts:
            lines.append(f"| {row['cell'][len(row['form']) + 1:].replace('_', ' ')} | {volts(row['vdd'])} | "
                         f"{row['form']} | {', '.join(row['failures']) or 'none'} |")
        lines.append("")
        verdicts_ = []
        for names, edit, _ in CONTRASTS:
            plain_row = next(r for r in contrasts if r["form"] == "ulv_sdff_1" and r["cell"].endswith(edit))
            iso_row = next(r for r in contrasts if r["form"] == "ulv_sdff_iso_1" and r["cell"].endswith(edit))
            fired = [n for n in names if n in plain_row["failures"]]
            still = [n for n in names if n in iso_row["failures"]]
            what = edit.replace("_", " ")
            if fired and not still:
                verdicts_.append(f"With the {what} the plain form shows {' and '.join(fired)} and the inverter form "
                                 "does not, as the paper found.")
            elif fired:
                verdicts_.append(f"With the {what} both forms show {' and '.join(still)}, so the inverter does not "
                                 "remove it. The planted overlap is four long-channel inverter delays, more than the "
                                 "one inverter adds, so this shows only that an overlap of that size passes both "
                                 "forms.")
            else:
                verdicts_.append(f"With the {what} the plain form shows none of {', '.join(names)}, so this run "
                                 "cannot judge the inverter on it.")
        lines += [" ".join(verdicts_), ""]
    return lines


def cases_section(cases):
    lines = ["## Detector cases", "",
             "Each detector has a planted netlist in tests/cases/vmin/, a small edit of a real cell, that must "
             "fire it, and the real cell must stay quiet, with no failure and no margin, at the same supply. Where "
             "the planted cell must also keep other names quiet, they are listed. CI runs them with "
             "`python -m ifclockstudy.vmin detectors`.", "",
             "| failure | planted | supply | planted shows | must not show | healthy cell | healthy | why |",
             "|---|---|---|---|---|---|---|---|"]
    rows = cases["rows"]
    for planted in (r for r in rows if r["role"] == "planted"):
        healthy = next(r for r in rows if r["role"] == "healthy" and r["planted"] == planted["planted"])
        absent = "functional failures" if set(planted["absent"]) == set(FUNCTIONAL) else ", ".join(planted["absent"])
        lines.append(f"| {planted['failure']} | {planted['cell']} | {volts(planted['vdd'])} | "
                     f"{shown_names(planted) if names_of(planted) else 'nothing'} | {absent} | "
                     f"{healthy['cell']} | {shown_names(healthy) if names_of(healthy) else 'quiet'} | "
                     f"{planted['why']} |")
    bad = [r for r in rows if not r["good"]]
    lines += ["", "Every planted case fired its detector and every healthy cell stayed quiet." if not bad else
              "Misses: " + "; ".join(f"{r['role']} {r['cell']} at {volts(r['vdd'])}" for r in bad) + ".", ""]
    crun = cases["run"]
    lines += [f"The cases come from `{crun['command']}` at commit {crun['commit']}, {crun['seed']}, with "
              f"IFCLOCKSTUDY_JOBS={crun['jobs']} on cores {crun['cores']}, {cases['core_seconds']:,.0f} ngspice "
              f"core-seconds and {cases['wall']:,.0f} s of wall time.", ""]
    return lines


def report(result, cases, plot_name, halving=None):
    found = result["cells"]
    run = result["run"]
    lines = ["# Vmin and failure modes", ""]
    lines += setup_section()
    lines += vmin_section(found)
    lines += master_section(found)
    lines += delay_section(result, plot_name)
    lines += halving_section(halving, found)
    lines += claim(result)
    if cases:
        lines += cases_section(cases)
    lines += ["## Run", "",
              f"Every other figure here and the plot come from `{run['command']}` at commit {run['commit']}, "
              f"{run['seed']}, with IFCLOCKSTUDY_JOBS={run['jobs']} on cores {run['cores']}. '+changes' marks a run "
              "whose own files were not yet committed. The run took "
              f"{result['core_seconds']:,.0f} ngspice core-seconds and {result['wall']:,.0f} s of wall time. A deck "
              "whose inputs match an earlier run is read again and counts no core-seconds here.", "",
              "Not run: Vmin at yield (the Monte Carlo stage), the ss corner and any temperature but 25 C."
              + (" The halving test covers three cells at four supplies each, so the other cells and supplies carry "
                 "the deck's step with no halving of their own." if halving else
                 " Nor a halving test of the function deck's step, so the figures above carry the deck's step "
                 "without a check of their own."), ""]
    return "\n".join(lines)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifclockstudy.vmin",
                                     description="Function sequences with every failure and margin by name, and "
                                                 "the Vmin and margin search over the supply grid.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("detectors", help="every planted case must fire its detector and every healthy cell stay "
                                          "quiet at the case's supply")
    search_ = commands.add_parser("search", help="Vmin and margin limits of each cell, with the names just below")
    search_.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS), choices=DEFAULT_CELLS)
    search_.add_argument("--reports", type=Path, default=None, help="write vmin.md and vmin.png there")
    halving = commands.add_parser("halving", help="the function deck of " + ", ".join(HALVING_CELLS) + " at its "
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

    def body():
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

    return runner.exit_status(body)


if __name__ == "__main__":
    sys.exit(main())
