import pytest
from conftest import CORNER, write_stand_in

from ifclockstudy import liberty, study
from ifclockstudy.spiceout import RunError


def build(tmp_path, monkeypatch, scale=1.0, drop_constraints=False):
    """A written library and stand-in direct runs that agree with it, all but a scale on cell_rise."""
    monkeypatch.setattr(study, "BUILD", tmp_path)
    record = write_stand_in(tmp_path, scale=scale, drop_constraints=drop_constraints)
    (tmp_path / "lib" / CORNER).mkdir(parents=True)
    liberty.write_library([record], "sdff", CORNER, tmp_path / "lib" / CORNER / "ulv_sdff.lib")
    (tmp_path / "lib" / CORNER / "left_out_ulv.json").write_text("[]")
    (tmp_path / "pending").write_text("")
    monkeypatch.setattr(study, "PENDING", tmp_path / "pending")


def test_written_tables_that_agree_pass(tmp_path, monkeypatch):
    build(tmp_path, monkeypatch)
    assert study.judge(CORNER, ["ulv_sdff_1"], tmp_path / "reports")


def test_a_written_entry_past_its_bound_fails(tmp_path, monkeypatch):
    # every cell_rise point of the sample lies above 100 ps, where 5% of the simulated value governs:
    # 5.3% short of it is past the bound, 4.7% within
    build(tmp_path / "past", monkeypatch, scale=1 / (1 - 0.053))
    assert not study.judge(CORNER, ["ulv_sdff_1"], tmp_path / "past" / "reports")
    build(tmp_path / "within", monkeypatch, scale=1 / (1 - 0.047))
    assert study.judge(CORNER, ["ulv_sdff_1"], tmp_path / "within" / "reports")


def test_written_tables_with_no_direct_runs_fail(tmp_path, monkeypatch):
    build(tmp_path, monkeypatch, drop_constraints=True)
    with pytest.raises(RunError):
        study.judge(CORNER, ["ulv_sdff_1"], tmp_path / "reports")


def test_the_gate_counts_arcs_judged_and_listed(tmp_path, monkeypatch, capsys):
    build(tmp_path, monkeypatch)
    empty = tmp_path / "pending"
    empty.write_text("")
    assert study.judge(CORNER, ["ulv_sdff_1"], tmp_path / "reports", pending=empty)
    assert "constraint arcs at tt_025C_1v80: 12 judged, 0 listed" in capsys.readouterr().out


def test_a_gate_with_nothing_to_judge_counts_what_is_listed(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    record = write_stand_in(tmp_path, drop_constraints=True)
    record["timing"] = [a for a in record["timing"] if a["timing_type"] not in ("setup_rising", "hold_rising")]
    (tmp_path / "lib" / CORNER).mkdir(parents=True)
    liberty.write_library([record], "sdff", CORNER, tmp_path / "lib" / CORNER / "ulv_sdff.lib")
    (tmp_path / "lib" / CORNER / "left_out_ulv.json").write_text("[]")
    pending = tmp_path / "pending"
    pending.write_text("".join(f"own:left_out:ulv_sdff_1/{CORNER}/{pin}/CLK/{kind}_rising/{edge}_constraint  "
                               "left out: 3.10 ps against 1.5 ps\n"
                               for pin in ("D", "SI", "SE") for kind in ("setup", "hold") for edge in ("rise", "fall")))
    assert study.judge(CORNER, ["ulv_sdff_1"], tmp_path / "reports", pending=pending)
    assert "constraint arcs at tt_025C_1v80: 0 judged, 12 listed" in capsys.readouterr().out
    pending.write_text("\n".join(pending.read_text().splitlines()[1:]) + "\n")
    assert not study.judge(CORNER, ["ulv_sdff_1"], tmp_path / "reports", pending=pending)
