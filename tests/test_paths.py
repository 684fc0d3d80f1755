import subprocess
from pathlib import Path

import pytest

from conftest import require
from ifclockstudy import paths, runner

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "paths"
FIXTURES = Path(__file__).parent / "fixtures"
LIBS = ROOT / "libs"


@pytest.fixture
def sta():
    return require("sta", "OpenSTA 3.1")


def sta_log(values=None, count=None, extra=()):
    values = dict({name: "1.000000000e-10" for name in paths.sta_names()}, **(values or {}))
    lines = [f"{name} {value}" for name, value in values.items() if value is not None]
    lines += list(extra)
    lines.append(f"figures {len(paths.sta_names()) if count is None else count}")
    return "\n".join(lines) + "\n"


def result(rows, moves=None):
    return dict(corner="tt_025C_1v80", rows=rows, moves=moves or {"rise_clock_to_q": 0.0})


# OPENSTA LOG

def test_log_reads_every_figure():
    figures = paths.read_sta(sta_log({"hold_fall_slack": "none", "hold_fall_library": "none"}), 0)
    assert figures["max_rise_clock_to_q"] == pytest.approx(1e-10)
    assert figures["hold_fall_slack"] is None


@pytest.mark.parametrize("values, count, extra, message", [
    ({"max_rise_data_arrival": None}, None, (), "lacks max_rise_data_arrival"),
    ({}, 19, (), "counts 19"),
    ({"min_launch_clock": "1.2e-10x"}, None, (), "not a number"),
    ({"min_launch_clock": "none"}, None, (), "not a number"),
    ({"max_capture_clock": "nan"}, None, (), "not finite"),
    ({}, None, ("max launch clock 1e-10",), "cannot read line"),
    ({}, None, ("max_launch_clock 2e-10",), "printed twice"),
    ({}, None, ("Warning 1656: timed_path.spef line 95, pin data_2/B not found.",), "Warning 1656"),
    ({}, None, ("Error: timed_path.tcl, 51 no max rise arrival at launch/CLK",), "Error"),
])
def test_log_faults(values, count, extra, message):
    with pytest.raises(paths.PathError, match=message):
        paths.read_sta(sta_log(values, count, extra), 0)


def test_log_without_count_fails():
    text = sta_log().rsplit("figures", 1)[0]
    with pytest.raises(paths.PathError, match="ends before its count"):
        paths.read_sta(text, 0)


def test_line_after_count_fails():
    with pytest.raises(paths.PathError, match="follows the count"):
        paths.read_sta(sta_log() + "max_launch_clock 1e-10\n", 0)


def test_exit_status_fails():
    with pytest.raises(paths.PathError, match="exit status 1"):
        paths.read_sta(sta_log(), 1)


# BOUND AND WORST

@pytest.mark.parametrize("sta_value, passed", [(109.99, True), (110.01, False), (90.01, True), (89.99, False)])
def test_bound_either_side(sta_value, passed):
    row = paths.Row("tt_025C_1v80", "max rise data_arrival", sta_value * 1e-12, 100e-12)
    assert row.passed is passed
    assert bool(paths.faults(result([row]))) is not passed


def test_worst_either_order():
    small = paths.Row("tt_025C_1v80", "max launch_clock (rise data)", 101e-12, 100e-12)
    large = paths.Row("tt_025C_1v80", "max rise clock_to_q", 92e-12, 100e-12)
    assert paths.worst([small, large]) is large
    assert paths.worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(paths.PathError):
        paths.worst([])


@pytest.mark.parametrize("move, passed", [(0.0099, True), (0.0101, False)])
def test_step_move_against_a_tenth_of_the_bound(move, passed):
    row = paths.Row("tt_025C_1v80", "max rise clock_to_q", 100e-12, 100e-12)
    assert not paths.faults(result([row], {"rise_clock_to_q": move})) is passed


def test_step_moves_either_order():
    coarse = {"rise_clock_to_q": 101e-12, "fall_clock_to_q": 100e-12}
    fine = {"rise_clock_to_q": 100e-12, "fall_clock_to_q": 101e-12}
    assert paths.step_moves(coarse, fine)["rise_clock_to_q"] == pytest.approx(0.01)
    assert paths.step_moves(fine, coarse)["rise_clock_to_q"] == pytest.approx(1 / 101)


def test_unsettled_deck_fails():
    with pytest.raises(paths.PathError, match="did not settle"):
        paths.simulated({"unsettled_0": 1, "rise_clock_to_q_0": 1e-10}, "run.log")


# SLACK

def figures_with_checks(present):
    sta = {}
    for check, _ in paths.CHECKS:
        for cycle in paths.CYCLES:
            held = (check, cycle) in present
            sta[f"{check}_{cycle}_slack"] = 1e-9 if held else None
            sta[f"{check}_{cycle}_library"] = 5e-11 if held else None
    return sta


SPICE = {f"{cycle}_{figure}": 2e-10 for cycle in paths.CYCLES for figure in paths.CLOCK_FIGURES + paths.DATA_FIGURES}


