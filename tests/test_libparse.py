import os
from pathlib import Path

import pytest

from ifclockstudy.checks import libparse

CASES = Path(__file__).parent / "cases"

SMALL = """
library (small) {
  /* comment */
  cell (c) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (t) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ("1, 2, 3", \\
                  "4, 5, 6");
        }
      }
    }
  }
}
"""


def test_reads_a_table():
    tables = libparse.timing_tables(libparse.parse(SMALL))
    table = tables[("c", "Q", "CLK", "rising_edge", "cell_rise")]
    assert table["index_1"] == [0.01, 0.1]
    assert table["values"] == [[1, 2, 3], [4, 5, 6]]


def test_garbled_library_fails():
    with pytest.raises(libparse.LibertyError):
        libparse.parse((CASES / "garbled.lib").read_text())


def test_short_row_fails():
    with pytest.raises(libparse.LibertyError):
        libparse.timing_tables(libparse.parse(SMALL.replace('"4, 5, 6"', '"4, 5"')))


def test_truncated_library_fails():
    with pytest.raises(libparse.LibertyError):
        libparse.parse(SMALL[: SMALL.index("values")])


# TEMPLATES AND THE KIT'S LIBRARY

TEMPLATED = """
library (small) {
  lu_table_template (del_2_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (c) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (del_2_3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (del_2_3) {
          index_2 ("0.002, 0.02, 0.2");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
"""


def test_a_table_takes_the_index_of_its_template_unless_it_has_its_own():
    tables = libparse.timing_tables(libparse.parse(TEMPLATED))
    rise = tables[("c", "Q", "CLK", "rising_edge", "cell_rise")]
    fall = tables[("c", "Q", "CLK", "rising_edge", "cell_fall")]
    assert rise["index_1"] == fall["index_1"] == [0.01, 0.1]
    assert rise["index_2"] == [0.001, 0.01, 0.05] and fall["index_2"] == [0.002, 0.02, 0.2]


def test_a_table_of_an_unknown_template_fails_by_name():
    with pytest.raises(libparse.LibertyError, match="del_9_9"):
        libparse.timing_tables(libparse.parse(TEMPLATED.replace("cell_rise (del_2_3)", "cell_rise (del_9_9)")))


def test_the_kits_library_gives_dfxtp_1_tables():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / \
        "sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing: set PDK_ROOT to the folder that holds sky130A")
    tables = libparse.timing_tables(libparse.parse(path.read_text()))
    cell = "sky130_fd_sc_hd__dfxtp_1"
    rise = tables[(cell, "Q", "CLK", "rising_edge", "cell_rise")]
    assert len(rise["index_1"]) == 7 and len(rise["index_2"]) == 7 and len(rise["values"]) == 7
    setup = tables[(cell, "D", "CLK", "setup_rising", "rise_constraint")]
    assert len(setup["values"]) == len(setup["index_1"]) and len(setup["values"][0]) == len(setup["index_2"])
    assert sorted(k[3] for k in tables if k[0] == cell and k[1] == "D") == ["hold_rising"] * 2 + ["setup_rising"] * 2


def test_arcs_that_differ_only_in_sense_keep_both_tables():
    twice = TEMPLATED.replace("        timing_type : rising_edge;\n", "        timing_type : combinational;\n        timing_sense : positive_unate;\n")
    body = twice[twice.index("      timing () {"):twice.index("    }\n  }\n}")]
    twice = twice.replace(body, body + body.replace("positive_unate", "negative_unate"))
    tables = libparse.timing_tables(libparse.parse(twice))
    assert ("c", "Q", "CLK", "combinational", "cell_rise", "positive_unate") in tables
    assert ("c", "Q", "CLK", "combinational", "cell_rise", "negative_unate") in tables


def test_a_garbled_line_names_the_file_and_line():
    from ifclockstudy import study
    from ifclockstudy.spiceout import RunError
    with pytest.raises(RunError, match=r"garbled\.lib: line 7: bad value for area"):
        study.read_liberty(CASES / "garbled.lib")
