import json
from pathlib import Path

import pytest

from ifclockstudy import cells, liberty
from ifclockstudy import record as record_module
from ifclockstudy.checks import libparse

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"


@pytest.fixture
def record():
    return json.loads((CASES / "sdff_record.json").read_text())


def test_library_reads_clean(record, tmp_path):
    path = liberty.write_library([record], "sdff", CORNER, tmp_path / "ulv_sdff__tt_025C_1v80.lib")
    text = path.read_text()

    assert text.startswith(liberty.BANNER + "\n")
    assert 'library ("ulv_sdff__tt_025C_1v80")' in text
    for template in ("delay_template_7x7", "constraint_template_3x3", "constraint_template_3x4",
                     "mpw_template_7", "passive_power_template_7", "power_template_7x7"):
        assert f'_template ("{template}") {{' in text
    first_row = record["timing"][0]["tables"]["cell_rise"]["values"][0]
    assert f'values ("{", ".join(f"{v:.6g}" for v in first_row)}", \\' in text

    tables = libparse.timing_tables(libparse.parse(text))
    assert tables[("ulv_sdff_1", "Q", "CLK", "rising_edge", "cell_rise")]["values"][0] == pytest.approx(first_row)


def test_dropped_tables_are_not_written(record):
    arcs = record["timing"]
    del arcs[0]["tables"]["cell_fall"]
    next(a for a in arcs if a["pin"] == "SE" and a["timing_type"] == "hold_rising")["tables"] = {}

    text = liberty.render_library([record], "sdff", CORNER)

    assert "cell_fall" not in text
    assert text.count("cell_rise (") == 1
    assert text.count("timing_type : hold_rising") == 2


@pytest.mark.parametrize("spoil", [
    lambda r: r.pop("vdd"),
    lambda r: r["timing"][1]["tables"]["rise_constraint"]["values"][0].pop(),
    lambda r: r["internal_power"][1]["tables"]["rise_power"]["index_1"].pop(),
    lambda r: r["timing"][0].update(timing_type="falling_edge"),
    lambda r: r["pins"]["Q"].update(function="IQ&RESET"),
    lambda r: r.update(corner="ss_n40C_1v28"),
], ids=["no_vdd", "short_row", "short_index", "unknown_timing_type", "unknown_pin", "other_corner"])
def test_bad_record_is_refused(record, spoil):
    spoil(record)
    with pytest.raises(ValueError):
        liberty.render_library([record], "sdff", CORNER)


def test_scan_pins_carry_their_nextstate_type(record):
    cell = libparse.parse(liberty.render_library([record], "sdff", CORNER)).find("cell", "ulv_sdff_1")[0]
    roles = {name: cell.find("pin", name)[0].attributes.get("nextstate_type") for name in ("CLK", "D", "SI", "SE")}
    assert roles == {"CLK": None, "D": "data", "SI": "scan_in", "SE": "scan_enable"}


def test_an_unknown_nextstate_type_is_refused(record):
    record["pins"]["SI"]["nextstate_type"] = "scan"
    with pytest.raises(ValueError):
        liberty.render_library([record], "sdff", CORNER)


def test_roles_follow_the_pin_order_of_each_scan_cell():
    assert record_module.next_state_types(cells.get("ulv_sdff_iso_1")) == dict(D="data", SI="scan_in",
                                                                               SE="scan_enable")
    assert record_module.next_state_types(cells.get("sky130_fd_sc_hd__sdfxtp_1")) == dict(D="data", SCD="scan_in",
                                                                                          SCE="scan_enable")
    assert record_module.next_state_types(cells.get("sky130_fd_sc_hd__dfxtp_1")) == {}


def test_the_header_names_the_load_of_the_constraint_searches(record):
    assert "searched with" not in liberty.render_library([record], "sdff", CORNER)
    record["constraint_load"] = 0.005
    text = liberty.render_library([record], "sdff", CORNER)
    assert text.splitlines()[1] == "/* Setup, hold and min_pulse_width are searched with 5 fF on the output. */"
    libparse.parse(text)


@pytest.mark.parametrize("load", [0.0, -0.005, "5f", float("nan")])
def test_a_garbled_constraint_load_is_refused(record, load):
    record["constraint_load"] = load
    with pytest.raises(ValueError):
        liberty.render_library([record], "sdff", CORNER)
