import pytest

from ifclockstudy.spiceout import RunError, read_figures, require

LOG = """
Circuit: * delay ulv_sdff_1

delay_rise_0 = 1.459012345678e-10
transition_rise_0 = 2.629e-11
No. of Data Rows : 988
"""


def test_reads_printed_figures():
    figures = read_figures(LOG)
    assert figures == {"delay_rise_0": pytest.approx(1.459012345678e-10), "transition_rise_0": pytest.approx(2.629e-11)}


@pytest.mark.parametrize("line", [
    "Error: measure  qend  find(AT) : out of interval",
    " meas tran dly trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Error: no such vector v(qq)",
])
def test_an_error_line_fails_the_run(line):
    with pytest.raises(RunError):
        read_figures(LOG + line + "\n")


def test_garbled_figure_fails():
    with pytest.raises(RunError):
        read_figures("delay_rise_0 = 1.4e-10x\n")
    with pytest.raises(RunError):
        read_figures("delay_rise_0 = nan\n")


def test_a_figure_printed_twice_differently_fails():
    with pytest.raises(RunError):
        read_figures("a = 1\na = 2\n")


def test_missing_figure_fails():
    figures = read_figures(LOG)
    assert require(figures, ["delay_rise_0"]) == [pytest.approx(1.459012345678e-10)]
    with pytest.raises(RunError):
        require(figures, ["delay_rise_0", "delay_fall_0"])
