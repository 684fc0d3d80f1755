import os
import shutil
from pathlib import Path

import pytest

from conftest import require
from ifclockstudy import mapping
from ifclockstudy.checks import libparse

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "mapping"
LIBS = ROOT / "libs" / "tt_025C_1v80"
COUNTER = {"counter": mapping.SYNTH / "counter.v"}


@pytest.fixture
def tools():
    require("yosys", "Yosys 0.69")
    require("sta", "OpenSTA 3.1")


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


def liberty_folder(root, *files, corner="tt_025C_1v80"):
    folder = root / "liberty" / corner
    folder.mkdir(parents=True)
    for source, name in files:
        shutil.copy(source, folder / name)
    return root / "liberty"


def only(results):
    assert len(results) == 1, [r.line() for r in results]
    return results[0]


# WHOLE RUNS

def test_scan_flop_library_maps_the_counter(tmp_path, build, tools):
    folder = liberty_folder(tmp_path, (LIBS / "ulv_sdff.lib", "ulv_sdff.lib"))
    result = only(mapping.gate([folder], designs=COUNTER, build=build))
    assert result.passed, result.line()
    assert result.summary.startswith("ulv_sdff_1 4,")
    netlist = result.netlist.read_text()
    assert ".SE(1'h0)" in netlist and ".SI(1'h0)" in netlist


def test_kit_clock_buffer_stands_on_the_register_bank_clock(tmp_path, build, tools):
    folder = liberty_folder(tmp_path, (LIBS / "kitref_clkbuf_1.lib", "kitref_clkbuf_1.lib"),
                            (LIBS / "kitref_dfxtp_1.lib", "kitref_dfxtp_1.lib"))
    result = only(mapping.gate([folder], designs={}, build=build))
    assert result.passed, result.line()
    assert "sky130_fd_sc_hd__clkbuf_1 1 on the clock of sky130_fd_sc_hd__dfxtp_1 32" in result.summary


@pytest.mark.parametrize("design, why", [
    ("async_reset.v", "dffs with async set or reset are not supported"),
    ("latch.v", "D latches are not supported"),
    ("global_clock.v", "($_FF_) left unmapped after the techmap"),
    ("gated_clock.v", "which is no clock buffer of ulv_sdff.lib"),
])
def test_flip_flop_that_cannot_be_mapped_or_clocked_fails(tmp_path, build, tools, design, why):
    folder = liberty_folder(tmp_path, (LIBS / "ulv_sdff.lib", "ulv_sdff.lib"))
    result = only(mapping.gate([folder], designs={"planted": CASES / design}, build=build))
    assert not result.passed
    assert why in result.line()


def test_design_without_flip_flop_fails(tmp_path, build, tools):
    folder = liberty_folder(tmp_path, (LIBS / "ulv_sdff.lib", "ulv_sdff.lib"))
    result = only(mapping.gate([folder], designs={"adder": CASES / "adder.v"}, build=build))
    assert not result.passed
    assert "ulv_sdff.lib maps to no cell of its own" in result.line()


# INPUTS THAT STOP A RUN

def test_library_without_its_flip_flop_fails(tmp_path, build):
    folder = liberty_folder(tmp_path, (CASES / "flop_missing.lib", "ulv_sdff.lib"))
    result = only(mapping.gate([folder], designs=COUNTER, build=build))
    assert not result.passed
    assert "no flip-flop and no clock buffer" in result.line()


def test_garbled_library_fails_by_line(tmp_path, build):
    folder = liberty_folder(tmp_path, (ROOT / "tests" / "cases" / "garbled.lib", "ulv_sdff.lib"))
    result = only(mapping.gate([folder], designs=COUNTER, build=build))
    assert not result.passed and "ulv_sdff.lib: line" in result.line()


def test_clock_buffer_library_without_its_flip_flop_library_fails(tmp_path, build):
    folder = liberty_folder(tmp_path, (LIBS / "kitref_clkbuf_1.lib", "kitref_clkbuf_1.lib"))
    result = only(mapping.gate([folder], designs={}, build=build))
    assert not result.passed
    assert "needs kitref_dfxtp_1.lib of tt_025C_1v80" in result.line()


def test_path_without_yosys_fails(tmp_path, build, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "sta").symlink_to(require("sta", "OpenSTA 3.1"))
    monkeypatch.setenv("PATH", str(tools))
    folder = liberty_folder(tmp_path, (LIBS / "ulv_sdff.lib", "ulv_sdff.lib"))
    result = only(mapping.gate([folder], designs=COUNTER, build=build))
    assert not result.passed
    assert result.faults == ["yosys is not on PATH"]


