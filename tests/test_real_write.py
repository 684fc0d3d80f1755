import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ifclockstudy import cells, corners, measure, runner, study
from ifclockstudy.spiceout import ERRORS, RunError

pytestmark = pytest.mark.usefixtures("ngspice")

CASES = Path(__file__).parent / "cases" / "write"
CORNER = corners.parse("tt_025C_1v80")
CELL = cells.get("ulv_sdff_1")
VDD = CORNER.vdd
STATE = dict(SI=0, SE=0)
RELATED = 233.7e-12
CONSTRAINED = 83.1e-12
# the middle of the flip-flop's load index, where constraints are searched
LOAD = 5e-15
# The 1.8 V pre-run's first guess (the slowest probe) and CLK-to-Q plus Q transition at 5 fF, from our run.
GUESS = 149.8644e-12
DELAY = 334.1885e-12
RESOLUTION = 0.01e-12
FIGURE = re.compile(r"^(capture|crossing|final|delay|transition)\s+=\s+(\S+)")


def project_hold():
    row = measure.search(CELL, VDD, "D", "hold", "fall", STATE, RELATED, CONSTRAINED,
                         measure.first_seed("hold", GUESS), 0.1 * GUESS, GUESS, chain=0, delay=DELAY)
    step = study.steps(CORNER.name)["constraint"]
    return measure.run_searches("test", CELL, CORNER, [("real_write_hold", [row])], step, LOAD)["real_write_hold"][0]


# INDEPENDENT DECK

# Both decks hold D at its pre-capture level for one long offset, the settling time and the ramps before it falls
# ahead of the clock, since a floating mux node leaks from where the rise left it. HIGH runs 50% to 50%.
SETTLE = GUESS / 2
REST = measure.LONG_OFFSET * DELAY + CONSTRAINED
HIGH = REST + SETTLE + RELATED / 1.2 + CONSTRAINED / 0.6
WRITE_START = 0.5e-9
WRITE_WIDTH = 1e-9
CAPTURE = WRITE_START + WRITE_WIDTH + HIGH + 1e-9
STOP = CAPTURE + 1.5e-9


def points(pairs):
    assert all(b[0] > a[0] for a, b in zip(pairs, pairs[1:]))
    return " ".join(f"{time!r} {level!r}" for time, level in pairs)


def stimulus(offset):
    """CLK and D, with D falling offset after the capture edge, or not at all."""
    clock_ramp, data_ramp = RELATED / 0.6, CONSTRAINED / 0.6
    clock = [(0.0, 0.0), (WRITE_START - clock_ramp / 2, 0.0), (WRITE_START + clock_ramp / 2, VDD),
             (WRITE_START + WRITE_WIDTH - clock_ramp / 2, VDD), (WRITE_START + WRITE_WIDTH + clock_ramp / 2, 0.0),
             (CAPTURE - clock_ramp / 2, 0.0), (CAPTURE + clock_ramp / 2, VDD)]
    rise = CAPTURE + min(offset or 0.0, 0.0) - HIGH
    data = [(0.0, 0.0), (rise - data_ramp / 2, 0.0), (rise + data_ramp / 2, VDD)]
    if offset is not None:
        data += [(CAPTURE + offset - data_ramp / 2, VDD), (CAPTURE + offset + data_ramp / 2, 0.0)]
    return points(clock), points(data)


