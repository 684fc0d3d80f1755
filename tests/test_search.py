import pytest

from ifclockstudy import cells, corners, measure
from ifclockstudy.spiceout import RunError

pytestmark = pytest.mark.usefixtures("ngspice")

CORNER = corners.parse("tt_025C_1v80")
CELL = cells.get("ulv_sdff_1")
STATE = dict(SI=0, SE=0)
STEP = 20e-12
LOAD = 2e-15
# the corner's first guess of CLK-to-Q, which places the search's edges
GUESS = 150e-12


def setup_rows(seed, width, **change):
    row = measure.search(CELL, CORNER.vdd, "D", "setup", "rise", STATE, 30e-12, 30e-12, seed, width, GUESS,
                         chain=0)
    row.update(change)
    return row


def run(name, rows, **keywords):
    return measure.run_searches("test", CELL, CORNER, [(name, rows)], STEP, LOAD, **keywords)[name]


def test_search_brackets_the_setup_from_either_side():
    below, above = run("either_side", [setup_rows(10e-12, 5e-12), setup_rows(200e-12, 40e-12)])
    for found in (below, above):
        assert found["lower"] < found["value"] <= found["lower"] + measure.TOLERANCE + 1e-15
        assert found["steps"] <= measure.STEP_LIMIT
    assert abs(below["value"] - above["value"]) < 2 * measure.TOLERANCE
    assert 20e-12 < below["value"] < 150e-12


def test_step_limit_fails_the_run(monkeypatch):
    monkeypatch.setattr(measure, "STEP_LIMIT", 2)
    with pytest.raises(RunError):
        run("step_limit", [setup_rows(10e-12, 1e-12)])


@pytest.fixture(scope="module")
def far():
    """A search whose first bracket lies far below the setup, so that it doubles several times."""
    found = run("far_free", [setup_rows(10e-12, 0.5e-12)])[0]
    assert found["widened"] >= 4 and found["steps"] - found["widened"] >= 4
    return found


def test_the_bracket_may_double_up_to_its_limit_and_not_once_more(far, monkeypatch):
    monkeypatch.setattr(measure, "BRACKET_LIMIT", far["widened"])
    assert run("far_bracket_at", [setup_rows(10e-12, 0.5e-12)])[0]["value"] == far["value"]
    monkeypatch.setattr(measure, "BRACKET_LIMIT", far["widened"] - 1)
    with pytest.raises(RunError, match="doublings"):
        run("far_bracket_short", [setup_rows(10e-12, 0.5e-12)])


def test_bisection_may_take_its_limit_and_not_once_more(far, monkeypatch):
    monkeypatch.setattr(measure, "STEP_LIMIT", far["steps"] - far["widened"])
    assert run("far_bisection_at", [setup_rows(10e-12, 0.5e-12)])[0]["value"] == far["value"]
    monkeypatch.setattr(measure, "STEP_LIMIT", far["steps"] - far["widened"] - 1)
    with pytest.raises(RunError, match="bisection"):
        run("far_bisection_short", [setup_rows(10e-12, 0.5e-12)])


def test_a_failing_reference_fails_the_run():
    # data after the clock at the reference offset: the new value is never stored
    with pytest.raises(RunError):
        run("bad_reference", [setup_rows(10e-12, 5e-12, long=-200e-12)])


# SHARED REFERENCE AND CHAIN

def test_searches_share_a_reference_only_with_the_same_clock():
    rows = [setup_rows(60e-12, 1e-12, related_slew=s) for s in (30e-12, 90e-12, 30e-12, 90e-12)]
    assert measure.shared_references(rows) == [-1, -1, 0, 1]
    rows.reverse()
    assert measure.shared_references(rows) == [-1, -1, 0, 1]
    rows[2]["sign"] = -1
    assert measure.shared_references(rows) == [-1, -1, -1, 1]


def test_one_deck_must_hold_one_stored_state():
    rows = [setup_rows(60e-12, 1e-12), setup_rows(60e-12, 1e-12)]
    node = next(key for key in rows[1] if key.startswith("ic_"))
    rows[1][node] = CORNER.vdd - rows[1][node]
    with pytest.raises(ValueError):
        measure.constraint_run("test", CELL, CORNER, "two_states", rows, STEP, LOAD)


def test_a_deck_of_chained_searches_finds_what_lone_searches_find():
    # The second and third searches take the first one's reference capture and start from its result;
    # plots destroyed between transients must leave every figure as a deck of one search finds it.
    slews = (30e-12, 60e-12, 120e-12)
    alone = [run(f"alone_{k}", [setup_rows(60e-12, 10e-12, constrained_slew=s)])[0] for k, s in enumerate(slews)]
    chained = run("chained", [setup_rows(60e-12, measure.BRACKET, constrained_slew=s, chain=1) for s in slews])
    for lone, linked in zip(alone, chained):
        assert abs(lone["value"] - linked["value"]) <= measure.TOLERANCE
        assert linked["reference"] == pytest.approx(chained[0]["reference"])
    assert abs(alone[1]["reference"] - chained[0]["reference"]) < 0.01 * chained[0]["reference"]


