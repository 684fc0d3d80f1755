import json
import shutil
from pathlib import Path

import pytest

from ifclockstudy import cells, runner
from ifclockstudy.checks import gates
from ifclockstudy.tables import interpolate2

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"


def write_stand_in(build, name="ulv_sdff_1", variant="sdff", scale=1.0, drop_constraints=False):
    """Measure and check results for one cell from the sample record, whose direct runs agree with its tables
    all but a scale on cell_rise. Returns the record."""
    record = json.loads((CASES / "sdff_record.json").read_text())
    record.update(cell=name, variant=variant)
    for kind in ("measure", "check"):
        (build / kind / CORNER).mkdir(parents=True, exist_ok=True)
    netlist = runner.netlist_digest(cells.get(name).path)
    (build / "measure" / CORNER / f"{name}.json").write_text(json.dumps({"record": record, "netlist": netlist}))

    arcs = {(t["pin"], t["timing_type"]): t["tables"] for t in record["timing"]}
    delay = arcs[("Q", "rising_edge")]
    points = gates.unseen_points(delay["cell_rise"]["index_1"], delay["cell_rise"]["index_2"])
    simulated = {table: [interpolate2(delay[table]["index_1"], delay[table]["index_2"], delay[table]["values"], x, y)
                         * (scale if table == "cell_rise" else 1.0) for x, y in points]
                 for table in gates.DELAY_TABLES}
    constraints = {}
    for (pin, kind), tables in arcs.items():
        if kind not in ("setup_rising", "hold_rising") or drop_constraints:
            continue
        for table_name, table in tables.items():
            where = gates.constraint_points(table["index_1"], table["index_2"])
            constraints[f"{pin}_{kind}_{table_name}"] = dict(
                pin=pin, timing_type=kind, table=table_name, points=[list(p) for p in where],
                simulated=[interpolate2(table["index_1"], table["index_2"], table["values"], x, y) for x, y in where])
    (build / "check" / CORNER / f"{name}.json").write_text(json.dumps(dict(
        provenance=dict(command="stand-in", commit="none", seed="none"), netlist=netlist,
        unseen=dict(points=[list(p) for p in points], simulated=simulated), constraints=constraints)))
    return record


@pytest.fixture
def stand_in():
    return write_stand_in


def require(tool, version):
    """A tool a test runs; its absence fails the test by name rather than skipping it."""
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH: install {version}, which this test runs")
    return path


@pytest.fixture
def ngspice():
    return require("ngspice", "ngspice 45")
