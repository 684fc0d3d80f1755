import re
import subprocess
from pathlib import Path

import pytest

from ifclockstudy import corners
from ifclockstudy.checks import libparse
from ifclockstudy.spiceout import read_figures

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIB = ROOT / "libs" / "tt_025C_1v80" / "ulv_sdff.lib"


def library():
    return libparse.parse(LIB.read_text())


def pin(name):
    cell = library().find("cell", "ulv_sdff_1")[0]
    return cell.find("pin", name)[0]


@pytest.mark.usefixtures("ngspice")
def test_d_capacitance_against_small_signal(tmp_path):
    # D sits at mid-rail, so the small-signal figure lies between the two charge-over-swing ones;
    # a factor of 2 or the wrong pin falls far outside 35%.
    charge = float(pin("D").attributes["capacitance"])
    for clock in (0.0, 1.8):
        deck = (CASES / "pin_capacitance_ac.sp").read_text().format(
            models=corners.model_library(), netlist=ROOT / "cells" / "ulv_sdff_1.spice", clk=clock)
        (tmp_path / "deck.sp").write_text(deck)
        log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                             timeout=120).stdout
        small_signal = read_figures(log)["capacitance"] * 1e12
        assert small_signal == pytest.approx(charge, rel=0.35)


def test_se_has_twice_the_gates_of_d():
    # SE drives the select inverter and one device of each mux branch, D one inverter's worth
    assert float(pin("SE").attributes["capacitance"]) / float(pin("D").attributes["capacitance"]) == \
        pytest.approx(2.0, rel=0.15)


def test_rising_output_energy_has_the_load_removed():
    # 50 fF at 1.8 V is 162 fJ of CV2; left in, the heavy-load entry would dwarf the light one
    q = pin("Q")
    power = [g for g in q.find("internal_power") if g.attributes.get("related_pin") == "CLK"][0]
    rise = libparse.table(power.find("rise_power")[0])
    fall = libparse.table(power.find("fall_power")[0])
    light, heavy = rise["values"][0][0], rise["values"][0][-1]
    assert heavy - light < 0.1 * 0.050 * 1.8 ** 2
    assert rise["values"][0][0] == pytest.approx(fall["values"][0][0], rel=0.5)
