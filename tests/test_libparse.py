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
