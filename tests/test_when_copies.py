import copy
import json
import re
import subprocess
from pathlib import Path

import pytest
from conftest import CORNER, require, write_stand_in

from ifclockstudy import liberty, study, verilog
from ifclockstudy.checks import libparse
from ifclockstudy.spiceout import RunError
from ifclockstudy.tables import interpolate2

CASES = Path(__file__).parent / "cases"
STATES = ({"SI": 0, "SE": 0}, {"SI": 1, "SE": 0})
CONDITIONS = ("!SI&!SE", "SI&!SE")
HOLD = ("ulv_sdff_1", "D", "CLK", "hold_rising")
CLOCK_SLEW = 0.3
DATA_SLEW = 0.8

# Offsets in ns that make each side state lead somewhere
CROSSING = [[0.012, 0.04, -0.03],
            [-0.015, -0.02, -0.09],
            [0.025, -0.035, -0.05]]


# HELPERS

@pytest.fixture
def record():
    return json.loads((CASES / "sdff_record.json").read_text())


def split_rise(record, offsets=CROSSING):
    """D hold rise written by side state, the second state's table moved by offsets, beside D hold fall whole.
    Returns the setup and hold tables of the run as copy_whole_tables reads them."""
    hold = next(t for t in record["timing"] if t["pin"] == "D" and t["timing_type"] == "hold_rising")
    place = record["timing"].index(hold)
    rise = hold["tables"].pop("rise_constraint")
    moved = copy.deepcopy(rise)
    moved["values"] = [[v + o for v, o in zip(row, shift)] for row, shift in zip(rise["values"], offsets)]
    record["timing"][place + 1:place + 1] = [dict(hold, when=condition, tables={"rise_constraint": table})
                                             for condition, table in zip(CONDITIONS, (rise, moved))]
    tables = {"D_hold_fall": dict(pin="D", kind="hold", edge="fall", states=list(STATES), source="committed Liberty")}
    for condition, state in zip(CONDITIONS, STATES):
        label = "_".join(f"{pin}{level}" for pin, level in state.items())
        tables[f"D_hold_rise_{label}"] = dict(pin="D", kind="hold", edge="rise", states=[state], when=condition,
                                              source="committed Liberty")
    return dict(tables=tables)


def hold_groups(record):
    return [t for t in record["timing"] if t["pin"] == "D" and t["timing_type"] == "hold_rising"]


def copied(record):
    study.copy_whole_tables(record, split_rise(record))
    return record


def written(tmp_path, record):
    path = tmp_path / "ulv_sdff.lib"
    path.write_text(liberty.render_library([record], "sdff", CORNER))
    pending = tmp_path / "pending"
    pending.write_text("")
    return path, pending


def lookup(table):
    return interpolate2(table["index_1"], table["index_2"], table["values"], CLOCK_SLEW, DATA_SLEW)


# WRITING

def test_a_whole_table_is_copied_into_each_state_group(record):
    whole = copy.deepcopy(hold_groups(record)[0]["tables"]["fall_constraint"])
    others = [t for t in record["timing"] if t not in hold_groups(record)]
    copied(record)
    groups = hold_groups(record)
    assert [(g.get("when"), list(g["tables"])) for g in groups] == [
        (condition, ["rise_constraint", "fall_constraint"]) for condition in CONDITIONS]
    assert all(g["tables"]["fall_constraint"] == whole for g in groups)
    assert groups[0]["tables"]["fall_constraint"] is not groups[1]["tables"]["fall_constraint"]
    assert [t for t in record["timing"] if t not in groups] == others

    text = liberty.render_library([record], "sdff", CORNER)
    tables = libparse.timing_tables(libparse.parse(text))
    assert HOLD + ("fall_constraint",) not in tables
    assert tables[HOLD + ("fall_constraint", CONDITIONS[0])] == tables[HOLD + ("fall_constraint", CONDITIONS[1])]
    assert text.count("timing_type : hold_rising") == 4


def test_a_state_whose_own_table_is_left_out_still_gets_its_copy(record):
    built = split_rise(record)
    record["timing"] = [t for t in record["timing"] if t.get("when") != CONDITIONS[1]]
    study.copy_whole_tables(record, built)
    assert [(g.get("when"), list(g["tables"])) for g in hold_groups(record)] == [
        (CONDITIONS[0], ["rise_constraint", "fall_constraint"]), (CONDITIONS[1], ["fall_constraint"])]


def test_arcs_without_tables_by_side_state_are_left_whole(record):
    before = copy.deepcopy(record["timing"])
    study.copy_whole_tables(record, dict(tables={}))
    assert record["timing"] == before


@pytest.mark.parametrize("states", [[STATES[0], {"SI": 1, "SE": 1}], [STATES[0]], [*STATES, {"SI": 1, "SE": 1}]],
                         ids=["other_state", "one_state", "extra_state"])
