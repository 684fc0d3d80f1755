import json
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, corners, measure, record, runner
from .checks import gates, libparse
from .spiceout import RunError

ROOT = runner.ROOT
BUILD = runner.BUILD
TIMESTEP = ROOT / "decks" / "timestep.toml"
PENDING = ROOT / "signoff" / "pending"
DEFAULT_CORNER = "tt_025C_1v80"
DEFAULT_CELLS = tuple(name for name, cell in cells.CELLS.items() if cell.library == "ulv")
LIBRARIES = ("ulv", "kitref")
NS = 1e9


def commit(own=()):
    """HEAD, marked where a tracked file differs from it or where one of the stage's own files is not in it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
        if own and not dirty:
            dirty = subprocess.run(["git", "status", "--porcelain", "--", *own], cwd=ROOT, capture_output=True,
                                   text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit"
    return head + ("+changes" if dirty else "")


def run_provenance(command, own):
    """The command, commit, seed, workers and cores of a stage run with its own command line."""
    return dict(command=command, commit=commit(own), seed="no random draw",
                jobs=os.environ.get("IFCLOCKSTUDY_JOBS", str(len(os.sched_getaffinity(0)))),
                cores=",".join(str(c) for c in sorted(os.sched_getaffinity(0))))


def provenance(stage, corner, cell_names):
    return dict(command=f"python -m ifclockstudy {stage} --corner {corner} --cells {' '.join(cell_names)}",
                commit=commit(), seed="none, no random draw",
                jobs=os.environ.get("IFCLOCKSTUDY_JOBS", str(len(os.sched_getaffinity(0)))))


def folder(kind, corner):
    path = BUILD / kind / corner
    path.mkdir(parents=True, exist_ok=True)
    return path


def load_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RunError(f"{path} is missing: run the stage that writes it first") from None
    except json.JSONDecodeError as error:
        raise RunError(f"{path} is not valid JSON: {error}") from None


def current(path, cell):
    """A stage result, refused when its cell's netlist has changed since it was made."""
    data = load_json(path)
    if data.get("netlist") != runner.netlist_digest(cell.path):
        raise RunError(f"{runner.shown(path)} was made from another version of {runner.shown(cell.path)}: "
                       "run characterise and check again")
    return data


def save_json(path, data):
    write_whole(path, json.dumps(data, indent=1, sort_keys=True) + "\n")


def write_whole(path, text):
    """Writes beside the target and renames, so a stopped run leaves the old file or the new one."""
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def steps(corner):
    """Maximum time step of each deck kind at the corner, from the halving test."""
    if not TIMESTEP.is_file():
        raise RunError(f"{TIMESTEP} is missing: run python -m ifclockstudy timestep first")
    table = tomllib.loads(TIMESTEP.read_text())
    if corner not in table:
        raise RunError(f"{TIMESTEP} has no step for {corner}: run the halving test at that corner")
    found = table[corner]
    for kind in ("delay", "constraint", "power"):
        if not isinstance(found.get(kind), float) or found[kind] <= 0:
            raise RunError(f"{TIMESTEP}: no valid {kind} step for {corner}")
    return found


def each_cell(function, cell_names, done):
    """Runs function on every cell at once, one thread each; the first failure stops all other decks and is
    raised, rather than the stops it caused."""
    failures = []

    def guarded(name):
        try:
            function(name)
        except Exception as error:
            failures.append(error)
            runner.stop()
            raise
        print(done.format(name), flush=True)

    with ThreadPoolExecutor(max_workers=len(cell_names)) as threads:
        for future in [threads.submit(guarded, name) for name in cell_names]:
            future.exception()
    if failures:
        raise next((f for f in failures if not isinstance(f, runner.Interrupted)), failures[0])


# INPUTS

def preflight(corner_name, cell_names):
    """Everything a stage will read before its first deck runs, each missing part named in one line."""
    corners.parse(corner_name)
    corners.model_library()
    for name in cell_names:
        cell = cells.get(name)
        if not cell.path.is_file():
            where = runner.shown(cell.path)
            if cell.library == "kitref":
                raise RunError(f"{where}: netlist of {name} is missing; run `make build/extracted/done`, which "
                               "extracts the kit cells with signoff")
            raise RunError(f"{where}: netlist of {name} is missing; draw it there or check the cell name")
        try:
            cell.ports()
        except ValueError as error:
            raise RunError(str(error)) from None


