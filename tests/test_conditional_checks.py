import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ifclockstudy import liberty
from ifclockstudy.tables import interpolate2

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"

CLOCK_SLEW = 0.3
DATA_SLEW = 0.8
TOLERANCE = 1e-3

# Crossing tables, so that the one that wins at the test point loses at some grid corners
OFFSETS = [[0.012, 0.04, -0.03],
           [-0.015, -0.02, -0.09],
           [0.025, -0.035, -0.05]]

NETLIST = """\
module top (CLK, D, SI, SE, Q);
  input CLK, D, SI, SE;
  output Q;
  ulv_sdff_1 flop (.CLK(CLK), .D(D), .SI(SI), .SE(SE), .Q(Q));
endmodule
"""

SCRIPT = f"""\
read_liberty cell.lib
read_verilog top.v
link_design top

create_clock -name clk -period 10 [get_ports CLK]
set_clock_transition {CLOCK_SLEW} [get_clocks clk]
set_input_transition {DATA_SLEW} [get_ports SE]
set_input_delay 0.1 -clock clk [get_ports SE]

report_checks -path_delay min -rise_to [get_pins flop/SE] -format full_clock_expanded \\
  -fields {{slew input_pins}} -digits 6 > rise_constraint.rpt
report_checks -path_delay min -fall_to [get_pins flop/SE] -format full_clock_expanded \\
  -fields {{slew input_pins}} -digits 6 > fall_constraint.rpt
"""

LINE = re.compile(r"^\s*((?:-?\d+\.\d+\s+)+)(?:[\^v]\s+)?(\S.*?)\s*$")


# HELPERS

@pytest.fixture
def sta():
    path = shutil.which("sta")
    if path is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    return path


def hold_tables(record):
    hold = next(a for a in record["timing"] if a["pin"] == "SE" and a["timing_type"] == "hold_rising")
    larger = copy.deepcopy(hold["tables"])
    smaller = copy.deepcopy(hold["tables"])
    for table in smaller.values():
        table["values"] = [[value + offset for value, offset in zip(row, shift)]
                           for row, shift in zip(table["values"], OFFSETS)]
    return hold, larger, smaller


def lookup(table, related, constrained):
    return interpolate2(table["index_1"], table["index_2"], table["values"], related, constrained)


def columns(report, description):
    """Numbers left of the last report line with this description."""
    found = None
    for line in report.splitlines():
        match = LINE.match(line)
        if match and match.group(2) == description:
            found = [float(v) for v in match.group(1).split()]
    assert found is not None, f"no {description!r} line in the report:\n{report}"
    return found


# CASES

@pytest.mark.parametrize("larger_first", [True, False], ids=["first_written_larger", "second_written_larger"])
def test_report_checks_takes_the_larger_conditional_hold(sta, tmp_path, larger_first):
    record = json.loads((CASES / "sdff_record.json").read_text())
    hold, larger, smaller = hold_tables(record)

    # both tables at the test point
    expected = {}
    for name in liberty.CONSTRAINT_TABLES:
        high, low = lookup(larger[name], CLOCK_SLEW, DATA_SLEW), lookup(smaller[name], CLOCK_SLEW, DATA_SLEW)
        assert high - low > 20 * TOLERANCE
        # A swapped lookup must differ, so that a match also shows the clock slew is read as index_1
        assert abs(high - lookup(larger[name], DATA_SLEW, CLOCK_SLEW)) > 20 * TOLERANCE
        expected[name] = high

    # two conditional groups in place of the SE hold
    first, second = (larger, smaller) if larger_first else (smaller, larger)
    place = record["timing"].index(hold)
    record["timing"][place:place + 1] = [
        dict(hold, when="D&!SI", tables=first),
        dict(hold, when="!D&SI", tables=second),
    ]
    text = liberty.render_library([record], "sdff", CORNER)
    assert text.count('when : "D&!SI"') == 1 and text.count('when : "!D&SI"') == 1
    (tmp_path / "cell.lib").write_text(text)
    (tmp_path / "top.v").write_text(NETLIST)
    (tmp_path / "checks.tcl").write_text(SCRIPT)

    # OpenSTA
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "checks.tcl"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log

    # slews and hold time from each report
    for name, value in expected.items():
        path = tmp_path / f"{name}.rpt"
        assert path.exists(), f"OpenSTA wrote no {path.name}:\n{log}"
        report = path.read_text()

        clock = columns(report, "clock clk (rise edge)")
        data = columns(report, "flop/SE (ulv_sdff_1)")
        hold_time = columns(report, "library hold time")
        assert len(clock) == 3 and clock[0] == pytest.approx(CLOCK_SLEW, abs=TOLERANCE), report
        assert len(data) == 3 and data[0] == pytest.approx(DATA_SLEW, abs=TOLERANCE), report
        assert len(hold_time) == 2, report
        assert hold_time[0] == pytest.approx(value, abs=TOLERANCE), report
