import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from ifclockstudy import cells, corners, measure, runner, study
from ifclockstudy.spiceout import RunError, first_error, read_figures, require

BENCH = Path(__file__).resolve().parent
CELL = "ulv_sdff_1"
CORNER = "tt_025C_1v80"
PIN, KIND, EDGE = "D", "setup", "rise"
LIBERTY = runner.ROOT / "libs" / CORNER / "ulv_sdff.lib"
NS = 1e9

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader([str(BENCH), str(runner.DECKS)]),
                                  undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                  trim_blocks=True, lstrip_blocks=True)
_environment.filters["spice"] = lambda value: f"{value:.12g}"


# PROCESSES

def ngspice(deck, folder):
    """One ngspice process on one thread, with the CPU time the kernel charged to it."""
    log = folder / "run.log"
    start = time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen([runner.ngspice(), "-b", deck.name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env=dict(os.environ, OMP_NUM_THREADS="1"))
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - start
    text = log.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0:
        raise RunError(f"{log}: ngspice failed ({first_error(text) or 'no error line'})")
    return read_figures(text, str(log)), usage.ru_utime + usage.ru_stime, wall


# THE FIXED SEARCHES

def fixed_row():
    """One row of the committed D setup_rising rise table, at its first related slew, as engine searches.

    The committed row gives the seeds: the first search starts at its value, and each later one at the
    nearest earlier result plus the committed step, as the engine chains a table with its model."""
    cell = cells.get(CELL)
    key = (CELL, PIN, cell.clock, f"{KIND}_rising", f"{EDGE}_constraint")
    table = study.read_liberty(LIBERTY).get(key)
    if table is None:
        raise RunError(f"{LIBERTY} has no {'/'.join(key)}")
    related = table["index_1"][0] / NS
    points = [(related, y / NS) for y in table["index_2"]]
    seeds = [v / NS for v in table["values"][0]]
    corner = corners.parse(CORNER)
    guess = measure.probe([CELL], corner)[CELL]
    decks = []
    for state in measure.constraint_states(cell, PIN):
        rows = [measure.search(cell, corner.vdd, PIN, KIND, EDGE, state, rs, cs, seed, measure.BRACKET, guess,
                               chain=1)
                for (rs, cs), seed in zip(points, seeds)]
        decks.append((state, rows))
    return cell, decks


# IN SESSION

def in_session(cell, corner, name, rows, tmax, load, root):
    run = measure.constraint_run("bench", cell, corner, name, rows, tmax, load)
    folder = root / "in_session" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    deck.write_text(runner.render(run.template, dict(run.context, corner=run.corner)))
    figures, seconds, wall = ngspice(deck, folder)
    require(figures, run.expect, str(folder / "run.log"))
    results = measure.search_results(figures, rows, str(folder))
    shared = measure.shared_references([{k: v for k, v in row.items() if not k.startswith("ic_")} for row in rows])
    transients = sum(r["steps"] for r in results) + sum(1 for s in shared if s < 0)
    return dict(values=[r["value"] for r in results], transients=transients, seconds=seconds, wall=wall,
                processes=1)


# ONE PROCESS PER TRANSIENT

def capture_times(row, x, window, tmax):
    """Source corners and window ends of one capture, as the in-session deck draws them."""
    rs, cs, sign = row["related_slew"], row["constrained_slew"], row["sign"]
    lead = row["settle"] + rs / 1.2 + cs / 1.2
    if sign * x > 0:
        lead += sign * x
    tend = lead + window
    if sign * x < 0:
        tend += cs / 1.2 - sign * x
    width = tend
    tdata = lead - sign * x
    clock0, clock1 = row["clock0"], row["clock1"]
    clock = [0, clock0, lead - rs / 1.2, clock0, lead + rs / 1.2, clock1, lead + width - rs / 1.2, clock1,
             lead + width + rs / 1.2, clock0]
    data = {}
    for key in row:
        if key.endswith("_v0"):
            pin = key[:-3]
            data[pin] = [0, row[f"{pin}_v0"], tdata - cs / 1.2, row[f"{pin}_v0"], tdata + cs / 1.2, row[f"{pin}_v1"]]
    return dict(clock=[f"{v:.12g}" for v in clock], data={p: [f"{v:.12g}" for v in d] for p, d in data.items()},
                tcap=lead, tend=tend, tstop=tend + 2 * tmax)


def one_capture(cell, corner, row, x, window, tmax, load, folder):
    times = capture_times(row, x, window, tmax)
    storage = {key[3:]: value for key, value in row.items() if key.startswith("ic_")}
    context = dict(measure.base_context(cell, f"bench {cell.name} capture"), related=cell.clock,
                   output=cell.outputs[0], load=load, storage=storage, tmax=tmax, expect=row["expect"] > 0.5,
                   clock=times["clock"], data=times["data"], tstop=times["tstop"], tend=times["tend"],
                   corner=corner.name, process=corner.process, temp=corner.temp, vdd=corner.vdd,
                   models=str(corners.model_library()))
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    deck.write_text(_environment.get_template("capture.sp.j2").render(**context))
    figures, seconds, wall = ngspice(deck, folder)
    vdd = corner.vdd
    qend = require(figures, ["qend"], str(folder))[0]
    switched = qend > 0.95 * vdd if row["expect"] > 0.5 else qend < 0.05 * vdd
    if not switched:
        return False, 0.0, seconds, wall
    tcross, extreme = require(figures, ["tcross", "extreme"], str(folder))
    disturbed = extreme < 0.9 * vdd if row["expect"] > 0.5 else extreme > 0.1 * vdd
    return not disturbed, tcross - times["tcap"], seconds, wall


def per_transient(cell, corner, name, rows, tmax, load, root):
    """The engine's search, each capture a new ngspice process that loads the models again."""
    base = root / "per_transient" / name
    shutil.rmtree(base, ignore_errors=True)
    totals = dict(values=[], transients=0, seconds=0.0, wall=0.0, processes=0)
    reference = {}
    linked = measure.links(rows)
    for k, row in enumerate(rows):
        count = 0

        def capture(x, window, phase):
            nonlocal count
            count += 1
            ok, tq, seconds, wall = one_capture(cell, corner, row, x, window, tmax, load,
                                                base / f"search{k}" / f"capture{count}")
            totals["seconds"] += seconds
            totals["wall"] += wall
            totals["processes"] += 1
            totals["transients"] += 1
            if ok and phase > 0 and tq / tqref - 1.1 > 0:
                ok = False
            return ok, tq

        link = linked[k]
        seed = row["seed"] if link < 0 else totals["values"][link] + row["seed"] - rows[link]["seed"]
        key = tuple(row[n] for n in measure.REFERENCE_KEYS)
        if key not in reference:
            tqref = 1.0
            ok, tq = capture(row["long"], row["window"], 0)
            if not ok:
                raise RunError(f"{base}: search {k} failed at the long offset")
            reference[key] = tq
        tqref = reference[key]
        window = 2 * tqref + row["related_slew"]

        # bracket, widened by doubling, then bisection, step for step as the deck runs them
        w = row["width"]
        x = seed + w
        phase, steps, lo, hi = 1, 0, None, None
        while True:
            ok, _ = capture(x, window, phase)
            steps += 1
            if phase == 1:
                if ok:
                    hi, phase = x, 2
                    if lo is not None:
                        phase = 3
                    else:
                        x = seed - w
                else:
                    lo, x, w = x, x + w, 2 * w
            elif phase == 2:
                if ok:
                    hi, x, w = x, x - w, 2 * w
                else:
                    lo, phase = x, 3
            elif ok:
                hi = x
            else:
                lo = x
            if phase == 3:
                if hi - lo <= measure.TOLERANCE:
                    break
                x = (hi + lo) / 2
            if steps >= measure.STEP_LIMIT:
                raise RunError(f"{base}: search {k} found no setup within {measure.STEP_LIMIT} steps")
        totals["values"].append(hi)
    return totals


# REPORT

def middle_load(cell):
    tables = study.read_liberty(LIBERTY)
    key = (CELL, cell.outputs[0], cell.clock, "rising_edge", "cell_rise")
    if key not in tables:
        raise RunError(f"{LIBERTY} has no {'/'.join(key)}")
    loads = tables[key]["index_2"]
    return loads[len(loads) // 2] * 1e-12


def report(found, searches, note):
    session, separate = found["in session"], found["one process per transient"]
    lines = ["# Constraint searches in one session against one process per transient", "",
             f"We ran one row of the committed {CELL} {PIN} setup_rising rise_constraint table at {CORNER}, at its "
             "first related_pin_transition and every constrained_pin_transition, in both side states, two ways in "
             "one run. In session is the engine's deck, one ngspice process per side state that loads the models "
             "once and runs every capture of the row. One process per transient runs the same search step for step "
             "from Python, and each capture is a new ngspice process that loads the models again, as "
             "characterisers built on PySpice run. Core-seconds are the user and system time that the kernel "
             "charged to the ngspice processes.", "",
             "| way | searches | ngspice processes | transients per search | core-seconds per search | "
             "core-seconds per transient |", "|---|---|---|---|---|---|"]
    for way, totals in found.items():
        lines.append(f"| {way} | {searches} | {totals['processes']} | {totals['transients'] / searches:.2f} | "
                     f"{totals['seconds'] / searches:.2f} | {totals['seconds'] / totals['transients']:.3f} |")
    ratio = separate["seconds"] / session["seconds"]
    differences = [abs(a - b) for a, b in zip(session["values"], separate["values"])]
    per_deck = searches // session["processes"]
    lines += ["", f"One process per transient took {ratio:.1f} times the core-seconds of the session. The two ways "
              f"found setup times that differ by at most {max(differences) * 1e12:.3f} ps over the {searches} "
              f"searches. Each session here loads the models once for {per_deck} searches, so a deck with more "
              "searches shares that load more widely.", "", "## Run", "", note, ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Runs a fixed row of setup searches in one ngspice session "
                                                 "and again with one ngspice process per transient.")
    parser.add_argument("--report", type=Path, help="markdown report to write")
    options = parser.parse_args()
    corner = corners.parse(CORNER)
    tmax = study.steps(CORNER)["constraint"]
    cell, decks = fixed_row()
    load = middle_load(cell)
    root = runner.BUILD / "bench" / CORNER
    found = {"in session": dict(values=[], transients=0, seconds=0.0, wall=0.0, processes=0),
             "one process per transient": dict(values=[], transients=0, seconds=0.0, wall=0.0, processes=0)}
    work = []
    for number, (state, rows) in enumerate(decks):
        name = f"state{number}"
        work.append(("in session", in_session, name, rows))
        work.append(("one process per transient", per_transient, name, rows))
    with ThreadPoolExecutor(max_workers=len(work)) as threads:
        futures = [(way, threads.submit(function, cell, corner, name, rows, tmax, load, root))
                   for way, function, name, rows in work]
        for way, future in futures:
            totals = future.result()
            for key in ("transients", "seconds", "wall", "processes"):
                found[way][key] += totals[key]
            found[way]["values"] += totals["values"]
    searches = sum(len(rows) for _, rows in decks)
    note = (f"- `python bench/constraint_sessions.py --report reports/benchmark.md` at commit {study.commit()}, "
            f"{runner.ngspice_version().split(' :')[0]}, no random draw, {len(work)} processes at a time on "
            f"{len(os.sched_getaffinity(0))} cores.")
    text = report(found, searches, note)
    print(text)
    if options.report:
        options.report.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
