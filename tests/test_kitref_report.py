from pathlib import Path

import pytest

from ifclockstudy import study
from ifclockstudy.spiceout import RunError

CASES = Path(__file__).parent / "cases"


def test_medians_and_the_cell_furthest_off(tmp_path):
    out = tmp_path / "kitref.md"
    study.kitref_report(CASES / "reference", "run note", out)
    text = out.read_text()
    # absolute errors 10, 5 and 30 percent: median 10, worst 30, cell_b furthest
    assert "| tt_025C_1v80 | 3 | 10.0 | 30.0 | cell_b | 30.0 |" in text
    assert "| tt_025C_1v80 | cell_rise | 2 | 20.0 | 20.0 | 30.0 |" in text
    assert "no constraint median" in text


def test_missing_tables_fail(tmp_path):
    with pytest.raises(RunError):
        study.kitref_report(tmp_path, "run note", tmp_path / "kitref.md")


def test_constraints_by_timing_type_apart_from_the_delay_median(tmp_path):
    out = tmp_path / "kitref.md"
    study.kitref_report(CASES / "reference_constraints", "run note", out)
    text = out.read_text()
    # the delay median holds the one delay entry only
    assert "| tt_025C_1v80 | 1 | 10.0 | 10.0 | cell_a | 10.0 |" in text
    # setup: ours less the kit's 2, -1 and 4 ps, that is 4, 1 and 10 percent
    assert "| tt_025C_1v80 | setup_rising | rise_constraint | 3 | 2.00 | 2.00 | 4.0 | 4.00 |" in text
    assert "| tt_025C_1v80 | hold_rising | fall_constraint | 1 | -10.00 | 10.00 | 50.0 | 10.00 |" in text
    assert "kit_median_error_tt_025C_1v80_constraints_pct is 4.0" in text


def test_a_kit_hold_of_zero_counts_in_ps_only(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "reference.tt_025C_1v80.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
        "cell_a,CLK-Q,rising_edge,cell_rise,0 0,110,100\n"
        "cell_a,CLK-D,hold_rising,rise_constraint,0 0,5,0\n"
        "cell_a,CLK-D,hold_rising,fall_constraint,0 0,-3,0\n"
        "cell_a,CLK-D,hold_rising,fall_constraint,0 1,-9,-10\n")
    study.kitref_report(tmp_path, "run note", tmp_path / "kitref.md")
    text = (tmp_path / "kitref.md").read_text()
    assert "| tt_025C_1v80 | hold_rising | rise_constraint | 1 | 5.00 | 5.00 | none | 5.00 |" in text
    # -3 and +1 ps; only the second has a relative error, 10 percent
    assert "| tt_025C_1v80 | hold_rising | fall_constraint | 2 | -1.00 | 2.00 | 10.0 | 3.00 |" in text


@pytest.mark.parametrize("row", ["cell_a,A-X,combinational,cell_rise,0 0,fast,100",
                                 "cell_a,A-X,combinational,max_capacitance,0 0,1,1",
                                 "cell_a,A-X"])
def test_garbled_or_unknown_rows_fail(tmp_path, row):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "reference.tt_025C_1v80.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\n" + row + "\n")
    with pytest.raises(RunError):
        study.kitref_report(tmp_path, "run note", tmp_path / "kitref.md")
