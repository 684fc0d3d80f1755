import dataclasses
import io
import json
import os
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import Future
from pathlib import Path

import pytest

from ifclockstudy import __main__ as cli
from ifclockstudy import cells, corners, measure, runner, study
from ifclockstudy.spiceout import RunError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FAKE = CASES / "fake_ngspice"
CORNER = corners.parse("tt_025C_1v80")
NETLIST = ROOT / "cells" / "ulv_sdff_1.spice"


def one_run(netlist, name="stale"):
    cell = dataclasses.replace(cells.get("ulv_sdff_1"), netlist=netlist)
    points = [dict(slew=20e-12, load=1e-15, window=1e-9)]
    edges = measure.clock_edges(cell, CORNER.vdd, state=measure.first_states(cell))
    run = measure.delay_run("test", cell, CORNER, name, points, edges, 10e-12, 1e-10)
    run.expect = ["x"]
    return run


@pytest.fixture
def fake(tmp_path, monkeypatch):
    calls = tmp_path / "calls"
    calls.touch()
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE_CALLS", str(calls))
    monkeypatch.setattr(runner, "BUILD", tmp_path / "build")
    monkeypatch.setattr(runner, "_version", {})
    return calls


def calls_of(path):
    return len(path.read_text().splitlines())


# STALE RUNS

def test_an_edited_netlist_runs_again(fake, tmp_path):
    netlist = tmp_path / "ulv_sdff_1.spice"
    shutil.copy(NETLIST, netlist)
    run = one_run(netlist)

    runner.execute(run)
    runner.execute(run)
    assert calls_of(fake) == 1

    # the output inverter widened, as a user would edit it
    netlist.write_text(NETLIST.read_text().replace("Xq_n Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42",
                                                   "Xq_n Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84"))
    runner.execute(run)
    assert calls_of(fake) == 2


def test_an_edited_include_of_the_netlist_runs_again(fake, tmp_path):
    lines = NETLIST.read_text().splitlines()
    body = tmp_path / "devices.spice"
    body.write_text("\n".join(lines[1:-1]) + "\n")
    netlist = tmp_path / "ulv_sdff_1.spice"
    netlist.write_text(f"{lines[0]}\n.include {body.name}\n.ends\n")
    run = one_run(netlist)

    runner.execute(run)
    body.write_text(body.read_text().replace("Xq_n Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42",
                                             "Xq_n Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84"))
    runner.execute(run)
    assert calls_of(fake) == 2


