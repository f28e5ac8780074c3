import pytest

from benches.logic import FIGURES, LogicError, figure, summary

LOG = """mismatch at 165.000 ns, cycle 1: cap = 01000, model 10000
mismatch at 407365.000 ns, cycle 8145: window of 114 clocks with tune_chop high for the last 58, model 114 and 57
cycles = 48281
writes = 4396
writes_address3 = 1294
reads_address0 = 927
reads = 3618
resets = 150
resets_before_load = 78
back_to_back_writes = 3028
same_register_writes = 1164
searches = 235
searches_completed = 38
searches_aborted_by_write = 140
searches_aborted_by_reset = 57
starts_while_busy = 449
window_writes_in_search = 825
windows_checked = 239
trip_codes_completed = 21
failures = 3
benches/rtl/galtone_ctrl_tb.sv:446: $finish called at 2414165000 (1ps)
"""

RESET_LOG = """bits_checked = 497
failures = 1
unknown_after_reset = 2
"""


def test_known_output():
    assert figure(LOG, "failures") == 3
    assert figure(LOG, "writes") == 4396
    assert figure(LOG, "reads") == 3618


def test_search_figures_apart_from_their_longer_names():
    assert figure(LOG, "searches") == 235
    assert figure(LOG, "searches_completed") == 38
    assert figure(LOG, "searches_aborted_by_reset") == 57
    assert figure(LOG, "windows_checked") == 239


@pytest.mark.parametrize("top, log", [("galtone_ctrl_tb", LOG), ("galtone_ctrl_reset_tb", RESET_LOG)])
def test_every_figure_of_each_bench_is_read(top, log):
    assert all(figure(log, name) >= 0 for name in FIGURES[top])


def test_summary_adds_the_aborted_searches_and_both_benches_failures():
    traffic = {name: figure(LOG, name) for name in FIGURES["galtone_ctrl_tb"]}
    reset = {name: figure(RESET_LOG, name) for name in FIGURES["galtone_ctrl_reset_tb"]}
    lines = summary(traffic, reset)
    assert "searches_aborted = 197" in lines
    assert "traffic_failures = 3" in lines
    assert "reset_value_failures = 1" in lines
    assert "failures = 4" in lines
    assert "unknown_after_reset = 2" in lines
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("line", ["failures = x", "failures = ", "failures: 0", "failures = -1", "failures = 0 of 5"])
def test_garbled_line_fails(line):
    with pytest.raises(LogicError, match="garbled"):
        figure(LOG.replace("failures = 3", line), "failures")


@pytest.mark.parametrize("name", ["failures", "searches_completed", "windows_checked"])
def test_missing_figure_fails(name):
    line = next(line for line in LOG.splitlines() if line.startswith(f"{name} = "))
    with pytest.raises(LogicError, match="0 times"):
        figure(LOG.replace(line + "\n", ""), name)


def test_figure_printed_twice_fails():
    with pytest.raises(LogicError, match="2 times"):
        figure(LOG + "failures = 0\n", "failures")
    with pytest.raises(LogicError, match="2 times"):
        figure(LOG + "searches = 1\n", "searches")
