import pytest

from ifclockstudy import cells, corners, measure, runner
from ifclockstudy.spiceout import RunError

CORNER = corners.parse("tt_025C_1v80")
CELL = cells.get("ulv_sdff_1")
# 20 to 80% in 0.6 ps is the probe's 1 ps full-swing edge
SLEW = 0.6 * measure.PROBE_RAMP
STEP = 1e-12


def test_the_probe_finds_what_the_delay_deck_finds_after_the_same_edge():
    probed = measure.probe([CELL.name], CORNER)[CELL.name]
    edges = measure.clock_edges(CELL, CORNER.vdd, state=measure.first_states(CELL))
    points = [dict(slew=SLEW, load=measure.LIGHT_LOAD, window=2e-9)]
    run = measure.delay_run("test", CELL, CORNER, "probe_second", points, edges, STEP, 0.2e-9)
    found = measure.delay_results(runner.run_all([run])[0], points, edges, str(run.folder))
    slowest = max(result["delay"] for result in found)
    assert probed == pytest.approx(slowest, rel=0.02)
    assert 50e-12 < probed < 500e-12


def test_a_cell_that_has_not_switched_at_the_last_widening_fails(monkeypatch):
    # a 50 ps window is shorter than the flip-flop's CLK-to-Q at 1.8 V
    monkeypatch.setattr(measure, "PROBE_LIMIT", 1)
    with pytest.raises(RunError, match="did not switch"):
        measure.probe([CELL.name], CORNER)
