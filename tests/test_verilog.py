import re
from pathlib import Path

import pytest

from ifclockstudy import verilog
from ifclockstudy.checks import libparse

ROOT = Path(__file__).resolve().parent.parent
LIBS = sorted((ROOT / "libs" / "tt_025C_1v80").glob("*.lib"))


def tables():
    found = {}
    for path in LIBS:
        found.update(libparse.timing_tables(libparse.parse(path.read_text())))
    return found


@pytest.mark.parametrize("cell", ["ulv_sdff_1", "ulv_sdff_iso_1"])
def test_committed_model_is_what_the_generator_writes(cell):
    assert (ROOT / "cells" / "verilog" / f"{cell}.v").read_text() == verilog.render(cell, tables())


def test_each_specify_figure_is_the_middle_entry():
    found = tables()
    text = verilog.render("ulv_sdff_1", found)
    rise, fall = re.search(r"\(posedge CLK => \(Q \+: SE \? SI : D\)\) = \(([-\d.]+), ([-\d.]+)\);", text).groups()
    cell_rise = found[("ulv_sdff_1", "Q", "CLK", "rising_edge", "cell_rise")]
    cell_fall = found[("ulv_sdff_1", "Q", "CLK", "rising_edge", "cell_fall")]
    assert float(rise) == pytest.approx(cell_rise["values"][3][3], abs=1e-4)
    assert float(fall) == pytest.approx(cell_fall["values"][3][3], abs=1e-4)
    setup, hold = re.search(r"\$setuphold\(posedge CLK, negedge SE, ([-\d.]+), ([-\d.]+)\);", text).groups()
    table = found[("ulv_sdff_1", "SE", "CLK", "setup_rising", "fall_constraint")]
    assert float(setup) == pytest.approx(table["values"][len(table["index_1"]) // 2][len(table["index_2"]) // 2],
                                         abs=1e-4)


def test_a_missing_delay_fails_and_a_missing_constraint_is_not_claimed():
    found = {k: v for k, v in tables().items() if k[4] != "cell_fall"}
    with pytest.raises(KeyError):
        verilog.render("ulv_sdff_1", found)
    found = {k: v for k, v in tables().items() if not (k[0] == "ulv_sdff_1" and k[1] == "D" and k[3] == "hold_rising")}
    text = verilog.render("ulv_sdff_1", found)
    assert "$setuphold(posedge CLK, posedge D" not in text
    assert "$setuphold(posedge CLK, posedge SI" in text
