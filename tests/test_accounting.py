import copy
import json
from pathlib import Path

import pytest

from ifclockstudy import liberty, measure, study, verilog
from ifclockstudy.checks import libparse
from ifclockstudy.spiceout import RunError

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
SE_HOLD_FALL = "own:left_out:ulv_sdff_1/tt_025C_1v80/SE/CLK/hold_rising/fall_constraint"


@pytest.fixture
def record():
    return json.loads((CASES / "sdff_record.json").read_text())


def split_se_hold(record, lift=(0.0, 0.05)):
    """The SE hold arc written as one table per side state, the second lifted by the given amounts."""
    hold = next(a for a in record["timing"] if a["pin"] == "SE" and a["timing_type"] == "hold_rising")
    record["timing"].remove(hold)
    for condition, shift in zip(("D&!SI", "!D&SI"), lift):
        tables = copy.deepcopy(hold["tables"])
        for table in tables.values():
            table["values"] = [[v + shift for v in row] for row in table["values"]]
        record["timing"].append(dict(hold, tables=tables, when=condition))
    return record


def folder(tmp_path, records, pending_rows=()):
    lib = tmp_path / "libs" / CORNER
    lib.mkdir(parents=True)
    (lib / "ulv_sdff.lib").write_text(liberty.render_library(records, "sdff", CORNER))
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{key}  left out: 2.00 ps against 1.5 ps\n" for key in pending_rows))
    return tmp_path / "libs", pending


# ACCOUNTING

def test_every_arc_written_is_accounted_for(tmp_path, record, capsys):
    libs, pending = folder(tmp_path, [record])
    assert study.account([libs], pending)
    assert "12 written, 0 listed" in capsys.readouterr().out


def test_an_expected_arc_neither_written_nor_listed_fails(tmp_path, record, capsys):
    hold = next(a for a in record["timing"] if a["pin"] == "SE" and a["timing_type"] == "hold_rising")
    del hold["tables"]["fall_constraint"]
    libs, pending = folder(tmp_path, [record])
    assert not study.account([libs], pending)
    assert "SE/CLK/hold_rising/fall_constraint at tt_025C_1v80: neither written nor listed" in capsys.readouterr().out


def test_the_same_arc_left_out_and_listed_passes(tmp_path, record, capsys):
    hold = next(a for a in record["timing"] if a["pin"] == "SE" and a["timing_type"] == "hold_rising")
    del hold["tables"]["fall_constraint"]
    libs, pending = folder(tmp_path, [record], [SE_HOLD_FALL])
    assert study.account([libs], pending)
    assert "11 written, 1 listed" in capsys.readouterr().out


def test_a_listed_arc_that_is_written_fails(tmp_path, record, capsys):
    libs, pending = folder(tmp_path, [record], [SE_HOLD_FALL])
    assert not study.account([libs], pending)
    assert "fall_constraint at tt_025C_1v80: written and listed" in capsys.readouterr().out


def test_a_row_that_names_no_arc_fails(tmp_path, record, capsys):
    libs, pending = folder(tmp_path, [record], [SE_HOLD_FALL.replace("/SE/", "/SX/")])
    assert not study.account([libs], pending)
    assert "names no constraint arc" in capsys.readouterr().out


def test_arcs_by_side_state_count_one_per_state(tmp_path, record, capsys):
    libs, pending = folder(tmp_path, [split_se_hold(record)])
    assert study.account([libs], pending)
    assert "14 written, 0 listed" in capsys.readouterr().out


def test_one_side_state_left_out_needs_its_own_row(tmp_path, record, capsys):
    split = split_se_hold(record)
    lifted = next(a for a in split["timing"] if a.get("when") == "!D&SI")
    del lifted["tables"]["fall_constraint"]
    libs, pending = folder(tmp_path, [split])
    assert not study.account([libs], pending)
    assert "fall_constraint/!D&SI at tt_025C_1v80: neither written nor listed" in capsys.readouterr().out
    libs, pending = folder(tmp_path / "listed", [split], [SE_HOLD_FALL + "/!D&SI"])
    assert study.account([libs], pending)


def test_an_arc_both_whole_and_by_side_state_fails(tmp_path, record, capsys):
    whole = copy.deepcopy(next(a for a in record["timing"] if a["pin"] == "SE" and a["timing_type"] == "hold_rising"))
    split = split_se_hold(record)
    split["timing"].append(whole)
    libs, pending = folder(tmp_path, [split])
    assert not study.account([libs], pending)
    assert "written whole and by side state" in capsys.readouterr().out


def test_nothing_written_at_a_corner_prints_none_judged(tmp_path, record, capsys):
    record["timing"] = [a for a in record["timing"] if a["timing_type"] not in ("setup_rising", "hold_rising")]
    keys = [f"own:left_out:ulv_sdff_1/{CORNER}/{pin}/CLK/{kind}_rising/{edge}_constraint"
            for pin in ("D", "SI", "SE") for kind in ("setup", "hold") for edge in ("rise", "fall")]
    libs, pending = folder(tmp_path, [record], keys)
    assert study.account([libs], pending)
    assert "0 written, 12 listed" in capsys.readouterr().out