def test_missing_design_and_folder_fail(tmp_path, build):
    folder = liberty_folder(tmp_path, (LIBS / "ulv_sdff.lib", "ulv_sdff.lib"))
    result = only(mapping.gate([folder], designs={"gone": tmp_path / "gone.v"}, build=build))
    assert not result.passed and "gone.v is missing" in result.line()
    with pytest.raises(mapping.MappingError, match="no folder of Liberty"):
        mapping.gate([tmp_path / "nokit"], build=build)


# TOOL LOGS

GOOD_LOG = """instance _0_ ulv_sdff__tt_025C_1v80/ulv_sdff_1
instance _1_ sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__inv_2
linked 2
"""


def test_opensta_log_is_read():
    links, faults = mapping.read_links(GOOD_LOG, 0)
    assert faults == []
    assert links["_0_"] == ("ulv_sdff__tt_025C_1v80", "ulv_sdff_1")


@pytest.mark.parametrize("log, why", [
    (GOOD_LOG.replace("linked 2", "Warning 1110: cell port IQN not found.\nlinked 2"), "OpenSTA: Warning 1110"),
    (GOOD_LOG.replace("instance _1_ ", "inst@nce _1_ "), "cannot read line 2"),
    (GOOD_LOG.replace("linked 2\n", ""), "ends before its count"),
    (GOOD_LOG.replace("linked 2", "linked 3"), "names 2 of the 3 instances"),
    ("", "ends before its count"),
])
def test_garbled_or_warning_opensta_log_fails(log, why):
    _, faults = mapping.read_links(log, 0)
    assert any(why in fault for fault in faults), faults


def test_opensta_exit_status_fails():
    _, faults = mapping.read_links(GOOD_LOG, 1)
    assert faults == ["sta ended with exit status 1"]


def test_yosys_warning_fails_and_abc_note_does_not():
    note = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'
    assert mapping.yosys_faults(note, 0) == []
    assert mapping.yosys_faults("Warning: Selection \"x\" did not match any module.", 0) == [
        'Yosys warning: Selection "x" did not match any module.']
    assert mapping.yosys_faults('ABC: Warning: Detected 6 multi-output cells.', 0) == [
        "ABC warning: Detected 6 multi-output cells."]
    assert mapping.yosys_faults("ERROR: cannot open x.v", 1) == ["Yosys failed: cannot open x.v"]


# FLIP-FLOPS FROM THE LIBERTY

def cell(ff, inputs, roles=None):
    roles = roles or {}
    pins = "".join(f'pin ({name}) {{ direction : input; '
                   + (f"nextstate_type : {roles[name]}; " if name in roles else "") + '}\n' for name in inputs)
    return libparse.parse(f'library (l) {{ cell (f) {{ ff (IQ, IQN) {{ {ff} }}\n{pins}'
                          'pin (Q) { direction : output; function : "IQ"; } } }').find("cell")[0]


def test_scan_pins_come_from_next_state():
    flop, _ = mapping.as_flop(cell('clocked_on : "CLK"; next_state : "(D&!SCE)|(SCD&SCE)";',
                                   ["CLK", "D", "SCD", "SCE"], {"SCE": "scan_enable", "D": "data"}))
    assert (flop.data, flop.scan_in, flop.scan_enable, flop.scan_enable_off) == ("D", "SCD", "SCE", 0)
    flop, _ = mapping.as_flop(cell('clocked_on : "CLK"; next_state : "(TE_N&D)|(!TE_N&TI)";',
                                   ["CLK", "D", "TI", "TE_N"], {"D": "data", "TI": "scan_in"}))
    assert (flop.data, flop.scan_in, flop.scan_enable, flop.scan_enable_off) == ("D", "TI", "TE_N", 1)


def test_scan_pins_without_roles_are_refused():
    flop, why = mapping.as_flop(cell('clocked_on : "CLK"; next_state : "(D&!SCE)|(SCD&SCE)";',
                                     ["CLK", "D", "SCD", "SCE"]))
    assert flop is None and "no nextstate_type" in why


def test_flop_the_flow_cannot_tie_is_refused_by_name():
    _, why = mapping.as_flop(cell('clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B";',
                                  ["CLK", "D", "RESET_B"]))
    assert why == "f has an asynchronous clear"
    _, why = mapping.as_flop(cell('clocked_on : "!CLK"; next_state : "D";', ["CLK", "D"]))
    assert "no rising edge" in why
    _, why = mapping.as_flop(cell('clocked_on : "CLK"; next_state : "D&E";', ["CLK", "D", "E"]))
    assert "neither one data pin" in why
