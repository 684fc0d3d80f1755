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
