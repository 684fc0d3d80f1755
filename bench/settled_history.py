import argparse
import json
import re
import sys
from pathlib import Path

from ifclockstudy import cells, corners, measure, runner, study
from ifclockstudy.growth import MIDPOINT_BOUND
from ifclockstudy.spiceout import RunError
from ifclockstudy.tables import interpolate2

NS = 1e-9
# A clamped search climbs in steps that bisection closes to the 0.25 ps resolution, so a table is short at a
# point only where the cell needs at least one step more than that.
SHORT = 1.5 * measure.TOLERANCE
KINDS = {"setup_rising": "setup", "hold_rising": "hold"}


def state_of(when, cell, pin):
    """Levels of the side pins that a when condition names, or every state of the pin for a table without one."""
    if not when:
        return measure.constraint_states(cell, pin)
    levels = {}
    for term in when.split("&"):
        name = term.lstrip("!")
        if not re.fullmatch(r"[A-Z]+", name):
            raise RunError(f"{cell.name}: cannot read the when condition {when}")
        levels[name] = 0 if term.startswith("!") else 1
    return [levels]


def points_of(table):
    """Every grid point and every cell centre, with the table's value there."""
    index_1, index_2, values = table["index_1"], table["index_2"], table["values"]
    found = [(x, y, values[i][j], True) for i, x in enumerate(index_1) for j, y in enumerate(index_2)]
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            x, y = (index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2
            found.append((x, y, interpolate2(index_1, index_2, values, x, y), False))
    return found


def verdict(misses):
    """Grid and centre figures of one table and state from (miss, related slew, constrained slew, on grid)."""
    found = {}
    for label, on in (("grid", True), ("centre", False)):
        chosen = [m for m in misses if m[3] == on]
        if not chosen:
            raise RunError(f"no {label} point was searched")
        worst = max(chosen, key=lambda m: m[0])
        found[label] = dict(points=len(chosen), short=sum(m[0] > SHORT for m in chosen), worst_ps=worst[0] * 1e12,
                            at_ns=[worst[1] / NS, worst[2] / NS])
    found["rebuild"] = found["grid"]["short"] > 0 or found["centre"]["worst_ps"] > MIDPOINT_BOUND * 1e12
    return found


def screen(liberty, corner_name):
    corner = corners.parse(corner_name)
    tmax = study.steps(corner_name)
    tables = study.read_liberty(liberty)
    by_cell = {}
    for key, table in tables.items():
        if key[3] in KINDS:
            by_cell.setdefault(key[0], []).append((key, table))
    outcome = []
    for cell_name, found in sorted(by_cell.items()):
        cell = cells.get(cell_name)
        index = measure.prerun(list(study.library_cells(cell.library)), corner, tmax["delay"])
        loads = measure.loads_of(index, cell.name)
        load = loads[len(loads) // 2]
        guess = index["guess"]
        delay = measure.estimator(index, cell.name)(load)
        jobs, described = [], []
        for key, table in sorted(found):
            _, pin, _, timing_type, name = key[:5]
            when = key[5] if len(key) > 5 else None
            kind, edge = KINDS[timing_type], name.split("_")[0]
            for s, levels in enumerate(state_of(when, cell, pin)):
                rows = []
                for x, y, value, _ in points_of(table):
                    row = measure.search(cell, corner.vdd, pin, kind, edge, levels, x * NS, y * NS,
                                         value * NS - measure.BRACKET, measure.BRACKET, guess, chain=0,
                                         delay=delay, history="settled")
                    row.update(xmin=value * NS, clamp=1)
                    rows.append(row)
                deck = f"{pin}_{kind}_{edge}_{when or 'whole'}_s{s}".replace("&", "_").replace("!", "n")
                jobs.append((deck, rows))
                described.append((deck, key, levels, [grid for *_, grid in points_of(table)]))
        results = measure.run_searches("settled", cell, corner, jobs, tmax["constraint"], load)
        for (deck, rows), (_, key, levels, grid) in zip(jobs, described):
            misses = [(r["value"] - row["xmin"], row["related_slew"], row["constrained_slew"], on_grid)
                      for row, r, on_grid in zip(rows, results[deck], grid)]
            outcome.append(dict(cell=cell_name, pin=key[1], timing_type=key[3], table=key[4],
                                when=key[5] if len(key) > 5 else "", levels=levels, **verdict(misses)))
    return outcome


def write_report(rows, path, run_note):
    lines = ["# Setup and hold from the settled start", "",
             "Each committed setup and hold table was searched again at every grid point and cell centre from the "
             "settled start, with the pin at its pre-capture level from the operating point, starting at the "
             "table's value and taking it where the cell passes there. A point is short where the cell needs at least "
             f"one search step more than the {measure.TOLERANCE * 1e12:.2f} ps resolution above the table. A table is "
             "grown again where a grid point is short or a centre needs more than the "
             f"{MIDPOINT_BOUND * 1e12:.1f} ps write rule above the table.", "",
             f"Run: {run_note}", "",
             "| cell | pin | timing type | table | when | side state | grid points short | worst (ps) | at (ns) "
             "| centres short | worst (ps) | at (ns) | needs growing again |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        state = "&".join(f"{'' if v else '!'}{k}" for k, v in r["levels"].items())
        cells_ = []
        for label in ("grid", "centre"):
            part = r[label]
            cells_.append(f"{part['short']} of {part['points']} | {part['worst_ps']:.2f} | "
                          f"{part['at_ns'][0]:.4g}, {part['at_ns'][1]:.4g}")
        lines.append(f"| {r['cell']} | {r['pin']} | {r['timing_type']} | {r['table']} | {r['when'] or '-'} | {state} "
                     f"| {' | '.join(cells_)} | {'yes' if r['rebuild'] else 'no'} |")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="screen committed setup and hold tables from the settled start")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--liberty", nargs="+", required=True)
    parser.add_argument("--report", required=True)
    parser.add_argument("--run-note", required=True)
    options = parser.parse_args()
    rows = []
    for liberty in options.liberty:
        rows.extend(screen(Path(liberty), options.corner))
    out = runner.BUILD / "settled" / f"{options.corner}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rows, indent=1))
    write_report(rows, Path(options.report), options.run_note)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"settled history: {error}")