def test_a_whole_table_over_other_states_than_the_split_fails(record, states):
    built = split_rise(record)
    built["tables"]["D_hold_fall"]["states"] = states
    with pytest.raises(RunError, match="the partitions differ"):
        study.copy_whole_tables(record, built)


def test_a_group_under_a_state_the_run_did_not_split_fails(record):
    built = split_rise(record)
    hold_groups(record)[2]["when"] = "SI&SE"
    with pytest.raises(RunError, match="built no table by side state over"):
        study.copy_whole_tables(record, built)


def test_a_whole_table_the_run_did_not_build_fails(record):
    built = split_rise(record)
    del built["tables"]["D_hold_fall"]
    with pytest.raises(RunError, match="no whole table of it to copy"):
        study.copy_whole_tables(record, built)


# READING BACK

def test_copies_read_back_as_one_whole_table(tmp_path, record):
    whole = hold_groups(record)[0]["tables"]["fall_constraint"]
    path, pending = written(tmp_path, copied(record))
    tables = study.committed_constraints("ulv_sdff_1", CORNER, [path], pending)
    assert len(tables) == 13
    fall = tables["D_hold_fall"]
    assert "when" not in fall and fall["states"] == list(STATES)
    assert fall["values"][0][0] == pytest.approx(whole["values"][0][0] * 1e-9)
    assert [tables[f"D_hold_rise_SI{level}_SE0"]["when"] for level in (0, 1)] == list(CONDITIONS)

    keys = study.read_liberty(path)
    assert HOLD + ("fall_constraint",) in keys
    assert not any(key[:5] == HOLD + ("fall_constraint",) and len(key) == 6 for key in keys)


def test_the_accounting_counts_copies_once(tmp_path, record, capsys):
    libs = tmp_path / "libs"
    (libs / CORNER).mkdir(parents=True)
    _, pending = written(libs / CORNER, copied(record))
    assert study.account([libs], pending)
    assert "13 written, 0 listed" in capsys.readouterr().out


@pytest.mark.parametrize("state", [0, 1], ids=["first_copy", "second_copy"])
def test_copies_that_differ_fail(tmp_path, record, state):
    hold_groups(copied(record))[state]["tables"]["fall_constraint"]["values"][1][1] += 0.001
    path, pending = written(tmp_path, record)
    with pytest.raises(RunError, match="copies that differ"):
        study.committed_constraints("ulv_sdff_1", CORNER, [path], pending)


@pytest.mark.parametrize("lead, split", [(0.00026, True), (0.00024, False)], ids=["past_resolution", "within"])
def test_tables_that_differ_stand_by_side_state_only_where_each_state_leads(tmp_path, record, lead, split):
    groups = hold_groups(copied(record))
    groups[0]["tables"]["fall_constraint"]["values"][0][0] += lead
    groups[1]["tables"]["fall_constraint"]["values"][2][2] += lead
    path, pending = written(tmp_path, record)
    if not split:
        with pytest.raises(RunError, match="no two side states lead"):
            study.committed_constraints("ulv_sdff_1", CORNER, [path], pending)
        return
    tables = study.committed_constraints("ulv_sdff_1", CORNER, [path], pending)
    assert "D_hold_fall" not in tables
    assert [tables[f"D_hold_fall_SI{level}_SE0"]["when"] for level in (0, 1)] == list(CONDITIONS)


def test_a_condition_that_is_no_side_state_of_the_pin_fails(tmp_path, record):
    hold_groups(copied(record))[1]["when"] = "SI&SE"
    path, pending = written(tmp_path, record)
    with pytest.raises(RunError, match="SI&SE is no side state of D"):
        study.committed_constraints("ulv_sdff_1", CORNER, [path], pending)


def test_a_copy_missing_in_one_state_reads_as_a_table_left_out(tmp_path, record):
    del hold_groups(copied(record))[1]["tables"]["fall_constraint"]
    path, pending = written(tmp_path, record)
    with pytest.raises(RunError, match=re.escape("lacks ulv_sdff_1/D/CLK/hold_rising/fall_constraint/SI&!SE")):
        study.committed_constraints("ulv_sdff_1", CORNER, [path], pending)


def test_an_unconditional_table_beside_conditional_ones_fails(tmp_path, record):
    split_rise(record)
    path, pending = written(tmp_path, record)
    with pytest.raises(RunError, match="OpenSTA 3.1.0 does not time"):
        study.committed_constraints("ulv_sdff_1", CORNER, [path], pending)


def test_the_model_takes_the_whole_table_from_its_copies(tmp_path, record):
    whole = copy.deepcopy(hold_groups(record)[0]["tables"]["fall_constraint"])
    (tmp_path / CORNER).mkdir()
    written(tmp_path / CORNER, copied(record))
    found = verilog.read_corners(tmp_path)
    assert found[CORNER][HOLD + ("fall_constraint",)]["values"] == whole["values"]
    setup = verilog.middle(found[CORNER][("ulv_sdff_1", "D", "CLK", "setup_rising", "fall_constraint")])
    model = verilog.render("ulv_sdff_1", found)
    assert f"$setuphold(posedge CLK, negedge D, {setup:.4f}, {verilog.middle(whole):.4f});" in model