def simulate(name, folder, **values):
    """Measures that one run of a deck of tests/cases/write prints, with every ngspice error raised."""
    folder.mkdir(parents=True, exist_ok=True)
    # a find at the stop time itself can miss the last point and print nothing
    (folder / "deck.sp").write_text((CASES / name).read_text().format(
        models=corners.model_library(), netlist=CELL.path, load=LOAD, end=values["stop"] - 1e-12, **values))
    logged = subprocess.run([runner.ngspice(), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600).stdout
    for line in logged.splitlines():
        if any(pattern.search(line) for pattern in ERRORS):
            raise RunError(f"{folder}: {line.strip()}")
    return {m.group(1): float(m.group(2)) for m in map(FIGURE.match, logged.splitlines()) if m}


def capture(offset, folder):
    """Whether Q took the new value and stayed in its band, and its CLK-to-Q."""
    clock, data = stimulus(offset)
    found = simulate("hold_fall.sp", folder, clock=clock, data=data, step=study.steps(CORNER.name)["constraint"],
                     stop=STOP)
    if {"capture", "final"} - set(found):
        raise RunError(f"{folder}: measures missing, found {sorted(found)}")
    switched = found["final"] >= 0.95 * VDD
    if "crossing" not in found:
        # Q never crossed mid-rail, which only a Q that stayed at 0 may do
        if switched:
            raise RunError(f"{folder}: Q ended high without a crossing")
        return False, None
    wave = np.loadtxt(folder / "q.txt")
    time, q = wave[:, 0], wave[:, 1]

    # band from Q's first entry after the capture edge to the end of the run
    watched = q[time >= found["capture"]] >= 0.9 * VDD
    entered = np.flatnonzero(watched)
    disturbed = entered.size == 0 or not watched[entered[0]:].all()
    return switched and not disturbed, found["crossing"] - found["capture"]


@pytest.fixture(scope="module")
def independent(tmp_path_factory):
    folder = tmp_path_factory.mktemp("real_write")
    stored, reference = capture(None, folder / "reference")
    assert stored

    def passes(offset):
        stored, delay = capture(offset, folder / f"{offset * 1e12:+.4f}")
        return stored and 0 < delay <= 1.1 * reference

    fail, good = -150e-12, 0.0
    assert passes(good) and not passes(fail)
    while good - fail > RESOLUTION:
        middle = (good + fail) / 2
        if passes(middle):
            good = middle
        else:
            fail = middle
    return good


def test_the_search_agrees_with_a_deck_that_writes_for_itself(independent):
    found = project_hold()
    assert abs(found["value"] - independent) <= measure.TOLERANCE, (
        f"search {found['value'] * 1e12:.3f} ps, independent deck {independent * 1e12:.3f} ps")


# ROWS

def test_a_pulse_row_writes_the_old_value_and_then_moves_the_deciding_pin():
    # value 1 is stored in scan mode (D=0 SI=1 SE=1), where SI decides
    high = measure.pulse_search(CELL, VDD, True, 1, 18.7e-12, 100e-12, 15e-12, GUESS)
    low = measure.pulse_search(CELL, VDD, False, 1, 18.7e-12, 100e-12, 15e-12, GUESS)
    for row in (high, low):
        assert (row["SI_vs"], row["SI_v0"], row["SI_v1"]) == (0.0, VDD, VDD)
        assert row["D_vs"] == row["D_v0"] == 0.0 and row["SE_vs"] == row["SE_v0"] == VDD
        # both storage nodes hold 0, and each holds the inverse of the stored value in this cell
        assert (row["ic_m1"], row["ic_s1"]) == (VDD, VDD)
        assert row["prior"] == 0 and row["write"] > row["related_slew"] / 0.6
    assert (high["clock0"], low["clock0"]) == (0.0, VDD)


@pytest.fixture(scope="module")
def edges():
    """Searches that draw large setup offsets on both sides of the clock, a negative hold and low pulses."""
    step = study.steps(CORNER.name)["constraint"]
    jobs = [("edge_setup", [measure.search(CELL, VDD, "D", "setup", "rise", STATE, 47.2e-12, 47.2e-12, 5e-9, 1e-9,
                                           GUESS, chain=0)]),
            ("edge_hold", [measure.search(CELL, VDD, "D", "hold", "fall", STATE, 47.2e-12, 47.2e-12, -1e-9, 0.5e-9,
                                          GUESS, chain=0)]),
            *((f"edge_pulse_{value}", [measure.pulse_search(CELL, VDD, False, value, 47.2e-12, measure.PULSE_FLOOR,
                                                            5e-12, GUESS, chain=0)]) for value in (0, 1))]
    return measure.run_searches("test", CELL, CORNER, jobs, step, LOAD)


def test_searches_at_the_edges_draw_sources_in_order(edges):
    (setup,), (hold,) = edges["edge_setup"], edges["edge_hold"]
    pulses = edges["edge_pulse_0"] + edges["edge_pulse_1"]
    # the setup bracket reached data after the clock, and the hold bracket data well ahead of it
    # the setup bracket doubles down through 6, 4, 3 and 1 ns to data 3 ns after the clock
    assert setup["widened"] == 5 and 0 < setup["value"] < 150e-12
    # the hold bracket starts with data 0.5 ns ahead of the clock
    assert hold["lower"] < hold["value"] < 0
    assert all(p["value"] > measure.PULSE_FLOOR for p in pulses)


def test_a_write_shorter_than_its_clock_ramp_is_counted_and_fails():
    row = measure.search(CELL, VDD, "D", "setup", "rise", STATE, 47.2e-12, 47.2e-12, 60e-12, 10e-12, GUESS,
                         chain=0)
    row["write"] = 0.5 * row["related_slew"] / 0.6
    run = measure.constraint_run("test", CELL, CORNER, "short_write", [row], study.steps(CORNER.name)["constraint"],
                                 LOAD)
    # ngspice draws the reversed pulse as it likes, and what it stores then may break the run on its own
    with pytest.raises(RunError):
        figures = runner.run_all([run])[0]
        measure.search_results(figures, [row], str(run.folder))
    printed = re.search(r"^disordered_0 = (\S+)$", (run.folder / "run.log").read_text(), re.M)
    assert printed and float(printed.group(1)) >= 1


# DELAY DECK

SLEW = 101e-12


def written_delay(edge, folder):
    """CLK-to-Q and Q transition after a write of the other value and a move of the pin that decides this one."""
    value, side = edge["value"], edge["side"]
    deciding = next(p for p in side if CELL.next_value(dict(side, **{p: 1 - side[p]})) != value)
    ramp = SLEW / 0.6
    start, width = 0.5e-9, 1e-9
    move = start + width + ramp + 0.5e-9
    clock_edge = move + ramp + measure.LONG_OFFSET * DELAY + SLEW + ramp
    stop = clock_edge + 4e-9
    clock = [(0.0, 0.0), (start - ramp / 2, 0.0), (start + ramp / 2, VDD), (start + width - ramp / 2, VDD),
             (start + width + ramp / 2, 0.0), (clock_edge - ramp / 2, 0.0), (clock_edge + ramp / 2, VDD)]
    pins = {}
    for pin, level in side.items():
        first = 1 - level if pin == deciding else level
        pins[pin.lower()] = points([(0.0, VDD * first), (move, VDD * first), (move + ramp, VDD * level)])
    low, high = 0.2 * VDD, 0.8 * VDD
    found = simulate("clock_to_q.sp", folder, clock=points(clock), step=study.steps(CORNER.name)["delay"], stop=stop,
                     edge=edge["output"], trig=low if value else high, targ=high if value else low, **pins)
    if {"delay", "transition", "final"} - set(found) or abs(found["final"] - VDD * value) > 0.01 * VDD:
        raise RunError(f"{folder}: Q did not settle at {value}")
    return found["delay"], found["transition"]


def test_the_delay_deck_agrees_with_a_real_write(tmp_path):
    # the delay deck starts each edge from storage nodes set by initial conditions and static pins
    edges = measure.clock_edges(CELL, VDD, state=measure.first_states(CELL))
    window = measure.window(SLEW, LOAD, lambda load: DELAY)
    points_ = [dict(slew=SLEW, load=LOAD, window=window)]
    run = measure.delay_run("test", CELL, CORNER, "real_write_delay", points_, edges,
                            study.steps(CORNER.name)["delay"], SLEW / 1.2 + GUESS / 2)
    for result in measure.delay_results(runner.run_all([run])[0], points_, edges, str(run.folder)):
        delay, transition = written_delay(result["edge"], tmp_path / result["edge"]["name"])
        for deck, written in ((result["delay"], delay), (result["transition"], transition)):
            assert abs(deck - written) <= min(0.1e-12, 1e-3 * written)
