import json
from pathlib import Path

import pytest

from ifclockstudy import cells, corners, measure, study
from ifclockstudy.checks import gates
from ifclockstudy.tables import interpolate2

pytestmark = pytest.mark.usefixtures("ngspice")

ROOT = Path(__file__).parent.parent
ROWS = json.loads((Path(__file__).parent / "cases" / "regressions" / "rows.json").read_text())
NS = 1e-9


def marked(row):
    """A row that the committed Liberty still misses stays in as a listed miss."""
    marks = [pytest.mark.xfail(reason=row["listed"], strict=True)] if row.get("listed") else []
    return pytest.param(row, id=row["name"], marks=marks)


def committed_table(row):
    tables = study.read_liberty(ROOT / row["liberty"])
    key = study.arc_key(row["cell"], row["pin"], row.get("related", "CLK"), row["timing_type"], row["table"],
                        row.get("when"))
    if key not in tables:
        raise AssertionError(f"{row['liberty']} has no table {key}")
    return tables[key]


def index_of(cell, corner, tmax):
    names = list(study.library_cells(cell.library))
    return measure.prerun(names, corner, tmax["delay"])


# CONSTRAINT ROWS

@pytest.mark.parametrize("row", [marked(r) for r in ROWS if r["kind"] == "constraint"])
def test_a_constraint_row_holds_in_the_committed_table(row):
    cell = cells.get(row["cell"])
    corner = corners.parse(row["corner"])
    tmax = study.steps(row["corner"])
    index = index_of(cell, corner, tmax)
    loads = measure.loads_of(index, cell.name)
    load = loads[len(loads) // 2]
    kind = row["timing_type"].split("_")[0]
    edge = row["table"].split("_")[0]
    rs, cs = (value * NS for value in row["point_ns"])
    search = measure.search(cell, corner.vdd, row["pin"], kind, edge, row["levels"], rs, cs,
                            measure.first_seed(kind, index["guess"]), 0.1 * index["guess"], index["guess"], chain=0,
                            delay=measure.estimator(index, cell.name)(load), history=row["history"])
    (found,) = measure.run_searches("regression", cell, corner, [(row["name"], [search])], tmax["constraint"],
                                    load)[row["name"]]
    verdict = gates.judge(committed_table(row), [tuple(row["point_ns"])], [found["value"] / NS], 0.0,
                          gates.CONSTRAINT_ABSOLUTE)
    assert verdict["passed"], (f"{row['name']}: the search gives {found['value'] * 1e12:.2f} ps and the table "
                               f"{verdict['worst']['table'] * 1e3:.2f} ps")


# DELAY ROWS

@pytest.mark.parametrize("row", [marked(r) for r in ROWS if r["kind"] == "delay"])
def test_a_delay_row_holds_in_the_committed_table(row):
    cell = cells.get(row["cell"])
    if cell.sequential:
        raise AssertionError(f"{row['name']}: a delay row of a flip-flop would need its side states")
    corner = corners.parse(row["corner"])
    tmax = study.steps(row["corner"])
    index = index_of(cell, corner, tmax)
    slew, load = row["point_ns_pf"]
    (direct,) = measure.direct_delays(cell, corner, index, tmax["delay"], None, [(slew * NS, load * 1e-12)],
                                      name=row["name"])
    verdict = gates.judge(committed_table(row), [(slew, load)], [direct[row["table"]] / NS], gates.DELAY_RELATIVE,
                          gates.DELAY_ABSOLUTE)
    assert verdict["passed"], (f"{row['name']}: ngspice gives {direct[row['table']] / NS:.3f} ns and the table "
                               f"{verdict['worst']['table']:.3f} ns")
