import dataclasses
import subprocess
from pathlib import Path

import jinja2
import pytest

from ifclockstudy import cells, corners, measure, runner
from ifclockstudy.spiceout import RunError, read_figures, require

pytestmark = pytest.mark.usefixtures("ngspice")

CASES = Path(__file__).parent / "cases" / "disturb"
CORNER = corners.parse("tt_025C_1v80")
VDD = CORNER.vdd
FIGURES = ("switched", "crossed", "disturbed", "tq")

# The test deck imports the deck's judging macro, so it renders in the runner's environment with one more folder.
ENVIRONMENT = runner._environment.overlay(loader=jinja2.FileSystemLoader([str(CASES), str(runner.DECKS)]))


def simulate(text, folder, expect):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        code = subprocess.call([runner.ngspice(), "-b", "deck.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=600)
    logged = (folder / "run.log").read_text(errors="replace")
    if code != 0:
        raise RunError(f"{folder}: ngspice exited with {code}")
    figures = read_figures(logged, str(folder / "run.log"))
    require(figures, expect, str(folder / "run.log"))
    return figures


# BAND WATCH ON A DRAWN Q

TCAP = 1e-9
TEND = TCAP + 1.2e-9
STOP = TCAP + 1.5e-9
# Q's edge is centred this long after the capture edge where it switches after it
CROSSING = 250e-12


def level(expect, share):
    """The level a share of the swing away from the rail of expect, toward the other rail."""
    return VDD * (1 - share) if expect else VDD * share


def drawn_q(expect, entering, depth, at, wobble=False):
    """Q switching to expect before the capture edge (in the band there) or after it, with a dip of depth
    (a share of the swing) that bottoms out at TCAP + at, 50 ps down and 50 ps back."""
    switch = TCAP + CROSSING if entering else 250e-12
    points = [(0.0, level(expect, 1.0)), (switch - 50e-12, level(expect, 1.0))]
    if wobble:
        # most of the way to the band, back below it, and only then in
        points += [(switch + 50e-12, level(expect, 0.15)), (switch + 150e-12, level(expect, 0.4)),
                   (switch + 250e-12, level(expect, 0.0))]
    else:
        points.append((switch + 50e-12, level(expect, 0.0)))
    if depth:
        bottom = TCAP + at
        points += [(bottom - 50e-12, level(expect, 0.0)), (bottom, level(expect, depth)),
                   (bottom + 50e-12, level(expect, 0.0))]
    points.append((STOP, level(expect, 0.0)))
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))
    return points


def last_crossing(points):
    middle = VDD / 2
    found = None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - middle) * (v1 - middle) < 0:
            found = t0 + (middle - v0) * (t1 - t0) / (v1 - v0)
    return found


# name: entering, depth, bottom after the capture edge, wobble before the first entry, disturbed
SHAPES = {
    "clean": (True, 0.0, None, False, False),
    "5% dip": (True, 0.05, 600e-12, False, False),
    "9.5% dip": (True, 0.095, 600e-12, False, False),
    "10.5% dip": (True, 0.105, 600e-12, False, True),
    "28% dip": (True, 0.28, 600e-12, False, True),
    "28% dip past the window": (True, 0.28, 1.3e-9, False, False),
    "wobble before the first entry": (True, 0.0, None, True, False),
    "in band, clean": (False, 0.0, None, False, False),
    "in band, 5% dip": (False, 0.05, 600e-12, False, False),
    "in band, 9.5% dip": (False, 0.095, 600e-12, False, False),
    "in band, 10.5% dip": (False, 0.105, 600e-12, False, True),
    "in band, 28% dip": (False, 0.28, 600e-12, False, True),
    "in band, 39% dip at the capture edge": (False, 0.39, 60e-12, False, True),
    "in band, 28% dip before the capture edge": (False, 0.28, -400e-12, False, False),
}
DRAWN = [(name, expect) for name in SHAPES for expect in (1, 0)]
# every shape once in each order, so that each clean shape runs both after and before a dip
SEQUENCE = DRAWN + DRAWN[::-1]


@pytest.fixture(scope="module")
def band(tmp_path_factory):
    cases = []
    for name, expect in SEQUENCE:
        entering, depth, at, wobble, _ = SHAPES[name]
        cases.append(dict(expect=expect, tcap=TCAP, tend=TEND, stop=STOP,
                          points=drawn_q(expect, entering, depth, at, wobble)))
    text = ENVIRONMENT.get_template("band.sp.j2").render(cases=cases, vdd=VDD, step=10e-12)
    expect = [f"{figure}_{k}" for k in range(len(cases)) for figure in FIGURES]
    return simulate(text, tmp_path_factory.mktemp("band"), expect)


