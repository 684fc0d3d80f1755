import copy
import json
import re
import subprocess
from pathlib import Path

import pytest
from conftest import CORNER, require

from ifclockstudy import liberty
from ifclockstudy.tables import interpolate2

CASES = Path(__file__).parent / "cases"
STATES = ({"SI": 0, "SE": 0}, {"SI": 1, "SE": 0})
CONDITIONS = ("!SI&!SE", "SI&!SE")
CLOCK_SLEW = 0.3
DATA_SLEW = 0.8

# Offsets in ns that make each side state lead somewhere
CROSSING = [[0.012, 0.04, -0.03],
            [-0.015, -0.02, -0.09],
            [0.025, -0.035, -0.05]]
# Offsets in ns that keep the second state below the first everywhere
BELOW = [[-0.03] * 3, [-0.05] * 3, [-0.07] * 3]


@pytest.fixture
def record():
    return json.loads((CASES / "sdff_record.json").read_text())


def moved(table, offsets):
    found = copy.deepcopy(table)
    found["values"] = [[v + o for v, o in zip(row, shift)] for row, shift in zip(table["values"], offsets)]
    return found


def split_hold(record, fall_too):
    """D hold written by side state, the second state's rise table crossing the first. With fall_too the fall
    table is split as well, its second state lower everywhere, and otherwise it stands without a when beside
    them. Returns the D hold groups as written."""
    hold = next(t for t in record["timing"] if t["pin"] == "D" and t["timing_type"] == "hold_rising")
    place = record["timing"].index(hold)
    rise, fall = hold["tables"]["rise_constraint"], hold["tables"]["fall_constraint"]
    groups = []
    for condition, rise_offsets, fall_offsets in zip(CONDITIONS, ([[0.0] * 3] * 3, CROSSING), ([[0.0] * 3] * 3, BELOW)):
        tables = {"rise_constraint": moved(rise, rise_offsets)}
        if fall_too:
            tables["fall_constraint"] = moved(fall, fall_offsets)
        groups.append(dict(hold, when=condition, tables=tables))
    if fall_too:
        record["timing"][place:place + 1] = groups
    else:
        hold["tables"] = {"fall_constraint": fall}
        record["timing"][place + 1:place + 1] = groups
    return [t for t in record["timing"] if t["pin"] == "D" and t["timing_type"] == "hold_rising"]


def lookup(table):
    return interpolate2(table["index_1"], table["index_2"], table["values"], CLOCK_SLEW, DATA_SLEW)


def sta_margins(tmp_path, record, levels):
    """The library hold time of each edge of D from OpenSTA, in ns, or None where it times no check."""
    (tmp_path / "cell.lib").write_text(liberty.render_library([record], "sdff", CORNER))
    for name in ("top.v", "hold_checks.tcl"):
        (tmp_path / name).write_text((CASES / "side_states" / name).read_text())
    (tmp_path / "levels.tcl").write_text("".join(f"set_case_analysis {level} [get_ports {pin}]\n"
                                                 for pin, level in (levels or {}).items()))
    run = subprocess.run([require("sta", "OpenSTA 3.1"), "-no_init", "-no_splash", "-exit", "hold_checks.tcl"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log
    found = dict(line.split() for line in run.stdout.splitlines())
    assert sorted(found) == ["fall", "rise"], log
    return {edge: None if value == "none" else float(value) * 1e9 for edge, value in found.items()}


@pytest.mark.parametrize("levels", [None, *STATES], ids=["free", "SI0_SE0", "SI1_SE0"])
def test_opensta_times_each_edge_in_its_own_side_state(tmp_path, record, levels):
    groups = split_hold(record, fall_too=True)
    rise = [lookup(g["tables"]["rise_constraint"]) for g in groups]
    fall = [lookup(g["tables"]["fall_constraint"]) for g in groups]
    assert abs(rise[0] - rise[1]) > 0.02 and fall[0] - fall[1] > 0.02
    margins = sta_margins(tmp_path, record, levels)
    state = None if levels is None else STATES.index(levels)
    assert margins["rise"] == pytest.approx(max(rise) if state is None else rise[state], abs=1e-6)
    assert margins["fall"] == pytest.approx(max(fall) if state is None else fall[state], abs=1e-6)


@pytest.mark.parametrize("levels", [None, STATES[0]], ids=["free", "SI0_SE0"])
def test_opensta_drops_an_unconditional_hold_once_the_side_pins_are_constant(tmp_path, record, levels):
    whole = split_hold(record, fall_too=False)[0]["tables"]["fall_constraint"]
    margins = sta_margins(tmp_path, record, levels)
    if levels is None:
        assert margins["fall"] == pytest.approx(lookup(whole), abs=1e-6)
    else:
        assert margins["fall"] is None