def test_other_models_or_ngspice_run_again(fake, tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    (kit / "corners").mkdir(parents=True)
    (kit / "sky130.lib.spice").write_text(".lib tt\n.include corners/tt.spice\n.endl tt\n"
                                          ".lib ss\n.include corners/ss.spice\n.endl ss\n")
    (kit / "corners" / "tt.spice").write_text("* tt models\n")
    (kit / "corners" / "ss.spice").write_text("* ss models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    run = one_run(NETLIST)

    runner.execute(run)
    (kit / "corners" / "ss.spice").write_text("* ss models, edited\n")
    runner.execute(run)
    assert calls_of(fake) == 1, "a section the deck does not load was taken as read"

    (kit / "corners" / "tt.spice").write_text("* tt models, edited\n")
    runner.execute(run)
    assert calls_of(fake) == 2

    monkeypatch.setenv("FAKE_NGSPICE_VERSION", "46")
    monkeypatch.setattr(runner, "_version", {})
    runner.execute(run)
    assert calls_of(fake) == 3


def test_a_run_without_its_key_is_not_reused(fake):
    run = one_run(NETLIST)
    runner.execute(run)
    (run.folder / "inputs.sha256").unlink()
    runner.execute(run)
    assert calls_of(fake) == 2


def test_a_missing_include_fails(fake, tmp_path):
    netlist = tmp_path / "ulv_sdff_1.spice"
    netlist.write_text(".include nowhere.spice\n" + NETLIST.read_text())
    with pytest.raises(RunError, match="nowhere.spice is missing"):
        runner.execute(one_run(netlist))


@pytest.mark.usefixtures("ngspice")
def test_a_netlist_cut_short_fails_with_the_first_error(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "BUILD", tmp_path / "build")
    netlist = tmp_path / "ulv_sdff_1.spice"
    netlist.write_text(NETLIST.read_text().replace(".ends", ""))
    with pytest.raises(RunError) as error:
        runner.execute(one_run(netlist, "cut"))
    text = str(error.value)
    assert str(netlist) in text
    assert "Mismatch of .subckt ... .ends" in text
    assert "\n" not in text
    assert not (one_run(netlist, "cut").folder / "inputs.sha256").exists()


# INTERRUPTS

def alive(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (FileNotFoundError, ProcessLookupError):
        return False
    return state != "Z"


def held_run(tmp_path, *cell_names):
    """A characterise run whose first fake ngspice holds; returns it once that deck has started."""
    calls = tmp_path / "calls"
    calls.touch()
    environment = dict(os.environ, PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}", FAKE_NGSPICE_CALLS=str(calls),
                       FAKE_NGSPICE_HOLD="1", IFCLOCKSTUDY_BUILD=str(tmp_path / "build"), IFCLOCKSTUDY_JOBS="1",
                       PYTHONPATH=str(ROOT))
    process = subprocess.Popen([sys.executable, "-m", "ifclockstudy", "characterise", "--cells", *cell_names],
                               cwd=tmp_path, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True)
    for _ in range(600):
        if calls.read_text():
            break
        time.sleep(0.1)
    return process, calls, environment


def test_sigterm_stops_workers_and_their_ngspice(tmp_path):
    study_run, calls, _ = held_run(tmp_path, "ulv_sdff_1", "ulv_sdff_iso_1")
    held = [line.split() for line in calls.read_text().splitlines()]
    assert len(held) == 1, "the held run never started"

    study_run.send_signal(signal.SIGTERM)
    _, stderr = study_run.communicate(timeout=60)
    assert study_run.returncode == 128 + signal.SIGTERM
    assert "stopped by SIGTERM" in stderr and len(stderr.strip().splitlines()) == 1

    spice, worker = int(held[0][0]), int(held[0][1])
    for _ in range(50):
        if not alive(spice) and not alive(worker):
            break
        time.sleep(0.1)
    assert not alive(worker), "the pool worker outlived the study"
    assert not alive(spice), "ngspice outlived its worker"
    assert calls_of(calls) == 1, "a queued deck started after the stop"
    assert not list((tmp_path / "build").rglob("inputs.sha256"))


def test_a_second_run_in_the_same_build_folder_is_refused(tmp_path):
    first, calls, environment = held_run(tmp_path, "ulv_sdff_1")
    try:
        assert calls.read_text(), "the held run never started"
        second = subprocess.run([sys.executable, "-m", "ifclockstudy", "characterise", "--cells", "ulv_sdff_1"],
                                cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)
        assert second.returncode != 0
        assert "another run is using" in second.stderr and len(second.stderr.strip().splitlines()) == 1

        # another folder is free
        other = dict(environment, IFCLOCKSTUDY_BUILD=str(tmp_path / "other"))
        claimed = subprocess.run([sys.executable, "-c", "from ifclockstudy import runner; runner.claim()"],
                                 cwd=tmp_path, env=other, capture_output=True, text=True, timeout=60)
        assert claimed.returncode == 0, claimed.stderr
    finally:
        first.send_signal(signal.SIGTERM)
        first.communicate(timeout=60)


@pytest.mark.parametrize("order", [["broken", "stopped"], ["stopped", "broken"]])
def test_the_first_real_failure_is_raised_in_either_order(order):
    def one(name):
        if name == "broken":
            raise RunError("cells/broken.spice: ngspice failed")
        time.sleep(0.2)
        runner.pool()

    try:
        with pytest.raises(RunError, match="broken.spice") as error:
            study.each_cell(one, order, "done {}")
        assert not isinstance(error.value, runner.Interrupted)
    finally:
        runner.reopen()


# CONSTRAINTS FROM COMMITTED LIBERTY

def test_a_liberty_of_another_cell_fails_by_name(tmp_path):
    other = ROOT / "libs" / "tt_025C_1v80" / "ulv_sdff_iso.lib"
    pending = tmp_path / "pending"
    pending.write_text("study:parts:dlat  not built yet\n")
    with pytest.raises(RunError, match="ulv_sdff_1/D/CLK/setup_rising/rise_constraint"):
        study.committed_constraints("ulv_sdff_1", "tt_025C_1v80", [other], pending)


def test_tables_listed_as_left_out_may_be_absent(tmp_path):
    other = ROOT / "libs" / "tt_025C_1v80" / "ulv_sdff_iso.lib"
    rows = [study.left_out_key(dict(key=["ulv_sdff_1", spec["pin"], "CLK", f"{spec['kind']}_rising",
                                         f"{spec['edge']}_constraint"]), "tt_025C_1v80") + "  missed by 4 ps"
            for spec in measure.constraint_specs(cells.get("ulv_sdff_1"))]
    pending = tmp_path / "pending"
    pending.write_text("\n".join(rows) + "\n")
    assert study.committed_constraints("ulv_sdff_1", "tt_025C_1v80", [other], pending) == {}

    # one row short
    pending.write_text("\n".join(rows[1:]) + "\n")
    with pytest.raises(RunError, match="ulv_sdff_1/D/CLK/setup_rising/rise_constraint"):
        study.committed_constraints("ulv_sdff_1", "tt_025C_1v80", [other], pending)


def test_the_cells_own_liberty_gives_every_table_it_writes():
    own = ROOT / "libs" / "tt_025C_1v80" / "ulv_sdff.lib"
    tables = study.committed_constraints("ulv_sdff_1", "tt_025C_1v80", [own])
    written = study.read_liberty(own)
    listed = {key for key, _ in study.read_pending()}
    statuses = [status for *_, status in study.arc_status("ulv_sdff_1", "tt_025C_1v80", written, listed)]
    assert len(tables) == statuses.count("written") and set(statuses) <= {"written", "listed"}
    assert all(len(table["states"]) == (1 if "when" in table else 2) for table in tables.values())


# LEFT-OUT LIST

def test_cells_run_one_at_a_time_keep_each_others_left_out_entries(tmp_path, monkeypatch, stand_in):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    stand_in(tmp_path, "ulv_sdff_1", "sdff", 1.2)
    stand_in(tmp_path, "ulv_sdff_iso_1", "sdff_iso", 1.3)

    study.liberty("tt_025C_1v80", ["ulv_sdff_1"])
    study.liberty("tt_025C_1v80", ["ulv_sdff_iso_1"])
    rows = json.loads((tmp_path / "lib" / "tt_025C_1v80" / "left_out_ulv.json").read_text())
    assert sorted(row["key"][0] for row in rows) == ["ulv_sdff_1", "ulv_sdff_iso_1"]

    # a rerun of one cell that now passes drops its own entry alone
    stand_in(tmp_path, "ulv_sdff_1", "sdff", 1.0)
    study.liberty("tt_025C_1v80", ["ulv_sdff_1"])
    rows = json.loads((tmp_path / "lib" / "tt_025C_1v80" / "left_out_ulv.json").read_text())
    assert [row["key"][0] for row in rows] == ["ulv_sdff_iso_1"]


def test_results_of_another_netlist_are_refused(tmp_path, monkeypatch, stand_in):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    stand_in(tmp_path, "ulv_sdff_1", "sdff", 1.0)
    netlist = tmp_path / "ulv_sdff_1.spice"
    netlist.write_text(NETLIST.read_text().replace("Xq_n Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42",
                                                   "Xq_n Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84"))
    monkeypatch.setitem(cells.CELLS, "ulv_sdff_1", dataclasses.replace(cells.get("ulv_sdff_1"), netlist=netlist))
    with pytest.raises(RunError, match="run characterise and check again"):
        study.liberty("tt_025C_1v80", ["ulv_sdff_1"])


# MESSAGES

def one_line_error(capsys, argv):
    code = cli.main(argv)
    err = capsys.readouterr().err
    assert code != 0
    assert len(err.strip().splitlines()) == 1 and err.startswith("error: ")
    return err


def test_a_missing_netlist_is_one_line(capsys, monkeypatch, tmp_path):
    missing = tmp_path / "ulv_sdff_1.spice"
    monkeypatch.setitem(cells.CELLS, "ulv_sdff_1", dataclasses.replace(cells.get("ulv_sdff_1"), netlist=missing))
    assert str(missing) in one_line_error(capsys, ["characterise", "--cells", "ulv_sdff_1"])


def test_a_missing_liberty_is_one_line(capsys, tmp_path):
    missing = tmp_path / "none.lib"
    err = one_line_error(capsys, ["characterise", "--cells", "ulv_sdff_1", "--constraints-from", str(missing)])
    assert str(missing) in err


def test_a_table_to_rebuild_needs_the_committed_rest_and_a_known_name(capsys):
    committed = str(ROOT / "libs" / "tt_025C_1v80" / "ulv_sdff.lib")
    assert "--constraints-from" in one_line_error(capsys, ["characterise", "--cells", "ulv_sdff_1", "--rebuild",
                                                           "D_setup_rise"])
    assert "D_setup_sideways" in one_line_error(capsys, ["characterise", "--cells", "ulv_sdff_1", "--constraints-from",
                                                         committed, "--rebuild", "D_setup_sideways"])
    # a buffer among the cells has no setup or hold to name
    assert "D_setup_sideways" in one_line_error(capsys, ["characterise", "--library", "kitref", "--constraints-from",
                                                         committed, "--rebuild", "D_setup_sideways"])


def test_a_pdk_root_that_points_nowhere_is_one_line(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    assert "PDK_ROOT" in one_line_error(capsys, ["check", "--cells", "ulv_sdff_1"])


def test_an_unknown_cell_or_worker_count_is_one_line(capsys, monkeypatch):
    assert "nokit_dff_1" in one_line_error(capsys, ["check", "--cells", "nokit_dff_1"])
    monkeypatch.setenv("IFCLOCKSTUDY_JOBS", "many")
    with pytest.raises(RunError, match="IFCLOCKSTUDY_JOBS"):
        runner.jobs()


@pytest.mark.parametrize("stage", list(cli.STAGES))
def test_each_stage_describes_itself(stage, capsys):
    with pytest.raises(SystemExit) as done:
        cli.main([stage, "--help"])
    assert done.value.code == 0
    shown = " ".join(capsys.readouterr().out.split())
    assert " ".join(cli.STAGES[stage].split()) in shown
    assert "IFCLOCKSTUDY_BUILD" in shown


# MODEL LIBRARIES BEHIND LINKS

@pytest.mark.usefixtures("ngspice")
def test_an_edited_include_beside_a_linked_model_library_runs_again(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "BUILD", tmp_path / "build")
    kit = corners.model_library().parent
    real = tmp_path / "real" / "sky130A" / "libs.tech" / "combined"
    linked = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"

    # The linked tree holds its own copies of the includes, which ngspice does not read. The device models
    # that both include by a relative path stay in the kit.
    for tree in (real, linked):
        shutil.copytree(kit, tree)
        (tree.parent.parent / "libs.ref").symlink_to(kit.parent.parent / "libs.ref")
    (linked / "sky130.lib.spice").unlink()
    (linked / "sky130.lib.spice").symlink_to(real / "sky130.lib.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    cell = cells.get("ulv_sdff_1")
    points = [dict(slew=20e-12, load=1e-15, window=1e-9)]
    edges = measure.clock_edges(cell, CORNER.vdd, state=measure.first_states(cell))
    run = measure.delay_run("test", cell, CORNER, "linked", points, edges, 10e-12, 1e-10)
    before, _ = runner.execute(run)
    again, seconds = runner.execute(run)
    assert seconds == 0.0 and again == before

    parameters = real / "continuous" / "parameters_fet_tt.spice"
    text = parameters.read_text()
    assert ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+" in text
    parameters.write_text(text.replace(".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+",
                                       ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.05+"))
    after, seconds = runner.execute(run)
    assert seconds > 0.0
    delays = [key for key in before if key.startswith("delay_")]
    assert delays and any(abs(after[key] - before[key]) > 0.01 * abs(before[key]) for key in delays)


def test_a_test_that_runs_ngspice_fails_by_name_without_it(monkeypatch):
    from conftest import require
    monkeypatch.setenv("PATH", "")
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        require("ngspice", "ngspice 45")


# PROGRESS

class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_a_log_gets_a_plain_line_every_25_decks_and_at_the_last_one():
    out = io.StringIO()
    progress = runner.Progress(out)
    progress.start("characterise")
    progress.queue(30)
    for _ in range(30):
        progress.finish(1.5)
    assert out.getvalue().splitlines() == ["characterise: 25 of 30 decks, 38 core-seconds",
                                           "characterise: 30 of 30 decks, 45 core-seconds"]


def test_a_terminal_gets_one_line_that_updates():
    out = Terminal()
    progress = runner.Progress(out)
    progress.start("check")
    progress.queue(3)
    for _ in range(3):
        progress.finish(2.0)
    progress.close()
    assert out.getvalue() == ("\rcheck: 1 of 3 decks, 2 core-seconds\rcheck: 2 of 3 decks, 4 core-seconds"
                              "\rcheck: 3 of 3 decks, 6 core-seconds\n")


class Inline:
    """Runs each deck in this process, so that no worker outlives the test with its fake ngspice."""

    def submit(self, function, *args):
        future = Future()
        future.set_result(function(*args))
        return future


def test_decks_run_through_the_pool_are_counted(fake, monkeypatch):
    out = io.StringIO()
    monkeypatch.setattr(runner, "pool", Inline)
    monkeypatch.setattr(runner, "progress", runner.Progress(out))
    runner.progress.start("test")
    runner.run_all([one_run(NETLIST, name=f"counted{k}") for k in range(2)])
    assert out.getvalue().splitlines()[-1].startswith("test: 2 of 2 decks, ")


# STAGE EXIT STATUS

def test_a_stage_body_gives_its_own_status_and_the_handlers_come_back():
    before = signal.getsignal(signal.SIGTERM)
    assert runner.exit_status(lambda: 0) == 0
    assert runner.exit_status(lambda: 1) == 1
    assert signal.getsignal(signal.SIGTERM) is before
    runner.reopen()


def test_a_signal_inside_a_stage_body_gives_128_plus_its_number(capsys):
    def body():
        os.kill(os.getpid(), signal.SIGTERM)
        time.sleep(5)
        return 0

    assert runner.exit_status(body) == 128 + signal.SIGTERM
    assert "stopped by SIGTERM" in capsys.readouterr().err
    runner.reopen()


def test_a_run_error_inside_a_stage_body_is_one_line_and_status_1(capsys):
    def body():
        raise RunError("deck.sp: no figure")

    assert runner.exit_status(body) == 1
    assert capsys.readouterr().err == "error: deck.sp: no figure\n"
    runner.reopen()
