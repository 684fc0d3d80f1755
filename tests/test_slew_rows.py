import pytest

from ifclockstudy import measure

NS = 1e-9
LOADS = (1e-15, 100e-15)


def row(rise_transition, cell_rise=1 * NS, fall=1 * NS):
    """One slew row at two loads; the second adds 1 ns to every figure, so the corners all differ."""
    values = dict(cell_rise=cell_rise, rise_transition=rise_transition, cell_fall=fall, fall_transition=fall)
    found = {name: [value, value + NS] for name, value in values.items()}
    found["rise_energy"] = found["fall_energy"] = [0.0, 0.0]
    return found


def curve(slew):
    """Straight up to 100 ns and convex past it, as a drive-8 rise transition at a light load."""
    return 0.05 * slew + (1.25e-4 * (slew / NS - 100) ** 2 * NS if slew > 100 * NS else 0.0)


def stand_in(calls):
    def run_rows(named):
        calls.append([slew for _, slew in named])
        return {slew: row(curve(slew)) for _, slew in named}
    return run_rows


# SHARE OF ONE PROBE

def test_a_probe_just_past_half_the_bound_is_kept_and_one_just_under_is_not():
    below, above = row(10 * NS), row(12 * NS)
    # half the bound is 2.5% of the probe's own figure
    assert measure.row_share(below, above, row(11.285 * NS)) > measure.SLEW_SHARE
    assert measure.row_share(below, above, row(11.275 * NS)) < measure.SLEW_SHARE


def test_two_ps_governs_a_short_figure():
    below, above = row(10 * NS, cell_rise=10e-12), row(12 * NS, cell_rise=20e-12)
    assert measure.row_share(below, above, row(11 * NS, cell_rise=16.1e-12)) > measure.SLEW_SHARE
    assert measure.row_share(below, above, row(11 * NS, cell_rise=15.9e-12)) < measure.SLEW_SHARE


def test_the_worst_table_decides_in_either_order():
    below, above = row(10 * NS, fall=10 * NS), row(12 * NS, fall=12 * NS)
    rise_off = row(11.5 * NS, fall=11 * NS)
    fall_off = row(11 * NS, fall=11.5 * NS)
    assert measure.row_share(below, above, rise_off) == pytest.approx(measure.row_share(below, above, fall_off))
    assert measure.row_share(below, above, rise_off) > measure.SLEW_SHARE


def test_a_row_without_a_table_fails():
    broken = row(11 * NS)
    del broken["cell_fall"]
    with pytest.raises(KeyError):
        measure.row_share(row(10 * NS), row(12 * NS), broken)


# ROUNDS

def test_rows_are_added_in_the_convex_last_interval_only():
    slews = [25 * NS, 50 * NS, 100 * NS, 300 * NS]
    rows = {s: row(curve(s)) for s in slews}
    calls = []
    probes = measure.refine_rows(rows, stand_in(calls))
    kept = sorted(p["slew"] for p in probes if p["kept"])
    assert kept and all(s > 100 * NS for s in kept)
    assert calls[0] == pytest.approx([37.5 * NS, 75 * NS, 200 * NS])
    final = sorted(rows)
    for a, b in zip(final, final[1:]):
        middle = (a + b) / 2
        assert measure.row_share(rows[a], rows[b], row(curve(middle))) <= measure.SLEW_SHARE or len(rows) == \
            measure.SLEW_MOST or len(calls) == measure.SLEW_ROUNDS


def test_rows_stop_at_the_most_an_axis_holds(monkeypatch):
    monkeypatch.setattr(measure, "SLEW_MOST", 5)
    slews = [25 * NS, 50 * NS, 100 * NS, 300 * NS]
    rows = {s: row(curve(s)) for s in slews}
    measure.refine_rows(rows, stand_in([]))
    assert len(rows) == 5


def test_a_straight_table_gains_nothing():
    rows = {s * NS: row(0.05 * s * NS) for s in (25, 50, 100, 300)}
    calls = []

    def straight(named):
        calls.append(named)
        return {s: row(0.05 * s) for _, s in named}

    probes = measure.refine_rows(rows, straight)
    assert len(rows) == 4 and not any(p["kept"] for p in probes) and len(calls) == 1
