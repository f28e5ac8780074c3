import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from galtone.edges import count_edge_errors, find_edges, main

VDD = 1.8
FREQUENCY = 100e3
T = 1 / FREQUENCY
START, STOP = 20 * T, 40 * T
RECORD = 45 * T
RAMP = 0.02 * T


def waveform(events, initial=0.0, end=RECORD, step=T / 400):
    """Piecewise-linear record; each event (time, level) ramps to level over RAMP centred on time."""
    times, levels = [0.0], [initial]
    for time, level in sorted(events):
        times += [time - RAMP / 2, time + RAMP / 2]
        levels += [levels[-1], level]
    times.append(end)
    levels.append(levels[-1])
    t = np.arange(0.0, end + step / 2, step)
    return t, np.interp(t, times, levels)


def clock(first=0, last=45, rise=0.25, fall=0.75, period=T):
    events = []
    for k in range(first, last):
        events += [((k + rise) * period, VDD), ((k + fall) * period, 0.0)]
    return events


def judge(t, v, start=START, stop=STOP):
    return count_edge_errors(t, v, VDD, FREQUENCY, start, stop)


def test_clean_square():
    report = judge(*waveform(clock()))
    assert report == (0, 20, 20, 20)


def test_window_off_grid_counts_whole_periods():
    report = judge(*waveform(clock()), start=20.4 * T, stop=40.4 * T)
    assert report == (0, 19, 19, 19)


def test_edge_times():
    edges = find_edges(*waveform(clock(last=5)), VDD)
    np.testing.assert_allclose(edges.rising, (np.arange(5) + 0.25) * T, atol=1e-4 * T)
    np.testing.assert_allclose(edges.falling, (np.arange(5) + 0.75) * T, atol=1e-4 * T)
    assert edges.runts.size == 0


def test_random_jitter():
    rng = np.random.default_rng(7)
    jitter = rng.uniform(-0.05, 0.05, size=90) * T
    events = [(time + shift, level) for (time, level), shift in zip(clock(), jitter)]
    # The grid follows the first rising edge in the window, so it is off the window's start: 19 whole periods.
    assert judge(*waveform(events)) == (0, 19, 19, 19)


def test_extreme_jitter():
    events = [(time + (0.05 if level else -0.05) * T, level) for time, level in clock()]
    assert judge(*waveform(events)).errors == 0
    events = [(time + (-0.05 if level else 0.05) * T, level) for time, level in clock()]
    assert judge(*waveform(events)).errors == 0


def test_runt_high():
    events = clock() + [(25.90 * T, 0.6 * VDD), (25.95 * T, 0.0)]
    assert judge(*waveform(events)) == (1, 20, 20, 20)


def test_runt_across_period_boundary():
    events = clock() + [(25.98 * T, 0.6 * VDD), (26.02 * T, 0.0)]
    assert judge(*waveform(events)) == (2, 20, 20, 20)


def test_runt_low():
    events = clock() + [(32.45 * T, 0.4 * VDD), (32.55 * T, VDD)]
    assert judge(*waveform(events)) == (1, 20, 20, 20)


def test_hesitating_edge_is_an_error():
    events = [event for event in clock() if event[0] != 30.25 * T]
    events += [(30.20 * T, 0.6 * VDD), (30.25 * T, 0.4 * VDD), (30.30 * T, VDD)]
    t, v = waveform(events)
    assert judge(t, v) == (1, 20, 20, 20)
    edges = find_edges(t, v, VDD)
    last_up = (30.29 + 0.02 / 6) * T
    assert np.sum(np.abs(edges.rising - last_up) < 1e-4 * T) == 1
    np.testing.assert_allclose(edges.runts, [(30.19 + 0.02 * 5 / 6) * T, 30.25 * T], atol=1e-4 * T)


def test_silent_lead_in():
    assert judge(*waveform(clock(first=23))) == (3, 20, 17, 17)


def test_missing_edge_pair():
    events = [event for event in clock() if not 30 * T < event[0] < 31 * T]
    assert judge(*waveform(events)) == (1, 20, 19, 19)


def test_extra_edge_pair_while_high():
    events = clock() + [(30.40 * T, 0.0), (30.50 * T, VDD)]
    assert judge(*waveform(events)) == (1, 20, 21, 21)


def test_extra_edge_pair_while_low():
    events = clock() + [(30.85 * T, VDD), (30.95 * T, 0.0)]
    assert judge(*waveform(events)) == (1, 20, 21, 21)


def test_double_frequency():
    report = judge(*waveform(clock(last=90, period=T / 2)))
    assert report == (19, 19, 38, 38)


def test_half_frequency():
    assert judge(*waveform(clock(last=23, period=2 * T))) == (19, 19, 10, 9)


def test_inverted_clean():
    t, v = waveform(clock())
    assert judge(t, VDD - v) == (0, 19, 19, 19)


def test_inverted_with_runt():
    t, v = waveform(clock() + [(25.90 * T, 0.6 * VDD), (25.95 * T, 0.0)])
    report = judge(t, VDD - v)
    assert report.errors == 1 and report.periods == 19


@pytest.mark.parametrize("level", [0.0, 0.5 * VDD, VDD])
def test_no_edges(level):
    t = np.linspace(0, RECORD, 4501)
    assert judge(t, np.full_like(t, level)) == (20, 20, 0, 0)


def test_short_window_raises():
    with pytest.raises(ValueError, match="periods"):
        judge(*waveform(clock()), start=20 * T, stop=29.9 * T)


def test_nan_raises():
    t, v = waveform(clock())
    v[5000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        judge(t, v)


def test_unsorted_time_raises():
    t, v = waveform(clock())
    t[[100, 101]] = t[[101, 100]]
    with pytest.raises(ValueError, match="sorted"):
        judge(t, v)


def test_empty_raises():
    with pytest.raises(ValueError):
        judge(np.array([]), np.array([]))


def test_window_beyond_record_raises():
    with pytest.raises(ValueError, match="outside"):
        judge(*waveform(clock()), start=40 * T, stop=50 * T)


def test_coarse_record_raises():
    with pytest.raises(ValueError, match="quarter"):
        judge(*waveform(clock(), step=T / 3))


def write_wrdata(path, t, v):
    lines = [" time            v(out)         "]
    lines += [f" {a: .8e} {b: .8e} " for a, b in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")


def test_command_line(tmp_path, capsys):
    path = tmp_path / "out.txt"
    write_wrdata(path, *waveform(clock(first=23)))
    arguments = [str(path), "--vdd", "1.8", "--frequency", "100e3", "--start", "200e-6", "--stop", "400e-6"]
    assert main(arguments + ["--column", "v(out)"]) == 0
    assert capsys.readouterr().out == "edge_errors = 3\nedge_periods = 20\n"

    assert main(arguments + ["--column", "v(missing)"]) == 1
    assert "no column" in capsys.readouterr().err


def test_command_line_as_module(tmp_path):
    path = tmp_path / "out.txt"
    write_wrdata(path, *waveform(clock()))
    command = [sys.executable, "-m", "galtone.edges", str(path), "--vdd", "1.8", "--frequency", "100e3",
               "--start", "200e-6", "--stop", "400e-6", "--column", "v(out)"]
    root = Path(__file__).resolve().parent.parent
    run = subprocess.run(command, cwd=root, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "edge_errors = 0\nedge_periods = 20\n"

    run = subprocess.run(command[:-2] + ["--column", "v(in)"], cwd=root, capture_output=True, text=True)
    assert run.returncode != 0 and run.stdout == ""
