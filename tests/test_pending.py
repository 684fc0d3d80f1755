import json

import pytest

from ifclockstudy import study
from ifclockstudy.spiceout import RunError


def write(tmp_path, text, left_out=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    pending = tmp_path / "pending"
    pending.write_text(text)
    libs = tmp_path / "lib"
    (libs / "tt_025C_1v80").mkdir(parents=True)
    (libs / "tt_025C_1v80" / "left_out_ulv.json").write_text(json.dumps(left_out or []))
    return pending, libs


def test_rows_for_parts_not_built_pass(tmp_path):
    pending, libs = write(tmp_path, "study:parts:dlat  the latches are not built yet\n")
    assert study.pending_check(path=pending, lib_root=libs)


@pytest.mark.parametrize("key", ["kitref:reference", "own:unseen:ulv_sdff_1", "own:constraints:ulv_sdff_1"])
def test_an_accuracy_check_on_the_list_fails(tmp_path, key):
    pending, libs = write(tmp_path, f"{key}  missed by 1 ps\n")
    assert not study.pending_check(path=pending, lib_root=libs)


def test_an_entry_left_out_must_be_listed(tmp_path):
    row = dict(key=["ulv_sdff_1", "D", "CLK", "hold_rising", "rise_constraint"], gate="constraints",
               error=0.0041, limit=0.003)
    key = "own:left_out:ulv_sdff_1/tt_025C_1v80/D/CLK/hold_rising/rise_constraint"
    pending, libs = write(tmp_path, "study:parts:dlat  not built yet\n", [row])
    assert not study.pending_check(path=pending, lib_root=libs)
    pending, libs = write(tmp_path / "again", f"{key}  4.10 ps against 3 ps\n", [row])
    assert study.pending_check(path=pending, lib_root=libs)


def test_missing_or_garbled_list_fails(tmp_path):
    with pytest.raises(RunError):
        study.read_pending(tmp_path / "absent")
    pending, _ = write(tmp_path, "study:parts:dlat\n")
    with pytest.raises(RunError):
        study.read_pending(pending)
