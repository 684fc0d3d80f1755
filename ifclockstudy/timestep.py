import statistics

from . import cells, corners, measure, runner
from .spiceout import RunError

HALVINGS = 9
KINDS = ("delay", "constraint", "power")
SEARCH_TOLERANCE = 0.02e-12
# Each setup search is repeated with every edge shifted by a further share of the maximum step, and a
# step settles only where three standard deviations of the repeats lie within SPREAD_BOUND.
REPEATS = 6
SPREAD_BOUND = 1.5e-12


def candidates(guess):
    first = guess / 2
    return [first / 2 ** k for k in range(HALVINGS)]


def spread(values):
    """Three standard deviations of repeated search results."""
    if len(values) < 2 or any(v != v for v in values):
        raise ValueError(f"not a set of repeated results: {values}")
    return 3 * statistics.stdev(values)


def tenth_of_bound(kind, figure, value):
    if kind == "delay":
        return 0.1 * max(0.05 * abs(value), 2e-12)
    if kind == "constraint":
        return 0.1 * 3e-12
    return 0.1 * 0.35 * abs(value)


def runs_for(cell, corner, kind, step, number, guess):
    vdd = corner.vdd
    fast, slow = guess / 5, 7 * guess
    name = f"{kind}_{number}"
    if kind == "delay":
        points = [dict(slew=fast, load=measure.LIGHT_LOAD, window=4 * guess),
                  dict(slew=slow, load=cell.max_capacitance, window=slow + 12 * guess)]
        edges = measure.clock_edges(cell, vdd, state=measure.first_states(cell))
        run = measure.delay_run("timestep", cell, corner, name, points, edges, step, slow / 1.2 + guess / 2)

        def read(figures):
            return {f"{figure}_{edge['name']}_{label}": figures[f"{figure}_{edge['name']}_{k}"]
                    for k, label in enumerate(("fast", "slow")) for edge in edges
                    for figure in ("delay", "transition")}
    elif kind == "constraint":
        state = measure.constraint_states(cell, "D")[0]
        rows = []
        for slew in (fast, slow):
            for repeat in range(REPEATS):
                row = measure.search(cell, vdd, "D", "setup", "rise", state, slew, slew,
                                     measure.first_seed("setup", guess), 0.1 * guess, guess, chain=0)
                row["settle"] += repeat * step / REPEATS
                # the slow clock ramp runs on past the reference capture, so the window waits for its end
                row["window"] += row["related_slew"] / 1.2
                rows.append(row)
        run = measure.constraint_run("timestep", cell, corner, name, rows, step, measure.LIGHT_LOAD,
                                     tolerance=SEARCH_TOLERANCE)

        def read(figures):
            if any(figures[f"failed_{k}"] != 0 for k in range(len(rows))):
                raise RunError(f"{run.folder}: a setup search failed")
            if any(figures[f"disordered_{k}"] != 0 for k in range(len(rows))):
                raise RunError(f"{run.folder}: a setup search drew a source whose times run backwards")
            found = {}
            for number_, label in enumerate(("fast", "slow")):
                results = [figures[f"result_{number_ * REPEATS + r}"] for r in range(REPEATS)]
                found[f"setup_D_rise_{label}"] = results[0]
                found[f"spread_{label}"] = spread(results)
            return found
    else:
        levels = dict(measure.constraint_states(cell, "D")[0], CLK=0, D=0)
        items = [measure.power_item(cell, vdd, levels, "D", "rise", slew, cell.next_value(levels), 0,
                                    4 * guess, guess) for slew in (fast, slow)]
        context = dict(measure.base_context(cell, f"timestep {name}"), pins=list(cell.inputs),
                       output=cell.outputs[0], load=measure.LIGHT_LOAD, columns=list(items[0]), items=items,
                       tmax=step)
        run = runner.Run("timestep", cell.name, corner.name, name, "power.sp.j2", context, ["energy_0", "energy_1"])

        def read(figures):
            return {"energy_D_rise_fast": figures["energy_0"], "energy_D_rise_slow": figures["energy_1"]}
    return run, read


def halving(corner_name, cell_name="ulv_sdff_1"):
    corner = corners.parse(corner_name)
    cell = cells.get(cell_name)
    guess = measure.probe([cell_name], corner)[cell_name]
    steps = candidates(guess)
    plan = [(kind, number, step) for kind in KINDS for number, step in enumerate(steps)]
    built = [runs_for(cell, corner, kind, step, number, guess) for kind, number, step in plan]
    outcome = runner.run_all([run for run, _ in built])
    figures = {}
    for (kind, number, step), (run, read), found in zip(plan, built, outcome):
        read_out = read(found)
        spreads = {name: read_out.pop(name) for name in list(read_out) if name.startswith("spread_")}
        figures.setdefault(kind, []).append(dict(step=step, figures=read_out, spreads=spreads))
    chosen, moving = {}, {}
    for kind in KINDS:
        chosen[kind], move = choose_step(kind, figures[kind])
        if move is not None:
            moving[kind] = move
    return dict(corner=corner_name, cell=cell_name, guess=guess, figures=figures, chosen=chosen, moving=moving)


def choose_step(kind, rows):
    """The coarsest step whose figures move by less than a tenth of their bound when it is halved, and whose
    repeats lie within SPREAD_BOUND. Where constraint figures settle at no step, the halving stops at the first
    step whose repeats lie within SPREAD_BOUND, and the move that remains there is handed back to be listed as
    unmet."""
    if len(rows) < 2:
        raise RunError(f"{kind}: a halving test needs two steps at least")
    for row in rows:
        row["repeatable"] = all(value < SPREAD_BOUND for value in row["spreads"].values())
    for coarse, fine in zip(rows, rows[1:]):
        if set(fine["figures"]) != set(coarse["figures"]):
            raise RunError(f"{kind}: the figures at {fine['step']:.3g} s are not those at {coarse['step']:.3g} s")
        coarse["moves"] = {name: abs(fine["figures"][name] - value) for name, value in coarse["figures"].items()}
        coarse["settled"] = coarse["repeatable"] and all(
            move < tenth_of_bound(kind, name, coarse["figures"][name]) for name, move in coarse["moves"].items())
    for row in rows[:-1]:
        if row["settled"]:
            return row["step"], None
    if kind == "constraint":
        for row in rows[:-1]:
            if row["repeatable"]:
                return row["step"], max(row["moves"].values())
    raise RunError(f"{kind} figures still move by a tenth of their bound, or spread past "
                   f"{SPREAD_BOUND * 1e12:.1f} ps, at {rows[-1]['step']:.3g} s")
