import bisect
import math

import numpy


def _interval(index, x):
    if len(index) < 2:
        raise ValueError("an index needs two points to interpolate")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise ValueError(f"index not increasing: {index}")
    i = bisect.bisect_right(index, x) - 1
    return min(max(i, 0), len(index) - 2)


def interpolate1(index, values, x):
    """Linear in the index value, extrapolated from the end intervals, as OpenSTA reads a table."""
    if len(values) != len(index):
        raise ValueError("values do not match their index")
    i = _interval(index, x)
    t = (x - index[i]) / (index[i + 1] - index[i])
    return values[i] + t * (values[i + 1] - values[i])


def interpolate2(index_1, index_2, values, x, y):
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ValueError("values do not match their index")
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    t = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    u = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    v00, v01 = values[i][j], values[i][j + 1]
    v10, v11 = values[i + 1][j], values[i + 1][j + 1]
    return (1 - t) * (1 - u) * v00 + (1 - t) * u * v01 + t * (1 - u) * v10 + t * u * v11


def error(table, simulated, relative=0.05, absolute=2e-12):
    """Error of a table value against a direct run, and whether it is within max(relative, absolute)."""
    miss = abs(table - simulated)
    return miss, miss <= max(relative * abs(simulated), absolute)


def choose_points(candidates, values, bound, least=3, most=None):
    """Greedy subset of the candidates whose linear interpolation meets bound at every candidate."""
    if len(candidates) != len(values) or len(candidates) < 2:
        raise ValueError("candidates and values must match and hold two points")
    most = most or len(candidates)
    chosen = {0, len(candidates) - 1}
    while len(chosen) < most:
        ordered = sorted(chosen)
        worst, where = -1.0, None
        for k in range(len(candidates)):
            if k in chosen:
                continue
            index = [candidates[i] for i in ordered]
            miss = abs(interpolate1(index, [values[i] for i in ordered], candidates[k]) - values[k])
            if miss > worst:
                worst, where = miss, k
        if where is None or (worst <= bound and len(chosen) >= least):
            break
        if worst <= bound:
            # a straight run only needs its middle point
            a, b = max(zip(ordered, ordered[1:]), key=lambda pair: candidates[pair[1]] - candidates[pair[0]])
            middle = (candidates[a] + candidates[b]) / 2
            where = min(range(a + 1, b), key=lambda k: abs(candidates[k] - middle), default=where)
        chosen.add(where)
    return sorted(chosen)


def midpoints(index):
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def worst(items, key):
    """The item with the greatest key; the first of equal ones."""
    items = list(items)
    if not items:
        raise ValueError("nothing to judge")
    best = items[0]
    for item in items[1:]:
        if key(item) > key(best):
            best = item
    return best


def spline(index, values):
    """A natural cubic spline through the points in the logarithm of the index, for shapes between a
    pre-scan's points. Outside the index it runs straight on from the end points."""
    if len(values) != len(index) or len(index) < 3:
        raise ValueError("a spline needs three points and a value for each")
    if any(a <= 0 for a in index) or any(b <= a for a, b in zip(index, index[1:])):
        raise ValueError(f"index not positive and increasing: {index}")
    if any(v != v for v in values):
        raise ValueError(f"not a value: {values}")
    u = [math.log(a) for a in index]
    n = len(u)
    h = [b - a for a, b in zip(u, u[1:])]

    # second derivatives
    matrix = numpy.zeros((n, n))
    right = numpy.zeros(n)
    matrix[0, 0] = matrix[n - 1, n - 1] = 1.0
    for i in range(1, n - 1):
        matrix[i, i - 1], matrix[i, i], matrix[i, i + 1] = h[i - 1], 2 * (h[i - 1] + h[i]), h[i]
        right[i] = 6 * ((values[i + 1] - values[i]) / h[i] - (values[i] - values[i - 1]) / h[i - 1])
    second = numpy.linalg.solve(matrix, right).tolist()

    def curve(x):
        if x <= 0:
            raise ValueError(f"not a positive transition: {x}")
        t = math.log(x)
        if t <= u[0] or t >= u[-1]:
            i, end = (0, 0) if t <= u[0] else (n - 2, n - 1)
            slope = ((values[i + 1] - values[i]) / h[i] - h[i] * (2 * second[i] + second[i + 1]) / 6
                     if end == 0 else (values[i + 1] - values[i]) / h[i] + h[i] * (second[i] + 2 * second[i + 1]) / 6)
            return values[end] + slope * (t - u[end])
        i = min(bisect.bisect_right(u, t) - 1, n - 2)
        a, b = u[i + 1] - t, t - u[i]
        return (second[i] * a ** 3 / (6 * h[i]) + second[i + 1] * b ** 3 / (6 * h[i])
                + (values[i] / h[i] - second[i] * h[i] / 6) * a + (values[i + 1] / h[i] - second[i + 1] * h[i] / 6) * b)

    return curve