# CHARACTERISE

def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such Liberty file; give a committed library such as "
                       "libs/tt_025C_1v80/ulv_sdff.lib")
    try:
        return libparse.timing_tables(libparse.parse(path.read_text()))
    except libparse.LibertyError as error:
        raise RunError(f"{path}: {error}") from None


def committed_constraints(cell_name, corner_name, paths, pending=PENDING):
    """Setup and hold tables read back from committed Liberty, in seconds, for a run that does not rebuild them.

    A table that the Liberty lacks fails the run, unless signoff/pending lists it as left out."""
    found = {}
    for path in paths:
        found.update(read_liberty(path))
    listed = {key for key, _ in read_pending(pending)}
    tables = {}
    lacking = []
    for spec, key, state, status in arc_status(cell_name, corner_name, found, listed):
        if status == "listed":
            print(f"not in the committed Liberty and listed as left out: {'/'.join(key)}")
            continue
        if status != "written":
            lacking.append("/".join(key))
            continue
        table = found[key]
        name = measure.spec_name(spec) + (f"_{measure.state_label(state)}" if state else "")
        tables[name] = dict(
            pin=spec["pin"], kind=spec["kind"], edge=spec["edge"], states=[state] if state else spec["states"],
            index_1=[x / NS for x in table["index_1"]], index_2=[y / NS for y in table["index_2"]],
            values=[[v / NS for v in row] for row in table["values"]], source="committed Liberty")
        if state:
            tables[name]["when"] = measure.when(state)
    if lacking:
        shown = ", ".join(lacking[:3]) + (f" and {len(lacking) - 3} more" if len(lacking) > 3 else "")
        raise RunError(f"{' '.join(map(str, paths))} lacks {shown}: give the Liberty that holds {cell_name}, "
                       f"or list each table left out in {runner.shown(pending)}")
    return tables


def arc_status(cell_name, corner_name, written, listed):
    """Each setup and hold arc that the cell's function implies, with whether the Liberty holds it, the
    pending list names it as left out, both or neither. An arc counts one per side state, each under its
    when condition, once any of its conditional tables is written or listed.

    Yields (spec, key, state, status), state being None for a table over all side states."""
    cell = cells.get(cell_name)
    for spec in measure.constraint_specs(cell):
        key = (cell_name, spec["pin"], cell.clock, f"{spec['kind']}_rising", f"{spec['edge']}_constraint")
        split = [(key + (measure.when(state),), state) for state in spec["states"]] if len(spec["states"]) > 1 else []
        if any(k in written or left_out_key(dict(key=list(k)), corner_name) in listed for k, _ in split):
            arcs = split
            if key in written:
                yield spec, key, None, "written whole and by side state"
        else:
            arcs = [(key, None)]
        for k, state in arcs:
            is_written, is_listed = k in written, left_out_key(dict(key=list(k)), corner_name) in listed
            status = {(True, False): "written", (False, True): "listed", (True, True): "written and listed",
                      (False, False): "neither written nor listed"}[(is_written, is_listed)]
            yield spec, k, state, status


def split_arcs(committed, rebuild):
    """The (pin, kind) of each arc that the committed tables kept out of the rebuild split by side state, so that
    a rebuilt edge of the same arc is split with it."""
    return {(table["pin"], table["kind"]) for table in committed.values()
            if table.get("when") and measure.spec_name(table) not in rebuild}