def test_a_chained_search_takes_the_nearest_earlier_result():
    def rows(points, chain=1):
        return [setup_rows(0.0, 1e-12, related_slew=rs, constrained_slew=cs, chain=chain) for rs, cs in points]

    # a row of three, then the next row, whose entries lie under those of the row above
    grid = [(20e-12, 20e-12), (20e-12, 80e-12), (20e-12, 320e-12), (40e-12, 20e-12), (40e-12, 80e-12)]
    assert measure.links(rows(grid)) == [-1, 0, 1, 0, 1]
    assert measure.links(rows(grid[::-1])) == [-1, 0, 0, 0, 1]
    assert measure.links(rows(grid, chain=0)) == [-1] * 5


# REFERENCE CAPTURE

def reference_pair(name):
    state = measure.constraint_states(CELL, "D")[0]
    rows = []
    for extra in (0.0, 2e-9):
        row = measure.search(CELL, CORNER.vdd, "D", "setup", "fall", state, 18.7e-12, 18.7e-12, 250e-12, 1e-12,
                             GUESS, chain=0)
        row["long"] += extra
        rows.append(row)
    built, later = (run(f"{name}_{k}", [row])[0]["reference"] for k, row in enumerate(rows))
    return abs(built - later)


def test_the_reference_capture_has_settled():
    assert reference_pair("settled") < 0.05e-12


def test_the_settling_check_sees_a_short_offset(monkeypatch):
    # Half the offset leaves CLK-to-Q 0.36 ps high, which the check above must be able to see.
    monkeypatch.setattr(measure, "LONG_OFFSET", measure.LONG_OFFSET / 2)
    assert reference_pair("short") > 0.2e-12


# START STATES

def test_a_settled_row_starts_at_its_pre_capture_level_inside_the_write_pulse():
    for kind, stored in (("setup", 0), ("hold", 1)):
        present = measure.search(CELL, CORNER.vdd, "D", kind, "rise", STATE, 30e-12, 30e-12, 0.0, 1e-12, GUESS)
        settled = measure.search(CELL, CORNER.vdd, "D", kind, "rise", STATE, 30e-12, 30e-12, 0.0, 1e-12, GUESS,
                                 history="settled")
        assert present["D_vs"] == CORNER.vdd and present["open"] == 0
        assert settled["D_vs"] == settled["D_v0"] == 0.0 and settled["open"] == 1
        levels = CELL.storage_levels(stored, stored, CORNER.vdd)
        assert {k[3:]: v for k, v in settled.items() if k.startswith("ic_")} == levels
    with pytest.raises(ValueError):
        measure.search(CELL, CORNER.vdd, "D", "setup", "rise", STATE, 30e-12, 30e-12, 0.0, 1e-12, GUESS,
                       history="nokit")


def settled_row(seed, width, **change):
    row = measure.search(CELL, CORNER.vdd, "D", "setup", "rise", STATE, 30e-12, 30e-12, seed, width, GUESS, chain=0,
                         history="settled")
    row.update(change)
    return row


def test_a_clamped_search_takes_its_floor_where_it_passes_and_climbs_where_it_fails():
    free = run("settled_free", [settled_row(60e-12, 10e-12)])[0]
    rows = [settled_row(floor - measure.BRACKET, measure.BRACKET, xmin=floor, clamp=1)
            for floor in (free["value"] + 20e-12, free["value"] - 20e-12)]
    high, low = run("settled_clamped", rows)
    assert high["value"] == pytest.approx(free["value"] + 20e-12) and high["steps"] == 1
    assert abs(low["value"] - free["value"]) <= 2 * measure.TOLERANCE and low["steps"] > 1


def test_two_starts_give_the_larger_in_either_order(monkeypatch):
    def fake(stage, cell, corner, jobs, tmax, load):
        out = {}
        for name, rows in jobs:
            settled = name.endswith("_settled")
            out[name] = [dict(value=(20e-12 if settled else 30e-12) if k == 0 else (50e-12 if settled else 40e-12),
                              steps=3, widened=1, reference=1e-10) for k, _ in enumerate(rows)]
        return out

    monkeypatch.setattr(measure, "run_searches", fake)
    args = [dict(vdd=CORNER.vdd, pin="D", kind="setup", edge="rise", levels=STATE, related_slew=30e-12,
                 constrained_slew=s, seed=0.0, width=1e-12, guess=GUESS) for s in (30e-12, 60e-12)]
    (found,) = measure.run_histories("test", CELL, CORNER, [("both", args)], STEP, LOAD).values()
    assert [f["value"] for f in found] == [30e-12, 50e-12]
    assert [f["steps"] for f in found] == [6, 6]