# JUDGE

def stand_in_with_copies(tmp_path, monkeypatch, alter=None):
    """A stand-in build of ulv_sdff_1 whose D hold rise was built by side state and D hold fall whole, written
    by the liberty stage, or written directly with one copy altered."""
    monkeypatch.setattr(study, "BUILD", tmp_path)
    record = write_stand_in(tmp_path)
    built = split_rise(record)
    measure_path = tmp_path / "measure" / CORNER / "ulv_sdff_1.json"
    measured = json.loads(measure_path.read_text())
    measured.update(record=record, constraints=dict(built, load=5e-15))
    measure_path.write_text(json.dumps(measured))

    check_path = tmp_path / "check" / CORNER / "ulv_sdff_1.json"
    checked = json.loads(check_path.read_text())
    entry = checked["constraints"].pop("D_hold_rising_rise_constraint")
    for group in hold_groups(record)[1:]:
        table = group["tables"]["rise_constraint"]
        simulated = [interpolate2(table["index_1"], table["index_2"], table["values"], x, y)
                     for x, y in entry["points"]]
        checked["constraints"][f"D_hold_rise_{group['when']}"] = dict(entry, simulated=simulated, when=group["when"])
    check_path.write_text(json.dumps(checked))

    pending = tmp_path / "pending"
    pending.write_text("")
    monkeypatch.setattr(study, "PENDING", pending)
    if alter is None:
        study.liberty(CORNER, ["ulv_sdff_1"])
        return
    study.copy_whole_tables(record, built)
    hold_groups(record)[alter]["tables"]["fall_constraint"]["values"][0][0] += 0.001
    liberty.write_library([record], "sdff", CORNER, tmp_path / "lib" / CORNER / "ulv_sdff.lib")
    (tmp_path / "lib" / CORNER / "left_out_ulv.json").write_text("[]")


def test_the_judge_gates_a_copied_table_once(tmp_path, monkeypatch, capsys):
    stand_in_with_copies(tmp_path, monkeypatch)
    text = (tmp_path / "lib" / CORNER / "ulv_sdff.lib").read_text()
    assert text.count("timing_type : hold_rising") == 4 and text.count('when : "SI&!SE"') == 1
    assert study.judge(CORNER, ["ulv_sdff_1"], tmp_path / "reports")
    assert "constraint arcs at tt_025C_1v80: 13 judged, 0 listed" in capsys.readouterr().out
    rows = [line for line in (tmp_path / "reports" / f"constraints_{CORNER}.md").read_text().splitlines()
            if line.startswith("| ulv_sdff_1 | D | CLK | hold_rising |")]
    assert [row.split(" | ")[4:6] for row in rows] == [
        ["fall_constraint", "any"], ["rise_constraint", CONDITIONS[0]], ["rise_constraint", CONDITIONS[1]]]


@pytest.mark.parametrize("alter", [0, 1], ids=["first_copy", "second_copy"])
def test_the_judge_fails_a_copy_that_differs_from_its_sibling(tmp_path, monkeypatch, alter):
    stand_in_with_copies(tmp_path, monkeypatch, alter)
    with pytest.raises(RunError, match="built whole, and its copy under .* differs"):
        study.judge(CORNER, ["ulv_sdff_1"], tmp_path / "reports")


# OPENSTA

def sta_margins(tmp_path, record, levels):
    """The library hold time of each edge of D from OpenSTA, in ns, or None where it times no check."""
    (tmp_path / "cell.lib").write_text(liberty.render_library([record], "sdff", CORNER))
    for name in ("top.v", "hold_checks.tcl"):
        (tmp_path / name).write_text((CASES / "when_copies" / name).read_text())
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
def test_opensta_times_a_copied_hold_in_every_state(tmp_path, record, levels):
    copied(record)
    groups = hold_groups(record)
    rise = [lookup(g["tables"]["rise_constraint"]) for g in groups]
    # crossing tables, so that the state that OpenSTA takes shows in the rise check
    assert abs(rise[0] - rise[1]) > 0.02
    margins = sta_margins(tmp_path, record, levels)
    assert margins["fall"] == pytest.approx(lookup(groups[0]["tables"]["fall_constraint"]), abs=1e-6)
    expected = max(rise) if levels is None else rise[STATES.index(levels)]
    assert margins["rise"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("levels", [None, STATES[0]], ids=["free", "SI0_SE0"])
def test_opensta_drops_an_unconditional_hold_once_the_side_pins_are_constant(tmp_path, record, levels):
    split_rise(record)
    whole = hold_groups(record)[0]["tables"]["fall_constraint"]
    margins = sta_margins(tmp_path, record, levels)
    if levels is None:
        assert margins["fall"] == pytest.approx(lookup(whole), abs=1e-6)
    else:
        assert margins["fall"] is None