@pytest.mark.parametrize("order", ["first", "second"])
@pytest.mark.parametrize("name, expect", DRAWN)
def test_band_watch(band, name, expect, order):
    entering, depth, at, wobble, disturbed = SHAPES[name]
    k = DRAWN.index((name, expect)) if order == "first" else len(SEQUENCE) - 1 - DRAWN.index((name, expect))
    assert SEQUENCE[k] == (name, expect)
    assert band[f"disturbed_{k}"] == int(disturbed)
    assert band[f"switched_{k}"] == 1
    assert band[f"crossed_{k}"] == int(entering)
    if entering:
        crossing = last_crossing(drawn_q(expect, entering, depth, at, wobble))
        assert band[f"tq_{k}"] == pytest.approx(crossing - TCAP, abs=0.01e-12)


def test_a_band_deck_without_its_window_fails(tmp_path):
    case = dict(expect=1, tcap=TCAP, tend=TEND, stop=STOP, points=drawn_q(1, True, 0.28, 600e-12))
    text = ENVIRONMENT.get_template("band.sp.j2").render(cases=[case], vdd=VDD, step=10e-12)
    line = f"let tend = {TEND:.9g}\n"
    assert line in text
    with pytest.raises(RunError):
        simulate(text.replace(line, ""), tmp_path, [f"{figure}_0" for figure in FIGURES])


def test_the_constraint_deck_judges_with_the_same_lines():
    cell = cells.get("ulv_sdff_1")
    row = measure.search(cell, VDD, "D", "hold", "fall", dict(SI=0, SE=0), 47.2e-12, 47.2e-12, 0.0, 15e-12, GUESS)
    run = measure.constraint_run("test", cell, CORNER, "judged_lines", [row], STEP, LOAD)
    text = runner.render(run.template, dict(run.context, corner=run.corner))
    deck = [line.strip() for line in text.splitlines() if line.strip()]
    judged = ENVIRONMENT.get_template("_judge.sp.j2").module.read("q", VDD)
    lines = [line.strip() for line in str(judged).splitlines() if line.strip()]
    start = deck.index(lines[0])
    assert deck[start:start + len(lines)] == lines


# WHOLE SEARCH ON A CELL WITH A PLANTED DIP

GUESS = 150e-12
STEP = 20e-12
LOAD = 5e-15
SLEW = 47.2e-12
BASE = cells.get("ulv_sdff_1")


def bumped(share):
    """ulv_sdff_1 inside a wrapper whose Q dips toward mid-rail by share of the swing after each clock edge."""
    name = f"ulv_sdff_1_bump_{share}"
    return dataclasses.replace(BASE, name=name, netlist=CASES / f"{name}.spice",
                               master={f"xcore.{n}": inverted for n, inverted in BASE.master.items()},
                               slave={f"xcore.{n}": inverted for n, inverted in BASE.slave.items()})


def hold_row(cell):
    return measure.search(cell, VDD, "D", "hold", "fall", dict(SI=0, SE=0), SLEW, SLEW, 0.0, 0.1 * GUESS, GUESS,
                          chain=0)


def hold_figures(cell):
    run = measure.constraint_run("test", cell, CORNER, "bumped_hold", [hold_row(cell)], STEP, LOAD)
    return run, runner.run_all([run])[0]


@pytest.fixture(scope="module")
def plain():
    return measure.run_searches("test", BASE, CORNER, [("plain_hold", [hold_row(BASE)])], STEP, LOAD)["plain_hold"][0]


def test_a_dip_of_28_percent_after_every_capture_fails_the_search():
    run, figures = hold_figures(bumped(28))
    # the long-offset capture is already disturbed, so no offset is simulated after it
    assert figures["failed_0"] == 1
    assert figures["steps_0"] == 0
    with pytest.raises(RunError, match="no pass and fail"):
        measure.search_results(figures, [hold_row(bumped(28))], str(run.folder))


def test_a_dip_of_5_percent_leaves_the_hold_within_one_step(plain):
    run, figures = hold_figures(bumped(5))
    found = measure.search_results(figures, [hold_row(bumped(5))], str(run.folder))[0]
    assert abs(found["value"] - plain["value"]) <= measure.TOLERANCE
    assert found["reference"] == pytest.approx(plain["reference"], abs=0.05e-12)