def test_a_missing_folder_or_garbled_liberty_fails(tmp_path, record):
    with pytest.raises(RunError):
        study.account([tmp_path / "absent"], tmp_path / "pending")
    libs, pending = folder(tmp_path, [record])
    (libs / CORNER / "ulv_sdff.lib").write_text("library (x) {\n  cell (ulv_sdff_1) {\n")
    with pytest.raises(RunError):
        study.account([libs], pending)


# TABLES BY SIDE STATE

def test_a_table_per_side_state_is_written_with_its_condition(record):
    text = liberty.render_library([split_se_hold(record)], "sdff", CORNER)
    assert text.count('when : "D&!SI";') == 1 and text.count("sdf_cond : \"D == 1'b1 && SI == 1'b0\";") == 1
    tables = libparse.timing_tables(libparse.parse(text))
    first = tables[("ulv_sdff_1", "SE", "CLK", "hold_rising", "fall_constraint", "D&!SI")]
    second = tables[("ulv_sdff_1", "SE", "CLK", "hold_rising", "fall_constraint", "!D&SI")]
    assert second["values"][0][0] == pytest.approx(first["values"][0][0] + 0.05)
    assert ("ulv_sdff_1", "SE", "CLK", "hold_rising", "fall_constraint") not in tables


@pytest.mark.parametrize("condition", ["D|SI", "D&&SI", "Q&D"])
def test_a_condition_that_is_no_product_of_input_levels_fails(record, condition):
    split = split_se_hold(record)
    split["timing"][-1]["when"] = condition
    with pytest.raises(ValueError):
        liberty.render_library([split], "sdff", CORNER)


def test_a_condition_on_a_delay_arc_fails(record):
    record["timing"][0]["when"] = "SE"
    with pytest.raises(ValueError, match="when condition on rising_edge"):
        liberty.render_library([record], "sdff", CORNER)


def test_committed_tables_by_side_state_come_back_with_their_states(tmp_path, record):
    libs, pending = folder(tmp_path, [split_se_hold(record)])
    tables = study.committed_constraints("ulv_sdff_1", CORNER, [libs / CORNER / "ulv_sdff.lib"], pending)
    assert len(tables) == 14
    lifted = tables["SE_hold_fall_D0_SI1"]
    assert lifted["when"] == "!D&SI" and lifted["states"] == [dict(D=0, SI=1)]
    assert tables["SE_hold_fall_D1_SI0"]["values"][0][0] == pytest.approx(lifted["values"][0][0] - 0.05e-9)
    assert "when" not in tables["D_hold_fall"] and len(tables["D_hold_fall"]["states"]) == 2


def test_the_model_takes_the_larger_side_state_in_either_order(record):
    for lift in ((0.0, 0.05), (0.05, 0.0)):
        text = liberty.render_library([split_se_hold(copy.deepcopy(record), lift)], "sdff", CORNER)
        tables = libparse.timing_tables(libparse.parse(text))
        key = ("ulv_sdff_1", "SE", "CLK", "hold_rising", "fall_constraint")
        larger = max(verilog.middle(tables[key + (c,)]) for c in ("D&!SI", "!D&SI"))
        assert verilog.figure_at(tables, key, ["D&!SI", "!D&SI"]) == pytest.approx(larger)
        assert "the larger one where a check has a table per side state" in verilog.render("ulv_sdff_1", {CORNER: tables})


def test_record_groups_tables_by_condition():
    found = dict(pin="SE", kind="hold", edge="fall", index_1=[1e-11, 1e-10], index_2=[1e-11, 1e-10],
                 values=[[1e-11, 2e-11], [3e-11, 4e-11]])
    tables = {"SE_hold_fall_D1_SI0": dict(found, when="D&!SI"), "SE_hold_fall_D0_SI1": dict(found, when="!D&SI"),
              "SE_hold_rise": dict(found, edge="rise")}
    from ifclockstudy import record as record_module
    timing = record_module.constraint_timing(measure.cells.get("ulv_sdff_1"), dict(tables=tables))
    assert [(t["timing_type"], t.get("when"), list(t["tables"])) for t in timing] == [
        ("hold_rising", None, ["rise_constraint"]), ("hold_rising", "!D&SI", ["fall_constraint"]),
        ("hold_rising", "D&!SI", ["fall_constraint"])]


def test_the_model_gives_no_figure_where_a_side_state_table_is_left_out(record):
    split = split_se_hold(record)
    lifted = next(a for a in split["timing"] if a.get("when") == "!D&SI")
    del lifted["tables"]["fall_constraint"]
    tables = libparse.timing_tables(libparse.parse(liberty.render_library([split], "sdff", CORNER)))
    key = ("ulv_sdff_1", "SE", "CLK", "hold_rising", "fall_constraint")
    assert verilog.figure_at(tables, key, ["D&!SI", "!D&SI"]) is None
    model = verilog.render("ulv_sdff_1", {CORNER: tables})
    assert "$setuphold(posedge CLK, posedge SE," in model
    assert "CLK, negedge SE," not in model
