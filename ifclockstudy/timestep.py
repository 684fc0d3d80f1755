from . import cells, corners, measure, runner
from .spiceout import RunError

HALVINGS = 8
KINDS = ("delay", "constraint", "power")
SEARCH_TOLERANCE = 0.02e-12


def candidates(vdd):
    first = measure.unit(vdd) / 2
    return [first / 2 ** k for k in range(HALVINGS)]


def tenth_of_bound(kind, figure, value):
    if kind == "delay":
        return 0.1 * max(0.05 * abs(value), 2e-12)
    if kind == "constraint":
        return 0.1 * 3e-12
    return 0.1 * 0.35 * abs(value)


def runs_for(cell, corner, kind, step, number):
    vdd = corner.vdd
    fast, slow = measure.unit(vdd) / 5, 7 * measure.unit(vdd)
    name = f"{kind}_{number}"
    if kind == "delay":
        points = [dict(slew=fast, load=measure.LIGHT_LOAD, window=4 * measure.unit(vdd)),
                  dict(slew=slow, load=cell.max_capacitance, window=slow + 12 * measure.unit(vdd))]
        edges = measure.clock_edges(cell, vdd, state=measure.first_states(cell))
        run = measure.delay_run("timestep", cell, corner, name, points, edges, step, slow / 1.2 + measure.unit(vdd) / 2)

        def read(figures):
            return {f"{figure}_{edge['name']}_{label}": figures[f"{figure}_{edge['name']}_{k}"]
                    for k, label in enumerate(("fast", "slow")) for edge in edges
                    for figure in ("delay", "transition")}
    elif kind == "constraint":
        state = measure.constraint_states(cell, "D")[0]
        rows = [measure.search(cell, vdd, "D", "setup", "rise", state, slew, slew,
                               measure.first_seed("setup", vdd), 0.1 * measure.unit(vdd), chain=0)
                for slew in (fast, slow)]
        # the slow clock ramp runs on past the reference capture, so the window waits for its end
        for row in rows:
            row["window"] += row["related_slew"] / 1.2
        run = measure.constraint_run("timestep", cell, corner, name, rows, step, measure.LIGHT_LOAD,
                                     tolerance=SEARCH_TOLERANCE)

        def read(figures):
            if figures["failed_0"] != 0 or figures["failed_1"] != 0:
                raise RunError(f"{run.folder}: the setup search failed")
            return {"setup_D_rise_fast": figures["result_0"], "setup_D_rise_slow": figures["result_1"]}
    else:
        levels = dict(measure.constraint_states(cell, "D")[0], CLK=0, D=0)
        items = [measure.power_item(cell, vdd, levels, "D", "rise", slew, cell.next_value(levels), 0,
                                    4 * measure.unit(vdd)) for slew in (fast, slow)]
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
    steps = candidates(corner.vdd)
    plan = [(kind, number, step) for kind in KINDS for number, step in enumerate(steps)]
    built = [runs_for(cell, corner, kind, step, number) for kind, number, step in plan]
    outcome = runner.run_all([run for run, _ in built])
    figures = {}
    for (kind, number, step), (run, read), found in zip(plan, built, outcome):
        figures.setdefault(kind, []).append(dict(step=step, figures=read(found)))
    chosen = {}
    for kind in KINDS:
        rows = figures[kind]
        for coarse, fine in zip(rows, rows[1:]):
            moves = {name: abs(fine["figures"][name] - value) for name, value in coarse["figures"].items()}
            coarse["moves"] = moves
            coarse["settled"] = all(move < tenth_of_bound(kind, name, coarse["figures"][name])
                                    for name, move in moves.items())
            if coarse["settled"] and kind not in chosen:
                chosen[kind] = coarse["step"]
        if kind not in chosen:
            raise RunError(f"{kind} figures still move by a tenth of their bound at {rows[-1]['step']:.3g} s")
    return dict(corner=corner_name, cell=cell_name, figures=figures, chosen=chosen)
