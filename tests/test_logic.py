import pytest

from benches.logic import LogicError, figure

LOG = """mismatch at 165.000 ns, cycle 1: cap = 01000, model 10000
cycles = 8014
writes = 4396
reads_address0 = 927
reads = 3618
failures = 3
benches/rtl/galtone_ctrl_tb.sv:236: $finish called at 400815000 (1ps)
"""


def test_known_output():
    assert figure(LOG, "failures") == 3
    assert figure(LOG, "writes") == 4396
    assert figure(LOG, "reads") == 3618


@pytest.mark.parametrize("line", ["failures = x", "failures = ", "failures: 0", "failures = -1", "failures = 0 of 5"])
def test_garbled_line_fails(line):
    with pytest.raises(LogicError, match="garbled"):
        figure(LOG.replace("failures = 3", line), "failures")


def test_missing_figure_fails():
    with pytest.raises(LogicError, match="0 times"):
        figure(LOG.replace("failures = 3\n", ""), "failures")


def test_figure_printed_twice_fails():
    with pytest.raises(LogicError, match="2 times"):
        figure(LOG + "failures = 0\n", "failures")
