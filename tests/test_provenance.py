import subprocess

import pytest

from ifclockstudy import runner, study
from ifclockstudy.spiceout import RunError


def git(folder, *args):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", *args], cwd=folder,
                   check=True, capture_output=True)


def repository(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "tracked.txt").write_text("one\n")
    git(tmp_path, "add", "tracked.txt")
    git(tmp_path, "commit", "-qm", "first")
    return tmp_path


def test_an_untracked_own_file_marks_the_commit_and_another_does_not(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ROOT", repository(tmp_path))
    (tmp_path / "elsewhere.txt").write_text("x\n")
    assert not study.commit(["own.txt"]).endswith("+changes")
    (tmp_path / "own.txt").write_text("x\n")
    assert study.commit(["own.txt"]).endswith("+changes")
    assert not study.commit().endswith("+changes")


def test_an_edited_tracked_file_marks_the_commit_with_or_without_own_files(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ROOT", repository(tmp_path))
    (tmp_path / "tracked.txt").write_text("two\n")
    assert study.commit().endswith("+changes")
    assert study.commit(["own.txt"]).endswith("+changes")


def test_a_folder_outside_git_has_no_commit(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ROOT", tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    assert study.commit(["own.txt"]) == "no commit"


def test_times_since_a_mark_keep_one_stage(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "BUILD", tmp_path)
    assert runner.times_mark() == 0
    assert runner.times_since(0, "dcd") == {}
    (tmp_path / "run").mkdir()
    times = tmp_path / "run" / "times.tsv"
    times.write_text("dcd\tb15\ttt_025C_1v80\tcheck\t10.00\n")
    mark = runner.times_mark()
    with open(times, "a") as out:
        out.write("vmin\tulv_sdff_1\ttt_025C_0v60\tfunction\t3.00\n"
                  "dcd\tb15\ttt_025C_1v80\tsweep\t7.50\n")
    assert mark == 1
    assert runner.times_since(mark, "dcd") == {("b15", "tt_025C_1v80", "sweep"): 7.5}
    assert runner.times_since(mark, "vmin") == {("ulv_sdff_1", "tt_025C_0v60", "function"): 3.0}


def test_a_garbled_time_row_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "BUILD", tmp_path)
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "times.tsv").write_text("dcd\tb15\ttt_025C_1v80\tcheck\t10.00\ndcd\tb15 check 7.5\n")
    with pytest.raises(RunError, match="times.tsv:2: not a time row"):
        runner.times_since(0, "dcd")