def test_slack_on_simulated_arrivals():
    rows = paths.slacks("tt_025C_1v80", figures_with_checks({("setup", "rise")}), SPICE, {("setup", "rise")})
    setup = [row for row in rows if row["check"] == "setup" and row["cycle"] == "rise"][0]
    assert setup["spice"] == pytest.approx(2e-9 + 2e-10 - 5e-11 - 2e-10)


def test_check_missing_from_opensta_fails():
    with pytest.raises(paths.PathError, match="does not report"):
        paths.slacks("tt_025C_1v80", figures_with_checks(set()), SPICE, {("hold", "rise")})


def test_check_missing_from_liberty_fails():
    with pytest.raises(paths.PathError, match="Liberty lacks"):
        paths.slacks("tt_025C_1v80", figures_with_checks({("hold", "rise")}), SPICE, set())


def test_checks_of_each_corner():
    assert paths.expected_checks(LIBS / "tt_025C_1v80" / "ulv_sdff.lib") == {
        ("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")}
    assert paths.expected_checks(LIBS / "tt_025C_0v60" / "ulv_sdff.lib") == set()


def test_clock_transition_is_the_middle_entry():
    assert paths.clock_transition(LIBS / "tt_025C_1v80" / "ulv_clkbuf_b15.lib") == pytest.approx(0.101e-9)
    assert paths.clock_transition(LIBS / "tt_025C_0v60" / "ulv_clkbuf_b15.lib") == pytest.approx(41.2e-9)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(paths.PathError, match="missing"):
        paths.library_paths("tt_025C_1v80", tmp_path)


# NETLIST AND SPEF

def test_spef_covers_the_netlist():
    loads = paths.read_spef()
    assert set(loads) == paths.nets(paths.read_netlist())
    assert loads["clk_root"] == pytest.approx(15e-15)
    assert loads["d_capture"] == pytest.approx(3e-15)


def spef_case(tmp_path, old, new):
    path = tmp_path / "case.spef"
    text = paths.SPEF.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("1 data_1:X data_2:A 0.001\n", "", "leave its pins apart"),
    ("1 data_1:X data_2:A 0.001", "1 data_1:X data_2:A 2", "ohm link"),
    ("*D_NET d_1 3", "*D_NET d_1 4", "sum to"),
    ("1 data_1:X 3", "1 data_1:X 3f", "not a number"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 XF", "capacitance unit"),
])
def test_spef_faults(tmp_path, old, new, message):
    with pytest.raises(paths.PathError, match=message):
        paths.read_spef(spef_case(tmp_path, old, new))


def test_missing_spef_fails(tmp_path):
    with pytest.raises(paths.PathError, match="missing"):
        paths.read_spef(tmp_path / "timed_path.spef")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "timed_path.v"
    path.write_text(paths.NETLIST.read_text().replace(".X(d_1));", ".X(d_1)"))
    with pytest.raises(paths.PathError, match="cannot read"):
        paths.read_netlist(path)


def test_unconnected_port_fails():
    instance = paths.Instance("data_1", "ulv_clkbuf_b15_1", {"A": "q_launch"})
    with pytest.raises(paths.PathError, match="leaves X unconnected"):
        paths.deck_instances([instance])


def test_deck_draws_every_instance_and_load():
    run = paths.deck_run("tt_025C_1v80", 75e-12)
    text = runner.render(run.template, dict(run.context, corner=run.corner))
    assert "Xlaunch clk_launch din 0 0 0 0 vpwr vpwr q_launch ulv_sdff_1" in text
    assert "Xclock_root clk 0 0 vpwr vpwr clk_root ulv_clkbuf_b15_8" in text
    assert "Cwire_clk_root clk_root 0 1.5e-14" in text
    assert text.count("\nX") == len(paths.read_netlist())


# OPENSTA RUNS

def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(paths.PathError, match="sta is not on PATH"):
        paths.run_sta("tt_025C_1v80", tmp_path)


def test_sta_times_the_path(sta, tmp_path):
    figures, _ = paths.run_sta("tt_025C_1v80", tmp_path)
    assert all(figures[f"{check}_{cycle}_slack"] is not None for check, _ in paths.CHECKS for cycle in paths.CYCLES)
    assert figures["max_rise_data_arrival"] > figures["max_launch_clock"] + figures["max_rise_clock_to_q"]
    assert (tmp_path / "timed_path.sdf").stat().st_size > 0


def test_sta_warning_fails(sta, tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "SPEF", CASES / "unknown_pin.spef")
    with pytest.raises(paths.PathError, match="Warning"):
        paths.run_sta("tt_025C_1v80", tmp_path)


def test_written_sdf_reads_back(sta, tmp_path):
    script = tmp_path / "read.tcl"
    libraries = " ".join(str(p) for p in paths.library_paths("tt_025C_1v80"))
    script.write_text(f"foreach liberty {{{libraries}}} {{ read_liberty $liberty }}\n"
                      f"read_verilog {paths.NETLIST}\nlink_design timed_path\nread_spef {paths.SPEF}\n"
                      f"read_sdf {FIXTURES / 'timed_path_tt_025C_1v80.sdf'}\nputs read\n")
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0
    assert (done.stdout + done.stderr).split() == ["read"]
