import shutil

import pytest

from ifclockstudy import cells, corners, measure
from ifclockstudy.spiceout import RunError

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

CORNER = corners.parse("tt_025C_1v80")
CELL = cells.get("ulv_sdff_1")
STATE = dict(SI=0, SE=0)
STEP = 20e-12
LOAD = 2e-15


def setup_rows(seed, width, **change):
    row = measure.search(CELL, CORNER.vdd, "D", "setup", "rise", STATE, 30e-12, 30e-12, seed, width, chain=0)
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


def test_a_failing_reference_fails_the_run():
    # data after the clock at the reference offset: the new value is never stored
    with pytest.raises(RunError):
        run("bad_reference", [setup_rows(10e-12, 5e-12, long=-200e-12)])
