import pytest

from ifclockstudy.checks import gates

TABLE = dict(index_1=[0.01, 0.1, 1.0], index_2=[0.001, 0.01, 0.05],
             values=[[0.10, 0.20, 0.60], [0.12, 0.23, 0.65], [0.30, 0.41, 0.90]])


def test_unseen_points_are_off_the_grid_and_reach_the_last_interval():
    index_1 = [1, 2, 4, 8, 16, 32, 64]
    index_2 = [1, 3, 9, 27, 81, 243, 729]
    points = gates.unseen_points(index_1, index_2)
    assert 12 < len(points) <= 24
    assert all(x not in index_1 and y not in index_2 for x, y in points)
    assert any(x > 32 for x, _ in points) and any(y > 243 for _, y in points)
    assert any(x > 32 and y > 243 for x, y in points)
    assert {sum(1 for v in index_1 if v < x) for x, _ in points} == set(range(1, 7))


def test_every_slew_interval_is_judged_at_its_middle_under_the_lightest_and_heaviest_loads():
    index_1 = [5.63, 10.8, 20.6, 39.5, 75.6, 155.3, 301.0]
    index_2 = [0.0005, 0.00152, 0.0046, 0.014, 0.0427, 0.13, 0.4]
    points = gates.unseen_points(index_1, index_2)
    for a, b in zip(index_1, index_1[1:]):
        for c, d in ((index_2[0], index_2[1]), (index_2[-2], index_2[-1])):
            assert ((a + b) / 2, (c + d) / 2) in points


def test_a_table_convex_in_its_last_slew_interval_fails_at_its_middle():
    # the drive-8 rise transition at 0.87 fF as the 0.6 V table had it, against a curve through its simulated
    # points, with corners that all differ
    table = dict(index_1=[155.3, 301.0], index_2=[0.0005, 0.00152], values=[[9.6, 9.7], [14.2, 14.3]])
    points = [p for p in gates.unseen_points(table["index_1"], table["index_2"]) if p[1] < 0.00152]
    middle = [p for p in points if p[0] == pytest.approx(228.15)]
    assert middle
    simulated = [10.76 + 0.1 * (y - 0.0005) / 0.00102 for _, y in middle]
    assert not gates.judge(table, middle, simulated, gates.DELAY_RELATIVE, gates.DELAY_ABSOLUTE)["passed"]


def test_constraint_points():
    points = gates.constraint_points(TABLE["index_1"], TABLE["index_2"])
    assert points[0] == (0.01, 0.05) and points[1] == (1.0, 0.001)
    assert points[3][0] > 0.1 and points[3][1] > 0.01


def test_delay_bound_is_the_larger_of_five_percent_and_two_ps():
    small = dict(TABLE, values=[[0.02, 0.03, 0.06]] + TABLE["values"][1:])
    point = [(0.01, 0.001)]
    # 0.02 ns: 2 ps governs
    assert gates.judge(small, point, [0.02 + 0.0019], 0.05, 0.002)["passed"]
    assert not gates.judge(small, point, [0.02 + 0.0021], 0.05, 0.002)["passed"]
    # 0.90 ns: 5% governs, about 45 ps
    corner = [(1.0, 0.05)]
    assert gates.judge(TABLE, corner, [0.90 / 1.049], 0.05, 0.002)["passed"]
    assert not gates.judge(TABLE, corner, [0.90 / 1.051], 0.05, 0.002)["passed"]


def test_constraint_bound_three_ps_either_side():
    point = [(0.1, 0.01)]
    for sign in (1, -1):
        assert gates.judge(TABLE, point, [0.23 + sign * 0.0029], 0.0, 0.003)["passed"]
        assert not gates.judge(TABLE, point, [0.23 + sign * 0.0031], 0.0, 0.003)["passed"]


def test_worst_point_in_both_orders():
    points = [(0.01, 0.001), (0.1, 0.01)]
    for order in (1, -1):
        verdict = gates.judge(TABLE, points[::order], [0.101, 0.235][::order], 0.0, 0.003)
        assert verdict["worst"]["x"] == 0.1
        assert verdict["worst"]["error"] == pytest.approx(0.005)
        assert not verdict["passed"]


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        gates.judge(TABLE, [(0.01, 0.001)], [], 0.05, 0.002)
    with pytest.raises(ValueError):
        gates.judge(TABLE, [(0.01, 0.001)], [None], 0.05, 0.002)
    with pytest.raises(ValueError):
        gates.judge(dict(TABLE, values=TABLE["values"][:2]), [(0.01, 0.001)], [0.1], 0.05, 0.002)
