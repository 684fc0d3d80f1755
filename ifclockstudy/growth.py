import math

from .tables import interpolate2, midpoints, spline

CONSTRAINT_BOUND = 3e-12
# Rows are added where a midpoint misses by more than this, and a table whose worst final midpoint
# still misses by more is not written, so that the gate's fresh searches keep the rest for search noise.
MIDPOINT_BOUND = CONSTRAINT_BOUND / 2
POINT_LIMIT = 15
ROUND_LIMIT = 5
# A missed midpoint is searched once more with every edge shifted by this share of the maximum step.
REPEAT_SHIFT = 0.5
# Line coordinates are compared with this relative tolerance, since a split point and a midpoint of the
# same place may differ in their last bits.
SAME_LINE = 1e-9


def grow(tables, evaluate, split=()):
    """Grows each table from its index by rounds. evaluate(stage, prefix, tables, shift) searches every
    table's wanted points in each of its side states, every edge shifted by shift times the maximum step,
    and returns {table name: {point: dict(states=[...], steps=[...])}}. split names the (pin, kind) of arcs
    split by side state outside this growth, whose tables are split from the first round."""
    for table in tables.values():
        table.update(entries={}, rounds=[], origins={1: {}, 2: {}}, midpoints=[])
    for number in range(ROUND_LIMIT):
        if all(table.get("done") for table in tables.values()):
            break

        # grid and centres
        for table in live(tables):
            table["wanted"] = lacking(table, [(x, y) for x in table["index_1"] for y in table["index_2"]]
                                      + centres(table))
        run(evaluate, f"constraint{number}", f"r{number}", tables)
        separate_side_states(tables, split)
        for table in live(tables):
            judged_1, judged_2 = list(table["index_1"]), list(table["index_2"])
            by_state = [[[table["entries"][(rs, cs)]["states"][s] for cs in judged_2] for rs in judged_1]
                        for s in range(len(table["spec"]["states"]))]
            table["seed"] = lambda rs, cs, s, i1=judged_1, i2=judged_2, v=by_state: interpolate2(i1, i2, v[s], rs, cs)
            stop_on_centres(table)

        # edge midpoints
        for table in live(tables):
            table["wanted"] = lacking(table, edge_midpoints(table))
        run(evaluate, f"edges{number}", f"e{number}", tables)

        # repeats of missed midpoints
        for table in live(tables):
            table["wanted"] = [p for p, miss in point_misses(table).items()
                               if abs(miss) > MIDPOINT_BOUND and "repeat" not in table["entries"][p]]
        run(evaluate, f"repeats{number}", f"p{number}", tables, shift=REPEAT_SHIFT)

        # judge and split
        for table in live(tables):
            judge(table, last=number == ROUND_LIMIT - 1)


def live(tables):
    return [table for table in tables.values() if not table.get("done")]


def lacking(table, points):
    seen = set()
    wanted = []
    for point in points:
        if point not in table["entries"] and point not in seen:
            seen.add(point)
            wanted.append(point)
    return wanted


def run(evaluate, stage, prefix, tables, shift=0.0):
    """Searches the wanted points; a repeat's result is averaged into its entry state by state."""
    if not any(table.get("wanted") for table in live(tables)):
        for table in tables.values():
            table["wanted"] = []
        return
    for table in tables.values():
        if table.get("done"):
            table["wanted"] = []
    found = evaluate(stage, prefix, tables, shift)
    for name, table in tables.items():
        results = found.get(name, {})
        if set(results) != set(table["wanted"]):
            raise ValueError(f"{name}: {stage} searched {len(results)} points of the {len(table['wanted'])} wanted")
        for point, result in results.items():
            if len(result["states"]) != len(table["spec"]["states"]):
                raise ValueError(f"{name}: {stage} gave {len(result['states'])} side states at {point}")
            if shift:
                entry = table["entries"][point]
                entry["repeat"] = list(result["states"])
                entry["states"] = [(a + b) / 2 for a, b in zip(entry["states"], result["states"])]
                entry["steps"] = [a + b for a, b in zip(entry["steps"], result["steps"])]
            else:
                table["entries"][point] = dict(states=list(result["states"]), steps=list(result["steps"]))


