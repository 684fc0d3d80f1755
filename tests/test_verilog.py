import re
from pathlib import Path

import pytest

from ifclockstudy import cells, verilog
from ifclockstudy.checks import libparse

ROOT = Path(__file__).resolve().parent.parent
# A 1.8 V build of ulv_sdff_1 (commit f1eb5c9) in which D, SI and SE each have setup and hold on both edges,
# kept so that these tests do not follow which tables a rebuild leaves out.
SAMPLE = ROOT / "tests" / "cases" / "ulv_sdff_sample.lib"
FAST, SLOW = verilog.CORNERS


def tables():
    return libparse.timing_tables(libparse.parse(SAMPLE.read_text()))


def scaled(found, factor):
    """A second corner's tables, every value scaled, so that the two corners' figures all differ."""
    return {key: dict(table, values=[[v * factor for v in row] if isinstance(row, list) else row * factor
                                     for row in table["values"]])
            for key, table in found.items()}


@pytest.mark.parametrize("cell", [name for name, cell in cells.CELLS.items() if cell.library == "ulv"])
def test_committed_model_is_what_the_generator_writes(cell):
    committed = verilog.read_corners(ROOT / "libs")
    assert list(committed) == [c for c in verilog.CORNERS if (ROOT / "libs" / c).is_dir()]
    assert (ROOT / "cells" / "verilog" / f"{cell}.v").read_text() == verilog.render(cell, committed)


def test_each_specify_figure_is_the_middle_entry():
    found = tables()
    text = verilog.render("ulv_sdff_1", {FAST: found})
    rise, fall = re.search(r"\(posedge CLK => \(Q \+: SE \? SI : D\)\) = \(([-\d.]+), ([-\d.]+)\);", text).groups()
    cell_rise = found[("ulv_sdff_1", "Q", "CLK", "rising_edge", "cell_rise")]
    cell_fall = found[("ulv_sdff_1", "Q", "CLK", "rising_edge", "cell_fall")]
    assert float(rise) == pytest.approx(cell_rise["values"][3][3], abs=1e-4)
    assert float(fall) == pytest.approx(cell_fall["values"][3][3], abs=1e-4)
    setup, hold = re.search(r"\$setuphold\(posedge CLK, posedge SE, ([-\d.]+), ([-\d.]+)\);", text).groups()
    table = found[("ulv_sdff_1", "SE", "CLK", "setup_rising", "rise_constraint")]
    assert float(setup) == pytest.approx(table["values"][len(table["index_1"]) // 2][len(table["index_2"]) // 2],
                                         abs=1e-4)

    # D setup is written one table per side state, and the model takes the larger middle entry
    setup = re.search(r"\$setuphold\(posedge CLK, posedge D, ([-\d.]+), ([-\d.]+)\);", text).group(1)
    states = [found[("ulv_sdff_1", "D", "CLK", "setup_rising", "rise_constraint", c)] for c in ("!SI&!SE", "SI&!SE")]
    assert float(setup) == pytest.approx(max(verilog.middle(table) for table in states), abs=1e-4)


def test_two_corners_give_the_fast_figure_as_min_and_typ_and_the_slow_one_as_max():
    fast = tables()
    text = verilog.render("ulv_sdff_1", {FAST: fast, SLOW: scaled(fast, 400.0)})
    number = r"(-?[\d.]+)"
    triplet = ":".join([number] * 3)
    low, typical, high = map(float, re.search(rf"\$width\(posedge CLK, {triplet}\);", text).groups())
    width = fast[("ulv_sdff_1", "CLK", "CLK", "min_pulse_width", "rise_constraint")]["values"]
    assert low == typical == pytest.approx(width[len(width) // 2], abs=1e-4)
    assert high == pytest.approx(400.0 * width[len(width) // 2], abs=1e-4)
    setup = re.search(rf"\$setuphold\(posedge CLK, posedge SE, {triplet}, {triplet}\);", text).groups()
    table = fast[("ulv_sdff_1", "SE", "CLK", "setup_rising", "rise_constraint")]
    value = table["values"][len(table["index_1"]) // 2][len(table["index_2"]) // 2]
    assert float(setup[0]) == float(setup[1]) == pytest.approx(value, abs=1e-4)
    assert float(setup[2]) == pytest.approx(400.0 * value, abs=1e-3)
    assert "min and typ in the tt_025C_1v80 Liberty and max in the tt_025C_0v60 one" in text


def test_a_table_left_out_at_one_corner_is_not_claimed_and_a_lacking_delay_names_the_corner():
    fast = tables()
    slow = {k: v for k, v in scaled(fast, 400.0).items() if not (k[0] == "ulv_sdff_1" and k[1] == "SI")}
    text = verilog.render("ulv_sdff_1", {FAST: fast, SLOW: slow})
    assert "edge SI," not in text and "$setuphold(posedge CLK, posedge D" in text
    slow = {k: v for k, v in scaled(fast, 400.0).items() if k[4] != "cell_rise"}
    with pytest.raises(KeyError, match=SLOW):
        verilog.render("ulv_sdff_1", {FAST: fast, SLOW: slow})
    with pytest.raises(KeyError):
        verilog.render("ulv_sdff_1", {})


def test_a_missing_delay_fails_and_a_missing_constraint_is_not_claimed():
    found = {k: v for k, v in tables().items() if k[4] != "cell_fall"}
    with pytest.raises(KeyError):
        verilog.render("ulv_sdff_1", {FAST: found})
    found = {k: v for k, v in tables().items() if not (k[0] == "ulv_sdff_1" and k[1] == "D" and k[3] == "hold_rising")}
    text = verilog.render("ulv_sdff_1", {FAST: found})
    assert "$setuphold(posedge CLK, posedge D" not in text
    assert "$setuphold(posedge CLK, posedge SI" in text


def test_buffer_model_takes_rise_and_fall_middle_entries_at_both_corners():
    def table(base):
        return dict(index_1=[0.01 * (i + 1) for i in range(7)], index_2=[0.001 * (j + 1) for j in range(7)],
                    values=[[base + i + 0.1 * j for j in range(7)] for i in range(7)])

    def corner(scale):
        return {("ulv_clkbuf_b15_8", "X", "A", "combinational", "cell_rise"): table(1.0 * scale),
                ("ulv_clkbuf_b15_8", "X", "A", "combinational", "cell_fall"): table(20.0 * scale)}

    text = verilog.render("ulv_clkbuf_b15_8", {FAST: corner(1), SLOW: corner(100)})
    assert "(A => X) = (4.3000:4.3000:103.3000, 23.3000:23.3000:2003.3000);" in text
    assert "beta ratio 1.5 and drive 8" in text
    with pytest.raises(KeyError, match="cell_fall"):
        verilog.render("ulv_clkbuf_b15_8", {FAST: {k: v for k, v in corner(1).items() if k[4] == "cell_rise"}})