def characterise(corner_name, cell_names, constraints_from=None, rebuild=()):
    if rebuild and not constraints_from:
        raise RunError("--rebuild names tables to search among those read with --constraints-from; give both")
    sequential = [cells.get(name) for name in cell_names if cells.get(name).sequential]
    known = {measure.spec_name(spec) for cell in sequential for spec in measure.constraint_specs(cell)}
    unknown = sorted(set(rebuild) - known)
    if unknown:
        raise RunError(f"no such setup or hold table to rebuild: {', '.join(unknown)}; tables are named as "
                       f"PIN_KIND_EDGE, such as D_setup_rise")
    preflight(corner_name, cell_names)
    corner = corners.parse(corner_name)
    tmax = steps(corner_name)
    library = library_of(cell_names)
    committed = {name: committed_constraints(name, corner_name, constraints_from)
                 for name in cell_names if constraints_from and cells.get(name).sequential}
    out = folder("measure", corner_name)
    index = measure.prerun(list(library_cells(library)), corner, tmax["delay"])
    save_json(out / f"index_{library}.json", index)

    def one(name):
        cell = cells.get(name)
        netlist = runner.netlist_digest(cell.path)
        started = time.monotonic()
        delay = measure.delay_tables(cell, corner, index, tmax["delay"])
        constraints = pulse = None
        if name in committed:
            loads = measure.loads_of(index, name)
            constraints = dict(tables=committed[name], load=loads[len(loads) // 2])
            if rebuild:
                built = measure.constraint_tables(cell, corner, index, tmax["constraint"], only=rebuild,
                                                  split=split_arcs(constraints["tables"], rebuild))
                # A rebuilt arc may come out whole where the committed one was split by side state, or the
                # other way round, so the committed tables of each rebuilt arc go first.
                constraints["tables"] = {key: table for key, table in constraints["tables"].items()
                                         if f"{table['pin']}_{table['kind']}_{table['edge']}" not in rebuild}
                constraints["tables"].update(built["tables"])
        elif cell.sequential:
            constraints = measure.constraint_tables(cell, corner, index, tmax["constraint"])
        # The kit cells are run for what the kit's tables can judge; their pulse widths are not searched.
        if cell.sequential and cell.library == "ulv":
            pulse = measure.pulse_tables(cell, corner, index, tmax["constraint"])
        power = measure.power_tables(cell, corner, index, tmax["power"])
        result = dict(provenance=provenance("characterise", corner_name, [name]), netlist=netlist, index=index,
                      delay=delay,
                      constraints=constraints, pulse=pulse, power=power,
                      record=record.build(name, corner_name, index, delay, constraints, pulse, power),
                      seconds=round(time.monotonic() - started, 1))
        save_json(out / f"{name}.json", result)
        return name

    each_cell(one, cell_names, f"characterised {{}} at {corner_name}")


def library_cells(library):
    """Every cell of one library, whose outputs the slew index must span."""
    return tuple(name for name, cell in cells.CELLS.items() if cell.library == library)


def library_of(cell_names):
    found = {cells.get(name).library for name in cell_names}
    if len(found) != 1:
        raise RunError(f"cells of more than one library in one run: {sorted(cell_names)}")
    return found.pop()


# CHECK

def check(corner_name, cell_names):
    preflight(corner_name, cell_names)
    corner = corners.parse(corner_name)
    tmax = steps(corner_name)
    source = BUILD / "measure" / corner_name
    out = folder("check", corner_name)

    def one(name):
        cell = cells.get(name)
        measured = current(source / f"{name}.json", cell)
        index = measured["index"]
        points = gates.unseen_points(measured["delay"].get("slews", index["slews"]), measure.loads_of(index, name))
        direct = measure.direct_delays(cell, corner, index, tmax["delay"], measured["delay"]["side_states"], points)
        unseen = dict(points=[[x * NS, y * 1e12] for x, y in points],
                      simulated={table: [d[table] * NS for d in direct] for table in gates.DELAY_TABLES})
        requests = {}
        constraint_tables = (measured["constraints"] or {}).get("tables", {})
        for name_, table in constraint_tables.items():
            spec = dict(pin=table["pin"], kind=table["kind"], edge=table["edge"], states=table["states"])
            requests[f"direct_{name_}"] = (spec, gates.constraint_points(table["index_1"], table["index_2"]))
        load = (measured["constraints"] or {}).get("load")
        values = measure.direct_constraints(cell, corner, load, tmax["constraint"], requests, index["guess"],
                                            measure.estimator(index, name)(load)) if requests else {}
        found = {}
        for name_, table in constraint_tables.items():
            where = requests[f"direct_{name_}"][1]
            points = [[x * NS, y * NS] for x, y in where]
            simulated = [v * NS for v in values[f"direct_{name_}"]]
            # The midpoint runs of the table method are direct searches too, so the gate judges them as well.
            for x, y, value in table.get("midpoints", []):
                points.append([x * NS, y * NS])
                simulated.append(value * NS)
            found[name_] = dict(pin=table["pin"], timing_type=f"{table['kind']}_rising",
                                table=f"{table['edge']}_constraint", points=points, simulated=simulated,
                                direct=len(where))
            if table.get("when"):
                found[name_]["when"] = table["when"]
        result = dict(provenance=provenance("check", corner_name, [name]), netlist=measured["netlist"],
                      unseen=unseen, constraints=found)
        save_json(out / f"{name}.json", result)
        return name

    each_cell(one, cell_names, f"checked {{}} at {corner_name}")


# JUDGE

def judgements(cell_name, tables, direct):
    """Every gate result for one cell's tables, keyed like libparse.timing_tables."""
    rows = []
    cell = cells.get(cell_name)
    kind = "rising_edge" if cell.sequential else "combinational"
    for table_name in gates.DELAY_TABLES:
        key = (cell_name, cell.outputs[0], measure.related(cell), kind, table_name)
        if key in tables:
            points = [tuple(p) for p in direct["unseen"]["points"]]
            verdict = gates.judge(tables[key], points, direct["unseen"]["simulated"][table_name],
                                  gates.DELAY_RELATIVE, gates.DELAY_ABSOLUTE)
            rows.append(dict(gate="unseen points", key=key, **verdict))
    for entry in direct.get("constraints", {}).values():
        key = arc_key(cell_name, entry["pin"], "CLK", entry["timing_type"], entry["table"], entry.get("when"))
        if key in tables:
            verdict = gates.judge(tables[key], [tuple(p) for p in entry["points"]], entry["simulated"], 0.0,
                                  gates.CONSTRAINT_ABSOLUTE)
            rows.append(dict(gate="constraints", key=key, **verdict))
    return rows


def arc_key(cell, pin, related, kind, table, when=None):
    """A timing table's key as libparse.timing_tables gives it, with the when condition last where there is one."""
    return (cell, pin, related, kind, table) + ((when,) if when else ())


def record_tables(rec):
    found = {}
    for timing in rec["timing"]:
        for name, table in timing["tables"].items():
            found[arc_key(rec["cell"], timing["pin"], timing["related_pin"], timing["timing_type"], name,
                          timing.get("when"))] = table
    return found


JUDGED_TYPES = ("rising_edge", "combinational", "setup_rising", "hold_rising")


def judged_keys(rec):
    return {key for key in record_tables(rec) if key[3] in JUDGED_TYPES}


# LIBERTY

def built(corner_name, name):
    return all((BUILD / kind / corner_name / f"{name}.json").is_file() for kind in ("measure", "check"))


def liberty(corner_name, cell_names):
    """Writes each variant of the given cells with every cell of it built so far, and merges the left-out list
    by cell, so that cells run one at a time keep each other's entries."""
    from . import liberty as writer
    out = folder("lib", corner_name)
    library = library_of(cell_names)
    touched = {cells.get(name).variant for name in cell_names}
    names = list(cell_names) + [name for name, cell in cells.CELLS.items()
                                if cell.variant in touched and name not in cell_names and built(corner_name, name)]
    variants = {}
    left_out = []
    for name in names:
        measured = current(BUILD / "measure" / corner_name / f"{name}.json", cells.get(name))
        rec = measured["record"]
        direct = current(BUILD / "check" / corner_name / f"{name}.json", cells.get(name))
        tables = record_tables(rec)
        missing = judged_keys(rec) - {tuple(r["key"]) for r in judgements(name, tables, direct)}
        if missing:
            raise RunError(f"{name}: tables with no direct runs to judge them: {sorted(missing)}")
        dropped = [dict(key=list(row["key"]), gate=row["gate"], error=row["worst"]["error"],
                        limit=row["worst"]["limit"]) for row in judgements(name, tables, direct) if not row["passed"]]
        dropped += unwritten(name, measured.get("constraints"), {tuple(row["key"]) for row in dropped})
        for row in dropped:
            _, pin, related, kind, table = row["key"][:5]
            condition = row["key"][5] if len(row["key"]) > 5 else None
            left_out.append(row)
            for timing in rec["timing"]:
                if (timing["pin"], timing["related_pin"], timing["timing_type"], timing.get("when")) == \
                        (pin, related, kind, condition):
                    timing["tables"].pop(table, None)
        rec["timing"] = [t for t in rec["timing"] if t["tables"]]
        left_out += unconditional_beside_conditional(rec, judgements(name, tables, direct))
        variants.setdefault(cells.get(name).variant, []).append(rec)
    for variant, records in variants.items():
        path = out / f"{library}_{variant}.lib"
        write_whole(path, writer.render_library(records, variant, corner_name, prefix=library))
        print(f"wrote {runner.shown(path)} with {', '.join(r['cell'] for r in records)}")

    # LEFT-OUT LIST
    listing = out / f"left_out_{library}.json"
    earlier = load_json(listing) if listing.is_file() else []
    kept = [row for row in earlier if row["key"][0] not in names]
    save_json(listing, sorted(kept + left_out, key=lambda row: row["key"]))
    for row in left_out:
        detail = f" ({row['detail']})" if row.get("detail") else ""
        print(f"left out {'/'.join(row['key'])}: {row['gate']} error {row['error']:.4g} ns, bound {row['limit']:.4g} ns"
              f"{detail}")


def unconditional_beside_conditional(rec, verdicts):
    """Takes out every setup or hold table written without a when where the same pin and timing type also has
    tables with one, and returns their left-out rows. OpenSTA 3.1.0 then drops the unconditional check, so the
    timed-path gate finds a check in the Liberty that OpenSTA does not report."""
    groups = {}
    for timing in rec["timing"]:
        if timing["timing_type"] in ("setup_rising", "hold_rising"):
            groups.setdefault((timing["pin"], timing["related_pin"], timing["timing_type"]), []).append(timing)
    worst = {tuple(row["key"]): row["worst"] for row in verdicts}
    rows = []
    for (pin, related, kind), timings in groups.items():
        if not any(t.get("when") for t in timings):
            continue
        for timing in timings:
            if timing.get("when"):
                continue
            for table in list(timing["tables"]):
                key = arc_key(rec["cell"], pin, related, kind, table)
                found = worst.get(key)
                if found is None:
                    raise RunError(f"{'/'.join(key)}: no gate result for a table taken out beside conditional ones")
                rows.append(dict(key=list(key), gate="unconditional beside conditional", error=found["error"],
                                 limit=found["limit"],
                                 detail="written without a when beside tables of the same pin and timing type "
                                        "that have one, which OpenSTA 3.1.0 does not time; its gate passed"))
                timing["tables"].pop(table)
    rec["timing"] = [t for t in rec["timing"] if t["tables"]]
    return rows


def unwritten(cell_name, constraints, already):
    """Built setup and hold tables that the write rule keeps out of the Liberty, in ns like the gates.

    Tables read back from committed Liberty carry no midpoint rounds and were judged when they were built."""
    rows = []
    cell = cells.get(cell_name)
    for table in (constraints or {}).get("tables", {}).values():
        if table.get("source") == "committed Liberty":
            continue
        try:
            passed, worst = measure.write_rule(table)
        except ValueError as error:
            raise RunError(f"{cell_name}: {error}") from None
        key = arc_key(cell_name, table["pin"], cell.clock, f"{table['kind']}_rising", f"{table['edge']}_constraint",
                      table.get("when"))
        if not passed and key not in already:
            rows.append(dict(key=list(key), gate="write rule", error=worst * NS, limit=measure.MIDPOINT_BOUND * NS,
                             detail=measure.growth.describe(table)))
    return rows


def judge(corner_name, cell_names, report_folder, pending=None):
    """Judges the written Liberty, not the records, so a written entry that misses fails here."""
    lib_folder = BUILD / "lib" / corner_name
    tables = {}
    paths = sorted(lib_folder.glob(f"{library_of(cell_names)}_*.lib"))
    if not paths:
        raise RunError(f"no Liberty in {lib_folder}")
    for path in paths:
        try:
            library = libparse.parse(path.read_text())
            tables.update(libparse.timing_tables(library))
        except libparse.LibertyError as error:
            raise RunError(f"{path}: {error}") from None
    rows = []
    for name in cell_names:
        direct = current(BUILD / "check" / corner_name / f"{name}.json", cells.get(name))
        written = {k: v for k, v in tables.items() if k[0] == name}
        if not written:
            raise RunError(f"{name} is not in the Liberty of {corner_name}")
        judged = judgements(name, written, direct)
        unjudged = {key for key in written if key[3] in JUDGED_TYPES} - {tuple(r["key"]) for r in judged}
        if unjudged:
            raise RunError(f"written tables with no direct runs: {sorted(unjudged)}")
        rows += judged
    left_out = load_json(lib_folder / f"left_out_{library_of(cell_names)}.json")
    report_folder.mkdir(parents=True, exist_ok=True)
    write_reports(corner_name, cell_names, rows, left_out, report_folder)
    failed = [r for r in rows if not r["passed"]]
    for row in failed:
        print(f"FAIL written {'/'.join(row['key'])}: {row['gate']} error {row['worst']['error']:.4g} ns, "
              f"bound {row['worst']['limit']:.4g} ns")
    print(f"judged {len(rows)} written tables at {corner_name}: {len(failed)} missed, "
          f"{len(left_out)} left out")
    accounted = account_cells(corner_name, [n for n in cell_names if cells.get(n).sequential], tables,
                              pending or PENDING)
    judged = sum(1 for row in rows if row["gate"] == "constraints")
    print(f"constraint arcs at {corner_name}: {judged} judged, {accounted['listed']} listed")
    return not failed and accounted["ok"]


# ARC ACCOUNTING

def account_cells(corner_name, cell_names, written, pending=PENDING):
    """Counts each cell's expected constraint arcs as written or listed, and prints every arc that is both or
    neither, or that stands both whole and by side state."""
    listed = {key for key, _ in read_pending(pending)}
    found = dict(written=0, listed=0, ok=True, keys=set())
    for name in cell_names:
        for _, key, _, status in arc_status(name, corner_name, written, listed):
            found["keys"].add(left_out_key(dict(key=list(key)), corner_name))
            if status in ("written", "listed"):
                found[status] += 1
            else:
                print(f"FAIL constraint arc {'/'.join(key)} at {corner_name}: {status}")
                found["ok"] = False
    return found


def account(folders=None, pending=PENDING):
    """Accounts for the constraint arcs of every cell in each corner folder of the given Liberty folders, and
    fails on a left-out row for such a cell and corner that names no expected arc."""
    if folders is None:
        folders = [ROOT / "libs"] + [BUILD / "lib"] * (BUILD / "lib").is_dir()
        if len(folders) == 1:
            print(f"{runner.shown(BUILD / 'lib')} is not built, so only the committed Liberty is accounted for")
    folders = [Path(f) for f in folders]
    listed = {key for key, _ in read_pending(pending)}
    ok, covered, known = True, set(), set()
    for folder in folders:
        if not folder.is_dir():
            raise RunError(f"{folder}: no such Liberty folder")
        for corner_folder in sorted(p for p in folder.iterdir() if p.is_dir()):
            written = {}
            for path in sorted(corner_folder.glob("*.lib")):
                written.update(read_liberty(path))
            names = sorted({key[0] for key in written if cells.get(key[0]).sequential})
            found = account_cells(corner_folder.name, names, written, pending)
            ok &= found["ok"]
            known |= found["keys"]
            covered |= {f"{name}/{corner_folder.name}/" for name in names}
            print(f"{runner.shown(corner_folder)}: constraint arcs of {len(names)} cells, {found['written']} written, "
                  f"{found['listed']} listed")
    for key in sorted(listed):
        item = key.removeprefix("own:left_out:")
        if item != key and any(item.startswith(c) for c in covered) and key not in known \
                and ("/setup_rising/" in item or "/hold_rising/" in item):
            print(f"FAIL {key} names no constraint arc that its cell's function implies")
            ok = False
    return ok


def write_reports(corner_name, cell_names, rows, left_out, report_folder):
    check_runs = {name: load_json(BUILD / "check" / corner_name / f"{name}.json")["provenance"]
                  for name in cell_names}
    for gate, file_name, title, unit_note in (
            ("unseen points", "unseen_points", "Unseen points", "the larger of 5% and 2 ps"),
            ("constraints", "constraints", "Constraint tables against direct searches", "3 ps")):
        if not any(row["gate"] == gate for row in rows):
            continue
        library = library_of(cell_names)
        if library != "ulv":
            file_name, title = f"{library}_{file_name}", f"{title}, {library}"
        lines = [f"# {title} at {corner_name}", ""]
        if gate == "unseen points":
            lines.append("Each written delay and transition table is judged against direct ngspice runs at points "
                         "that no index holds, 12 spread over every interval and the middle of every slew interval "
                         f"in the lightest and the heaviest load interval. The bound is {unit_note}.")
        else:
            lines.append("Each written setup and hold table is judged against fresh searches at two grid points and "
                         "two points off the grid, and against the table method's own searches at the centre and the "
                         "edge midpoints of every cell of the final grid, where the table method ran. The bound is "
                         f"{unit_note}.")
        lines += ["", "| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            if row["gate"] != gate:
                continue
            cell, pin, related, kind, table = row["key"][:5]
            condition = row["key"][5] if len(row["key"]) > 5 else "any"
            top = row["worst"]
            lines.append(f"| {cell} | {pin} | {related} | {kind} | {table} | {condition} | {len(row['points'])} | "
                         f"{top['error'] * 1000:.2f} | {top['x']:.4g}, {top['y']:.4g} | {top['limit'] * 1000:.2f} | "
                         f"{'pass' if row['passed'] else 'MISS'} |")
        dropped = [r for r in left_out if r["gate"] == gate or (gate == "constraints" and r["gate"] == "write rule")]
        lines += ["", "## Left out of the Liberty", ""]
        if dropped:
            lines += ["| entry | rule | worst error (ps) | bound (ps) |", "|---|---|---|---|"]
            lines += [f"| {'/'.join(r['key'])} | {'worst final midpoint' if r['gate'] == 'write rule' else 'gate'} | "
                      f"{r['error'] * 1000:.2f} | {r['limit'] * 1000:.2f} |" for r in dropped]
        else:
            lines.append("None.")
        lines += ["", "## Runs", ""]
        for name, run in check_runs.items():
            lines.append(f"- {name}: `{run['command']}` at commit {run['commit']}, seed {run['seed']}.")
        lines.append(f"- Judged by `python -m ifclockstudy judge --corner {corner_name}` on the written Liberty.")
        lines.append("- The runner takes a run folder's figures again only where a hash of all the run read (deck, "
                     "netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a "
                     "later commit repeats only the decks whose inputs changed.")
        (report_folder / f"{file_name}_{corner_name}.md").write_text("\n".join(lines) + "\n")


# PENDING

# Rows that would hide a missed accuracy gate; such a gate must fail instead of standing on the list.
ACCURACY_KEYS = (":reference", "own:unseen", "own:constraints", "own:judged")


def read_pending(path=PENDING):
    if not Path(path).is_file():
        raise RunError(f"{path} is missing")
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise RunError(f"{path}:{number}: a row needs a key and a reason")
        if parts[0].count(":") < 1:
            raise RunError(f"{path}:{number}: not a key: {parts[0]!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def left_out_key(row, corner):
    cell, pin, related, kind, table = row["key"][:5]
    condition = "".join(f"/{c}" for c in row["key"][5:])
    return f"own:left_out:{cell}/{corner}/{pin}/{related}/{kind}/{table}{condition}"


def pending_check(corner_name=None, path=PENDING, lib_root=None):
    rows = read_pending(path)
    print(f"signoff/pending holds {len(rows)} rows:")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    ok = True
    for key, _ in rows:
        if any(mark in key for mark in ACCURACY_KEYS):
            print(f"FAIL an accuracy check stands on the pending list: {key}")
            ok = False
    keys = {key for key, _ in rows}
    lib_root = Path(lib_root or BUILD / "lib")
    for left in sorted(lib_root.glob("*/left_out_*.json")):
        corner = left.parent.name
        for row in load_json(left):
            key = left_out_key(row, corner)
            if key not in keys:
                print(f"FAIL left out of the Liberty but not on the pending list: {key} "
                      f"(error {row['error'] * 1000:.2f} ps)")
                ok = False
    return ok


# TIMES

def core_times(path=None):
    """Core-seconds per stage and cell from the runner's log; reused decks count zero."""
    path = Path(path or BUILD / "run" / "times.tsv")
    if not path.is_file():
        raise RunError(f"{path} is missing")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 5:
            raise RunError(f"{path}:{number}: not a time row")
        stage, cell, corner, _, seconds = fields
        entry = totals.setdefault((corner, cell, stage), [0, 0.0])
        entry[0] += 1
        entry[1] += float(seconds)
    return totals


def print_times():
    totals = core_times()
    print("| corner | cell | stage | decks | core-seconds |")
    print("|---|---|---|---|---|")
    for (corner, cell, stage), (decks, seconds) in sorted(totals.items()):
        print(f"| {corner} | {cell} | {stage} | {decks} | {seconds:.0f} |")


# KIT REFERENCE REPORT

DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kitref_report(signoff_folder, run_note, out_path):
    """Median and worst error against the kit's tables, from signoff's reference tables."""
    import csv
    import statistics
    files = sorted(Path(signoff_folder).glob("models/reference.*.csv"))
    if not files:
        raise RunError(f"no reference tables in {signoff_folder}/models")
    figures = {}
    report = Path(signoff_folder) / "report.json"
    if report.is_file():
        figures = load_json(report).get("figures", {})
    lines = ["# Kit reference library against the kit's tables", "",
             "Our characteriser ran on sky130_fd_sc_hd__dfxtp_1, __sdfxtp_1, __clkbuf_1 and __clkbuf_8, extracted "
             "from the kit's layout with C-only parasitics. Signoff's reference check compares each entry of our "
             "Liberty with the kit's table at the same point. Errors are ours less the kit's, over the kit's. The "
             "bound on the median of the delays and transitions is 10% at each corner.", ""]
    summary = ["| corner | entries | median of the absolute error (%) | worst (%) | cell furthest off | its median (%) |",
               "|---|---|---|---|---|---|"]
    detail = ["| corner | arc kind | entries | median error (%) | median of the absolute error (%) | worst (%) |",
              "|---|---|---|---|---|---|"]
    constraint = ["| corner | timing_type | table | entries | median error (ps) | median of the absolute error (ps) | "
                  "median of the absolute error (%) | worst (ps) |", "|---|---|---|---|---|---|---|---|"]
    for path in files:
        corner = path.name.split(".")[1]
        rows = list(csv.DictReader(path.open()))
        if not rows:
            raise RunError(f"{path} holds no entries")
        errors, constraints = [], {}
        for number, row in enumerate(rows, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
                kind, table = row["timing_type"], row["table"]
            except (KeyError, TypeError, ValueError):
                raise RunError(f"{path}:{number}: not a reference row") from None
            if table in DELAY_KINDS:
                errors.append((row["cell"], table, 100 * (own - kit) / kit))
            elif table.endswith("_constraint") and kind.startswith(("setup_", "hold_")):
                # A kit hold of exactly zero has no relative error, and counts in ps only.
                share = 100 * abs(own - kit) / abs(kit) if kit else None
                constraints.setdefault((kind, table), []).append((own - kit, share))
            else:
                raise RunError(f"{path}:{number}: unknown table {kind} {table}")
        if errors:
            absolute = [abs(e) for _, _, e in errors]
            by_cell = {}
            for cell, _, error in errors:
                by_cell.setdefault(cell, []).append(abs(error))
            furthest = max(by_cell, key=lambda c: statistics.median(by_cell[c]))
            summary.append(f"| {corner} | {len(errors)} | {statistics.median(absolute):.1f} | {max(absolute):.1f} | "
                           f"{furthest} | {statistics.median(by_cell[furthest]):.1f} |")
        for kind in DELAY_KINDS:
            chosen = [e for _, table, e in errors if table == kind]
            if chosen:
                detail.append(f"| {corner} | {kind} | {len(chosen)} | {statistics.median(chosen):.1f} | "
                              f"{statistics.median(abs(e) for e in chosen):.1f} | {max(abs(e) for e in chosen):.1f} |")
        for (kind, table), found in sorted(constraints.items()):
            gaps = [g for g, _ in found]
            shares = [p for _, p in found if p is not None]
            constraint.append(f"| {corner} | {kind} | {table} | {len(found)} | {statistics.median(gaps):.2f} | "
                              f"{statistics.median(abs(g) for g in gaps):.2f} | "
                              f"{f'{statistics.median(shares):.1f}' if shares else 'none'} | "
                              f"{max(abs(g) for g in gaps):.2f} |")
    lines += ["## Delays and transitions", ""] + summary + ["", "### By arc kind", ""] + detail
    lines += ["", "## Constraints", ""]
    if len(constraint) > 2:
        lines += ["The kit's setup and hold may be defined otherwise than ours (10% CLK-to-Q push-out, and the larger "
                  "value over the side states), so these medians are figures, not a gate.", ""] + constraint
        named = sorted(key for key in figures if key.endswith("_constraints_pct"))
        if named:
            lines += [""] + [f"Signoff's figure {key} is {figures[key]:.1f}." for key in named]
    else:
        lines.append("Our kit Liberty holds no setup or hold table, so no constraint median is given.")
    lines += ["", "## Runs", "", run_note, ""]
    Path(out_path).write_text("\n".join(lines))
    print(f"wrote {out_path}")