def centres(table):
    return [(x, y) for x in midpoints(table["index_1"]) for y in midpoints(table["index_2"])]


def edge_midpoints(table):
    """The middle of every cell edge, those halfway along index_1 first."""
    i1, i2 = table["index_1"], table["index_2"]
    return [(x, y) for x in midpoints(i1) for y in i2] + [(x, y) for x in i1 for y in midpoints(i2)]


def value(table, point):
    entry = table["entries"].get(point)
    if entry is None or len(entry["states"]) != len(table["spec"]["states"]):
        raise ValueError(f"no search result at {point} in every side state")
    return max(entry["states"])


def grid_values(table):
    return [[value(table, (rs, cs)) for cs in table["index_2"]] for rs in table["index_1"]]


def point_misses(table, with_edges=True):
    """The table's interpolation less the search at every centre and, with_edges, every edge midpoint."""
    values = grid_values(table)
    points = centres(table) + (edge_midpoints(table) if with_edges else [])
    return {p: interpolate2(table["index_1"], table["index_2"], values, *p) - value(table, p) for p in points}


def stop_on_centres(table):
    """Stops a table before its edge searches where the worst centre already needs more parts in one interval
    than either axis has room for, since the parts it needs only grow once the edges are read."""
    worst = max(abs(miss) for miss in point_misses(table, with_edges=False).values())
    least = parts_needed(worst)
    room = max(POINT_LIMIT - len(table[name]) + 1 for name in ("index_1", "index_2"))
    if worst > MIDPOINT_BOUND and least > room:
        table["midpoints"] = [[x, y, value(table, (x, y))] for x, y in centres(table)]
        table["rounds"].append(dict(size=[len(table["index_1"]), len(table["index_2"])], worst_midpoint=worst,
                                    misses=sum(abs(m) > MIDPOINT_BOUND for m in point_misses(table, False).values()),
                                    stopped=f"the worst midpoint needs {least} parts in one interval, more than "
                                            f"either axis has room for"))
        table["done"] = True


def interval_misses(table):
    """Each interval's miss on every line of the other axis where it was judged, as
    {axis: {(low, high): {line: miss}}}. On a grid line it is the edge midpoint's miss. On the centre line of
    a cell it is that axis' share of the centre's miss, the mean of the two edge midpoints across it less the
    centre, so that shares of opposite sign which cancel at the centre are each seen."""
    i1, i2 = table["index_1"], table["index_2"]
    found = {1: {}, 2: {}}
    for axis, along, across in ((1, i1, i2), (2, i2, i1)):
        def at(a, b):
            return (a, b) if axis == 1 else (b, a)
        for low, high in zip(along, along[1:]):
            middle = (low + high) / 2
            lines = found[axis][(low, high)] = {}
            for line in across:
                lines[line] = (value(table, at(low, line)) + value(table, at(high, line))) / 2 - value(
                    table, at(middle, line))
            for line in midpoints(across):
                lines[line] = (value(table, at(low, line)) + value(table, at(high, line))) / 2 - value(
                    table, at(middle, line))
    return found


def on_line(lines, line):
    for key, miss in lines.items():
        if math.isclose(key, line, rel_tol=SAME_LINE, abs_tol=0.0):
            return miss
    return None


def measured_gains(table, found):
    """The gain of each split of the last round on its own interval and line, as {(axis, parent): gain}. The
    parts' worst miss on the line where the parent missed most is compared with that miss; a split whose
    parts are not all judged on that line has no gain."""
    gains = {}
    for axis in (1, 2):
        groups = {}
        for part, origin in table["origins"][axis].items():
            if part in found[axis]:
                groups.setdefault(origin["parent"], []).append((part, origin))
        for parent, parts in groups.items():
            origin = parts[0][1]
            after = [on_line(found[axis][part], origin["line"]) for part, _ in parts]
            if len(parts) != origin["parts"] or any(a is None for a in after):
                continue
            worst = max(abs(a) for a in after)
            gains[(axis, parent)] = math.inf if worst == 0 else origin["miss"] / worst
    return gains


