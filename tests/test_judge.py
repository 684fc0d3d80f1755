import json
from pathlib import Path

import pytest

from ifclockstudy import cells, liberty, runner, study
from ifclockstudy.checks import gates
from ifclockstudy.spiceout import RunError
from ifclockstudy.tables import interpolate2

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"


def build(tmp_path, monkeypatch, scale=1.0, drop_constraints=False):
    """A written library and stand-in direct runs that agree with it, all but a scale on cell_rise."""
    record = json.loads((CASES / "sdff_record.json").read_text())
    monkeypatch.setattr(study, "BUILD", tmp_path)
    for kind in ("lib", "measure", "check"):
        (tmp_path / kind / CORNER).mkdir(parents=True)
    liberty.write_library([record], "sdff", CORNER, tmp_path / "lib" / CORNER / "ulv_sdff.lib")
    (tmp_path / "lib" / CORNER / "left_out_ulv.json").write_text("[]")
    netlist = runner.netlist_digest(cells.get("ulv_sdff_1").path)
    (tmp_path / "measure" / CORNER / "ulv_sdff_1.json").write_text(json.dumps({"record": record, "netlist": netlist}))

    arcs = {(t["pin"], t["timing_type"]): t["tables"] for t in record["timing"]}
    delay = arcs[("Q", "rising_edge")]
    points = gates.unseen_points(delay["cell_rise"]["index_1"], delay["cell_rise"]["index_2"])
    simulated = {name: [interpolate2(delay[name]["index_1"], delay[name]["index_2"], delay[name]["values"], x, y)
                        * (scale if name == "cell_rise" else 1.0) for x, y in points]
                 for name in gates.DELAY_TABLES}
    constraints = {}
    for (pin, kind), tables in arcs.items():
        if kind not in ("setup_rising", "hold_rising") or drop_constraints:
            continue
        for name, table in tables.items():
            where = gates.constraint_points(table["index_1"], table["index_2"])
            constraints[f"{pin}_{kind}_{name}"] = dict(
                pin=pin, timing_type=kind, table=name, points=[list(p) for p in where],
                simulated=[interpolate2(table["index_1"], table["index_2"], table["values"], x, y) for x, y in where])
    provenance = dict(command="stand-in", commit="none", seed="none")
    (tmp_path / "check" / CORNER / "ulv_sdff_1.json").write_text(json.dumps(
        dict(provenance=provenance, netlist=netlist, unseen=dict(points=[list(p) for p in points], simulated=simulated),
             constraints=constraints)))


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
