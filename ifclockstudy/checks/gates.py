from ..tables import interpolate2, worst

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAY_RELATIVE = 0.05
DELAY_ABSOLUTE = 2e-3
CONSTRAINT_ABSOLUTE = 3e-3


def off_grid(index, interval, fraction):
    return index[interval] + fraction * (index[interval + 1] - index[interval])


def unseen_points(index_1, index_2, count=12):
    """Points that no index holds, spread over every interval, each axis reaching its last interval, and the
    middle of every index_1 interval in the first and the last index_2 interval."""
    n1, n2 = len(index_1) - 1, len(index_2) - 1
    if n1 < 1 or n2 < 1:
        raise ValueError("a table needs two points on each axis")
    fractions = (0.5, 0.35, 0.65)
    points = []
    for k in range(count):
        i = k % n1
        j = (2 * k + 1 + k // n1) % n2
        if k == count - 1:
            i, j = n1 - 1, n2 - 1
        f = fractions[k % len(fractions)]
        points.append((off_grid(index_1, i, f), off_grid(index_2, j, 1 - f)))
    for i in range(n1):
        for j in (0, n2 - 1):
            point = (off_grid(index_1, i, 0.5), off_grid(index_2, j, 0.5))
            if point not in points:
                points.append(point)
    return points


def constraint_points(index_1, index_2):
    """Two grid points and two off the grid, the second of them in the last interval of both axes."""
    return [(index_1[0], index_2[-1]), (index_1[-1], index_2[0]),
            (off_grid(index_1, 0, 0.5), off_grid(index_2, 0, 0.5)),
            (off_grid(index_1, len(index_1) - 2, 0.5), off_grid(index_2, len(index_2) - 2, 0.5))]


def bound(simulated, relative, absolute):
    return max(relative * abs(simulated), absolute)


def judge(table, points, simulated, relative, absolute):
    """Worst error of a table against direct runs, in the table's units."""
    if len(points) != len(simulated) or not points:
        raise ValueError("points and simulated values must match and not be empty")
    rows = []
    for (x, y), value in zip(points, simulated):
        if value is None:
            raise ValueError(f"no simulated value at {x}, {y}")
        estimate = interpolate2(table["index_1"], table["index_2"], table["values"], x, y)
        miss = abs(estimate - value)
        limit = bound(value, relative, absolute)
        rows.append(dict(x=x, y=y, table=estimate, simulated=value, error=miss, limit=limit, share=miss / limit))
    top = worst(rows, key=lambda r: r["share"])
    return dict(worst=top, passed=all(r["error"] <= r["limit"] for r in rows), points=rows)