def interval_needs(table, found, gains, misses):
    """Parts wanted for each interval whose miss on some line passes half the bound, as
    {axis: {lower index: dict(parts, miss, line, gain)}}.

    A centre can miss past half the bound while each axis' share stays within it, so there the axis with the
    larger share, and the other where its share passes a quarter of the bound, take their parts from the sum of
    both shares. A split whose gain on its own line was less than half of its parts squared, where the
    pre-scan had predicted at least that, shows a surface that is not smooth there, and the next parts follow
    the gain measured."""
    wanted = {1: {}, 2: {}}
    for axis in (1, 2):
        for interval, lines in found[axis].items():
            line, miss = max(lines.items(), key=lambda item: abs(item[1]))
            if abs(miss) > MIDPOINT_BOUND:
                wanted[axis][interval] = (abs(miss), line, abs(miss))
    for (x, y), miss in misses.items():
        column = cell_interval(table["index_1"], x)
        row = cell_interval(table["index_2"], y)
        if abs(miss) <= MIDPOINT_BOUND or column is None or row is None:
            continue
        shares = (found[1][column][y], found[2][row][x])
        total = abs(shares[0]) + abs(shares[1])
        for axis in split_axes(*shares):
            interval, line = (column, y) if axis == 1 else (row, x)
            if total > wanted[axis].get(interval, (0.0,))[0]:
                wanted[axis][interval] = (total, line, abs(shares[axis - 1]))

    needs = {1: {}, 2: {}}
    for axis, name in ((1, "index_1"), (2, "index_2")):
        for (low, high), (total, line, miss) in wanted[axis].items():
            origin = table["origins"][axis].get((low, high))
            gain = gains.get((axis, origin["parent"])) if origin else None
            smooth = gain is None or origin["predicted"] < origin["parts"] ** 2 / 2
            parts = parts_needed(total) if smooth else parts_needed(total, gain, origin["parts"])
            # A centre past half the bound can have shares whose sum stays within it, since each share is read
            # against searched edge midpoints and the centre against the corners. One part would leave the table
            # as it was, round after round, so such an interval takes two.
            parts = max(parts, 2)
            needs[axis][table[name].index(low)] = dict(parts=parts, miss=miss, line=line, gain=gain, total=total)
    return needs


def cell_interval(index, value):
    """The interval of the index whose midpoint value is, or None where value lies on a grid line."""
    for low, high in zip(index, index[1:]):
        if low < value < high:
            return (low, high)
    return None


def split_axes(along_1, along_2):
    """The axis with the larger share, and the other one too where its own share exceeds a quarter of the
    bound."""
    first = 1 if abs(along_1) >= abs(along_2) else 2
    weaker = abs(along_2) if first == 1 else abs(along_1)
    return [first, 3 - first] if weaker > MIDPOINT_BOUND / 2 else [first]


def judge(table, last=False):
    misses = point_misses(table)
    found = interval_misses(table)
    gains = measured_gains(table, found)
    needs = interval_needs(table, found, gains, misses)
    table["midpoints"] = [[x, y, value(table, (x, y))] for x, y in misses]
    record = dict(size=[len(table["index_1"]), len(table["index_2"])],
                  worst_midpoint=max(abs(m) for m in misses.values()),
                  misses=sum(abs(m) > MIDPOINT_BOUND for m in misses.values()),
                  repeats=sum("repeat" in e for e in table["entries"].values()))
    worst = max(((axis, lower, need) for axis in (1, 2) for lower, need in needs[axis].items()),
                key=lambda item: item[2]["total"], default=None)
    if worst:
        axis, lower, need = worst
        index = table["index_1" if axis == 1 else "index_2"]
        record["worst_interval"] = dict(axis=axis, low=index[lower], high=index[lower + 1], line=need["line"],
                                        miss=need["miss"], total=need["total"], gain=need["gain"])
    table["rounds"].append(record)
    if not worst or last:
        table["done"] = True
        return

    for axis, name in ((1, "index_1"), (2, "index_2")):
        wanted = len(table[name]) - 1 - len(needs[axis]) + sum(n["parts"] for n in needs[axis].values())
        if wanted > POINT_LIMIT - 1:
            shown = "infinitely many" if wanted == math.inf else wanted
            record["stopped"] = f"{name} needs {shown} intervals, more than {POINT_LIMIT - 1}"
            table["done"] = True
            return
    for axis in (1, 2):
        for lower, need in sorted(needs[axis].items(), reverse=True):
            split_interval(table, axis, lower, need["parts"], need["miss"], need["line"])


