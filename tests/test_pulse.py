import math
import subprocess
from pathlib import Path

import jinja2
import pytest

from ifclockstudy import cells, corners, measure, runner
from ifclockstudy.checks import libparse
from ifclockstudy.spiceout import RunError, read_figures, require

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIB = ROOT / "libs" / "tt_025C_1v80" / "ulv_sdff.lib"
CORNER = corners.parse("tt_025C_1v80")
CELL = cells.get("ulv_sdff_1")
VDD = CORNER.vdd
LOAD = 5e-15
STEP = 20e-12
# the corner's first guess of CLK-to-Q, which places the search's edges
GUESS = 150e-12

# The test decks import the deck macros, so they render in the runner's environment with one more folder.
ENVIRONMENT = runner._environment.overlay(loader=jinja2.FileSystemLoader([str(CASES), str(runner.DECKS)]))


def simulate(text, folder, expect):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        code = subprocess.call([runner.ngspice(), "-b", "deck.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=600)
    text = (folder / "run.log").read_text(errors="replace")
    if code != 0:
        raise RunError(f"{folder}: ngspice exited with {code}")
    figures = read_figures(text, str(folder / "run.log"))
    require(figures, expect, str(folder / "run.log"))
    return figures


# PULSE SHAPE

SLEW = 0.135e-9
RAMP = SLEW / 0.6
SHAPES = {
    "above the ramp": RAMP * (1 + 1e-3),
    "at the ramp": RAMP,
    "below the ramp": RAMP * (1 - 1e-3),
    "well below the ramp": 0.3 * RAMP,
    "at the search floor": measure.PULSE_FLOOR,
}
FIGURES = ("first", "second", "high", "low", "lead_near", "lead_far", "trail_far", "trail_near")
# meas hands its results back with 7 significant digits
TIME_RESOLUTION = 2e-15
LEVEL_RESOLUTION = 1e-5


def shape_case(width, high):
    level0, level1 = (0.0, VDD) if high else (VDD, 0.0)

    def at(fraction):
        return level0 + (level1 - level0) * fraction

    start = 1e-9
    return dict(start=start, width=width, slew=SLEW, level0=level0, level1=level1, middle=at(0.5), near=at(0.2),
                far=at(0.45), step=SLEW / 20, stop=start + width + RAMP + 0.5e-9)


CASES_DRAWN = [(name, high) for name in SHAPES for high in (True, False)]


def render_shapes(cases):
    return ENVIRONMENT.get_template("pulse_source.sp.j2").render(cases=cases)


@pytest.fixture(scope="module")
def shapes(tmp_path_factory):
    cases = [shape_case(SHAPES[name], high) for name, high in CASES_DRAWN]
    expect = [f"{figure}_{k}" for k in range(len(cases)) for figure in FIGURES]
    figures = simulate(render_shapes(cases), tmp_path_factory.mktemp("shapes"), expect)
    return cases, figures


@pytest.mark.parametrize("name, high", CASES_DRAWN)
def test_pulse_shape(shapes, name, high):
    cases, figures = shapes
    k = CASES_DRAWN.index((name, high))
    case = cases[k]
    width = case["width"]
    swing = case["level1"] - case["level0"]
    slope = swing * 0.6 / SLEW

    # 50% crossings
    assert figures[f"first_{k}"] == pytest.approx(case["start"], abs=TIME_RESOLUTION)
    assert figures[f"second_{k}"] - figures[f"first_{k}"] == pytest.approx(width, abs=TIME_RESOLUTION)

    # peak short of the rail below the ramp length only
    peak = figures[f"high_{k}"] if high else figures[f"low_{k}"]
    rest = figures[f"low_{k}"] if high else figures[f"high_{k}"]
    assert peak == pytest.approx(case["level0"] + swing * min(1.0, 0.5 + 0.3 * width / SLEW), abs=LEVEL_RESOLUTION)
    assert rest == pytest.approx(case["level0"], abs=LEVEL_RESOLUTION)

    # both edges at the clock's slope
    rising = (case["far"] - case["near"]) / (figures[f"lead_far_{k}"] - figures[f"lead_near_{k}"])
    falling = (case["near"] - case["far"]) / (figures[f"trail_near_{k}"] - figures[f"trail_far_{k}"])
    assert rising == pytest.approx(slope, rel=1e-4)
    assert falling == pytest.approx(-slope, rel=1e-4)


def test_triangle_meets_trapezoid_at_the_ramp(shapes):
    cases, figures = shapes
    for high in (True, False):
        below = CASES_DRAWN.index(("below the ramp", high))
        above = CASES_DRAWN.index(("above the ramp", high))
        key = "high" if high else "low"
        assert abs(figures[f"{key}_{below}"] - figures[f"{key}_{above}"]) < 1e-3 * VDD


def test_a_deck_without_its_width_fails(tmp_path):
    text = render_shapes([shape_case(RAMP / 2, True)])
    line = f"let x = {RAMP / 2:.9g}\n"
    assert line in text
    with pytest.raises(RunError):
        simulate(text.replace(line, ""), tmp_path, [f"{figure}_0" for figure in FIGURES])


# SEARCH FLOOR

def pulse_row(seed, width, **change):
    row = measure.pulse_search(CELL, VDD, True, 1, 18.7e-12, seed, width, GUESS, chain=0)
    row.update(change)
    return row


def search(name, rows):
    return measure.run_searches("test", CELL, CORNER, [(name, rows)], STEP, LOAD)[name]


@pytest.fixture(scope="module")
def free():
    return search("pulse_free", [pulse_row(100e-12, 15e-12)])[0]


def test_first_width_is_clamped_to_the_floor(free):
    # seed and first step lie below zero, where no pulse can be drawn
    found = search("pulse_seed_below_floor", [pulse_row(-100e-12, 3e-12)])[0]
    assert found["lower"] >= measure.PULSE_FLOOR
    assert found["value"] == pytest.approx(free["value"], abs=2 * measure.TOLERANCE)


def test_floor_just_below_the_width_still_finds_it(free):
    found = search("pulse_floor_below", [pulse_row(100e-12, 15e-12, xmin=0.95 * free["value"])])[0]
    assert found["lower"] >= 0.95 * free["value"]
    assert found["value"] == pytest.approx(free["value"], abs=2 * measure.TOLERANCE)


def test_pass_at_the_floor_fails_the_run(free):
    rows = [pulse_row(100e-12, 15e-12, xmin=1.05 * free["value"])]
    run = measure.constraint_run("test", CELL, CORNER, "pulse_floor_above", rows, STEP, LOAD)
    figures = runner.run_all([run])[0]
    assert figures["failed_0"] == 1
    assert figures["floor_0"] == 1
    with pytest.raises(RunError):
        measure.search_results(figures, rows, str(run.folder))


@pytest.mark.parametrize("slew", [0.0, -18.7e-12, math.nan])
def test_pulse_search_needs_a_positive_slew(slew):
    with pytest.raises(ValueError):
        measure.pulse_search(CELL, VDD, True, 1, slew, 100e-12, 15e-12, GUESS)


# SECOND SIMULATION

MARGIN = 0.03
SETTLE = 0.5e-9
WINDOW = 2e-9
SECOND_STEP = 10e-12
STATES = {0: dict(D=0, SI=0, SE=0), 1: dict(D=0, SI=1, SE=1)}


def committed_entry(table, slew):
    """One min_pulse_width entry of ulv_sdff_1 in the committed Liberty, in ns."""
    found = libparse.timing_tables(libparse.parse(LIB.read_text()))[
        ("ulv_sdff_1", "CLK", "CLK", "min_pulse_width", table)]
    return found["values"][found["index_1"].index(slew)]


def clock_points(start, width, slew, level0, level1):
    """The pulse as the lower of a rising and a falling ramp, clipped to the rails, at full precision."""
    ramp = slew / 0.6

    def level(time):
        rising = (time - start) / ramp + 0.5
        falling = (start + width - time) / ramp + 0.5
        return level0 + (level1 - level0) * min(1.0, max(0.0, min(rising, falling)))

    knees = sorted({0.0, start - ramp / 2, start + ramp / 2, start + width / 2, start + width - ramp / 2,
                    start + width + ramp / 2})
    times = [knees[0]]
    for time in knees[1:]:
        if time > times[-1] + 1e-15:
            times.append(time)
    return [(repr(time), repr(level(time))) for time in times]


def second_simulation(width, slew, high, folder):
    """Whether each stored value and its Q come out right after one CLK pulse of this 50% width."""
    ramp = slew / 0.6
    start = SETTLE + ramp / 2
    stop = start + width + ramp / 2 + WINDOW
    level0, level1 = (0.0, VDD) if high else (VDD, 0.0)
    supplies = dict(VPWR="vpwr", VPB="vpwr", VGND="0", VNB="0")
    copies = []
    for value, levels in STATES.items():
        assert CELL.next_value(levels) == value
        nets = [supplies.get(port, "clk" if port == CELL.clock else f"{port.lower()}{value}")
                for port in CELL.ports()]
        master = value if high else 1 - value
        probes = {f"q_{value}": f"q{value}"}
        probes.update({f"{node}_{value}": f"xcopy{value}.{node}" for node in measure.storage_nodes(CELL)})
        copies.append(dict(value=value, levels={pin: VDD * bit for pin, bit in levels.items()}, nets=nets,
                           start=CELL.storage_levels(master, 1 - value, VDD), probes=probes))
    text = ENVIRONMENT.get_template("pulse_cell.sp.j2").render(
        models=corners.model_library(), process=CORNER.process, temp=CORNER.temp, netlist=CELL.path, cell=CELL.name,
        vdd=VDD, load=LOAD, copies=copies, clock=clock_points(start, width, slew, level0, level1), step=SECOND_STEP,
        stop=stop)
    figures = simulate(text, folder, [name for copy in copies for name in copy["probes"]])
    right = {}
    for copy in copies:
        value = copy["value"]
        wanted = dict(CELL.storage_levels(value, value, VDD), q=VDD * value)
        right[value] = all(abs(figures[f"{node}_{value}"] - level) < 0.1 * VDD for node, level in wanted.items())
    return right


def judge_entry(entry, slew, high, folder):
    """Whether both values are right after a pulse slightly wider than entry, and after one slightly narrower."""
    wider = second_simulation(entry * (1 + MARGIN), slew, high, folder / "wider")
    narrower = second_simulation(entry * (1 - MARGIN), slew, high, folder / "narrower")
    return all(wider.values()), all(narrower.values())


def test_committed_high_pulse_against_a_second_simulation(tmp_path):
    entry = committed_entry("rise_constraint", 0.101)
    wider, narrower = judge_entry(entry * 1e-9, 0.101e-9, True, tmp_path)
    assert wider, f"a CLK high pulse {MARGIN:.0%} wider than {entry} ns loses the stored value"
    assert not narrower, f"a CLK high pulse {MARGIN:.0%} narrower than {entry} ns still stores the value"


def test_entry_outside_the_index_is_refused():
    with pytest.raises(ValueError):
        committed_entry("rise_constraint", 0.102)
    with pytest.raises(KeyError):
        committed_entry("rise_transition", 0.101)


# EDGE PRECISION

ROUND = 123.456e-9
SHIFT = 0.3e-12
EDGE_RAMP = 100e-12
# meas returns 7 significant digits, 0.1 ps at 123 ns
CROSS_RESOLUTION = 0.1e-12


@pytest.fixture(scope="module")
def crossings(tmp_path_factory):
    cases = [dict(start=ROUND + shift, ramp=EDGE_RAMP, substituted=substituted)
             for substituted in (False, True) for shift in (0.0, SHIFT)]
    text = ENVIRONMENT.get_template("edge_precision.sp.j2").render(cases=cases, vdd=VDD, step=10e-12)
    figures = simulate(text, tmp_path_factory.mktemp("precision"), [f"cross_{k}" for k in range(len(cases))])
    return [figures[f"cross_{k}"] for k in range(len(cases))]


def test_an_edge_drawn_by_the_deck_macro_moves_by_a_fraction_of_a_picosecond(crossings):
    assert crossings[1] - crossings[0] == pytest.approx(SHIFT, abs=CROSS_RESOLUTION)
    assert crossings[0] == pytest.approx(ROUND + EDGE_RAMP / 2, abs=CROSS_RESOLUTION)


def test_substituted_times_lose_the_shift(crossings):
    assert abs(crossings[3] - crossings[2]) < CROSS_RESOLUTION


def test_no_deck_draws_a_source_from_substituted_times():
    drawn = [f"{path.name}: {line.strip()}" for path in sorted(runner.DECKS.glob("*.j2"))
             for line in path.read_text().splitlines() if "[pwl]" in line and "$&" in line]
    assert drawn == []