def parts_needed(miss, gain=None, parts=None):
    """Parts that bring an interval's midpoint miss within half the bound, on a smooth surface where
    k parts divide it by k squared. Where the split that made this interval gained less than half of that,
    the next k follows the gain it measured, and an interval that gained nothing needs infinitely many."""
    if gain is None or gain >= parts * parts / 2:
        return math.ceil(math.sqrt(miss / MIDPOINT_BOUND))
    if gain <= 1:
        return math.inf
    exponent = math.log(miss / MIDPOINT_BOUND) * math.log(parts) / math.log(gain)
    return math.ceil(math.exp(exponent)) if exponent < 700 else math.inf


# SPACING

def curve_miss(curve, low, high):
    return abs((curve(low) + curve(high)) / 2 - curve((low + high) / 2))


def spacing(curve, low, high, parts):
    """The inner points of a split into parts of equal width or of equal ratio, whichever leaves the smaller
    worst part on the pre-scan's curve, and the gain that curve predicts for it. Liberty tables are read
    linearly in the transition, so a curve that goes as the logarithm of the slew wants equal ratios and one
    that goes as a power of it wants equal widths."""
    if not 0 < low < high:
        raise ValueError(f"interval {low} to {high} is not a span of positive transitions")
    widths = [(low * (parts - m) + high * m) / parts for m in range(1, parts)]
    ratios = [low * (high / low) ** (m / parts) for m in range(1, parts)]
    middle = (low + high) / 2
    widths = [middle if math.isclose(p, middle, rel_tol=SAME_LINE) else p for p in widths]

    def worst(points):
        edges = [low] + points + [high]
        return max(curve_miss(curve, a, b) for a, b in zip(edges, edges[1:]))

    chosen = min((widths, ratios), key=worst)
    remaining = worst(chosen)
    whole = curve_miss(curve, low, high)
    return chosen, (math.inf if remaining == 0 else whole / remaining)


def prescan_curve(table, axis):
    slews, values = table["curves"][axis]
    return spline(slews, values)


def split_interval(table, axis, lower, parts, miss, line):
    """Splits one interval and records, for each part, the split it came from and the line its gain is read on."""
    name = "index_1" if axis == 1 else "index_2"
    low, high = table[name][lower], table[name][lower + 1]
    points, predicted = spacing(prescan_curve(table, axis), low, high, parts)
    table[name] = table[name][:lower + 1] + points + table[name][lower + 1:]
    edges = [low] + points + [high]
    for a, b in zip(edges, edges[1:]):
        table["origins"][axis][(a, b)] = dict(parent=(low, high), line=line, miss=miss, parts=parts,
                                              predicted=predicted)


# SIDE STATES

def separate_side_states(tables, split=()):
    """Replaces each table whose larger side state changes inside it by one table per side state, each with
    its when condition, since the larger of two smooth surfaces has a crease that no grid follows.

    A Liberty timing group holds both edges of a pin and timing type under one when, and OpenSTA 3.1.0 drops a
    group without one beside conditional groups once the side pins are constant. So the other edge is split
    too, in the same round, and so is every table of a (pin, kind) in split, which names arcs split outside
    this growth. A table split after it was done is judged again in its own states."""
    crossing = {name for name, table in tables.items() if len(table["spec"]["states"]) > 1 and not table.get("done")
                and len(leaders(table["entries"].values()) - {None}) > 1}
    arcs = set(split) | {(table["spec"]["pin"], table["spec"]["kind"]) for name, table in tables.items()
                         if "when" in table or name in crossing}
    for name in list(tables):
        table = tables[name]
        states = table["spec"]["states"]
        if len(states) < 2 or (table["spec"]["pin"], table["spec"]["kind"]) not in arcs:
            continue
        del tables[name]
        for s, state in enumerate(states):
            entries = {}
            for point, entry in table["entries"].items():
                entries[point] = dict(states=[entry["states"][s]], steps=[entry["steps"][s]])
                if "repeat" in entry:
                    entries[point]["repeat"] = [entry["repeat"][s]]
            own = dict(table, spec=dict(table["spec"], states=[state]), when=when(state), entries=entries,
                       rounds=list(table["rounds"]), origins={1: {}, 2: {}}, done=False,
                       seed=lambda rs, cs, _, seed=table["seed"], s=s: seed(rs, cs, s))
            tables[f"{name}_{state_label(state)}"] = own


def leaders(entries):
    """The side state that is largest at each point by more than a search's resolution, or None where no
    state stands clear of the others."""
    from .measure import TOLERANCE

    found = set()
    for entry in entries:
        ordered = sorted(range(len(entry["states"])), key=lambda s: entry["states"][s], reverse=True)
        top, second = entry["states"][ordered[0]], entry["states"][ordered[1]]
        found.add(ordered[0] if top - second > TOLERANCE else None)
    return found


def state_label(levels):
    return "_".join(f"{pin}{level}" for pin, level in levels.items())


def when(levels):
    return "&".join(name if value else f"!{name}" for name, value in levels.items())


# WRITE RULE

def write_rule(table):
    """The worst midpoint miss of a built table's final grid, and whether the table may be written."""
    rounds = table.get("rounds")
    if not rounds:
        raise ValueError(f"{table.get('pin')} {table.get('kind')} {table.get('edge')}: no midpoint rounds to judge")
    worst = rounds[-1]["worst_midpoint"]
    if not isinstance(worst, (int, float)) or worst != worst or worst < 0:
        raise ValueError(f"not a midpoint miss: {worst!r}")
    return worst <= MIDPOINT_BOUND, worst


def describe(table):
    """One line on how a left-out table ended: its size, its worst interval on its own line with the gain
    measured there, and why growth stopped."""
    rounds = table["rounds"]
    last = rounds[-1]
    text = (f"its worst final midpoint misses by {last['worst_midpoint'] * 1e12:.2f} ps against the "
            f"{MIDPOINT_BOUND * 1e12:.1f} ps write rule after {len(rounds)} "
            f"round{'s' if len(rounds) > 1 else ''} at {last['size'][0]} by {last['size'][1]} points")
    interval = last.get("worst_interval")
    if interval:
        along, across = ("index_1", "index_2") if interval["axis"] == 1 else ("index_2", "index_1")
        text += (f"; its worst interval is {along} {interval['low'] * 1e12:.1f} to {interval['high'] * 1e12:.1f} ps, "
                 f"missing by {interval['miss'] * 1e12:.2f} ps on the {across} line at {interval['line'] * 1e12:.1f} ps")
        if interval.get("total", interval["miss"]) > interval["miss"]:
            text += f" and by {interval['total'] * 1e12:.2f} ps with the other axis' share at that centre"
        gain = interval.get("gain")
        text += ("; its last split was not measured on that line" if gain is None
                 else f"; its last split gained {gain:.2f} on that line")
    elif "stopped" in last:
        text += "; no interval was judged on its own, since the centres stopped the table before its edge searches"
    if "stopped" in last:
        text += f"; growth stopped because {last['stopped']}"
    elif len(rounds) == ROUND_LIMIT:
        text += f"; growth stopped at its round limit of {ROUND_LIMIT}"
    return text
