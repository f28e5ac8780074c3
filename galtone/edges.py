"""Edge errors of a rail-to-rail square output against its expected frequency."""

import argparse
import math
import sys
from typing import NamedTuple

import numpy as np

from galtone.wave import WaveformError, read_wrdata

LOW_FRACTION = 0.1
MID_FRACTION = 0.5
HIGH_FRACTION = 0.9
MINIMUM_PERIODS = 10

# Sample steps longer than this fraction of a period can hide a runt or a whole edge pair.
MAXIMUM_STEP_FRACTION = 0.25


class EdgeReport(NamedTuple):
    errors: int
    periods: int
    rising: int
    falling: int


class Edges(NamedTuple):
    rising: np.ndarray
    falling: np.ndarray
    runts: np.ndarray


def _check_record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError(f"time and value must be 1-D arrays of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("record holds fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds NaN or infinite samples")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not sorted")
    return t, v


def _crossings(t, v, level):
    """Sample index before, interpolated time and direction (+1 up, -1 down) of each crossing of level."""
    above = v >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    times = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    directions = np.where(above[index + 1], 1, -1)
    return index, times, directions


def find_edges(t, v, vdd):
    """Full-swing edges and runt crossings of a record.

    A rising edge is a 0.9*vdd up-crossing that follows a 0.1*vdd up-crossing with no return below
    0.1*vdd in between; its time is the last vdd/2 up-crossing in that span. Falling edges mirror
    this. Every other vdd/2 crossing is a runt.
    """
    t, v = _check_record(t, v)
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")

    # Events in time order; within one sample step the levels are passed in the order of travel.
    events = []
    for rank, fraction in enumerate((LOW_FRACTION, MID_FRACTION, HIGH_FRACTION)):
        index, times, directions = _crossings(t, v, fraction * vdd)
        for i, time, direction in zip(index, times, directions):
            events.append((int(i), rank * int(direction), time, rank, int(direction)))
    events.sort()

    # The span between the arming level and the far level always holds a vdd/2 crossing, the last
    # of which is the edge; earlier ones in the span, and any outside a span, are runts.
    rising, falling, runts = [], [], []
    armed_up = armed_down = False
    pending_up, pending_down = [], []
    for _, _, time, rank, direction in events:
        if rank == 0 and direction > 0:
            armed_up, pending_up = True, []
        elif rank == 2 and direction < 0:
            armed_down, pending_down = True, []
        elif rank == 0:
            runts.extend(pending_up)
            armed_up, pending_up = False, []
            if armed_down:
                runts.extend(pending_down[:-1])
                falling.append(pending_down[-1])
                armed_down, pending_down = False, []
        elif rank == 2:
            runts.extend(pending_down)
            armed_down, pending_down = False, []
            if armed_up:
                runts.extend(pending_up[:-1])
                rising.append(pending_up[-1])
                armed_up, pending_up = False, []
        elif armed_up:
            pending_up.append(time)
        elif armed_down:
            pending_down.append(time)
        else:
            runts.append(time)
    runts.extend(pending_up)
    runts.extend(pending_down)

    return Edges(np.array(rising), np.array(falling), np.sort(np.array(runts)))


def count_edge_errors(t, v, vdd, frequency, t_start, t_stop):
    """Periods in the window that lack exactly one rising and one falling full-swing edge, or hold a runt.

    The period grid starts a quarter period before the first rising edge in the window and extends
    back to the window's start; only whole periods inside the window are judged.
    """
    t, v = _check_record(t, v)
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, got {frequency}")
    if not t_stop > t_start:
        raise ValueError(f"window stop {t_stop} is not after its start {t_start}")
    period = 1.0 / frequency
    tolerance = 1e-9 * period
    if (t_stop - t_start) < MINIMUM_PERIODS * period - tolerance:
        raise ValueError(
            f"window of {(t_stop - t_start) / period:.3f} periods; at least {MINIMUM_PERIODS} needed"
        )
    if t_start < t[0] - tolerance or t_stop > t[-1] + tolerance:
        raise ValueError(f"window {t_start}..{t_stop} runs outside the record {t[0]}..{t[-1]}")

    inside = (t >= t_start) & (t <= t_stop)
    steps = np.diff(t[inside])
    if steps.size and steps.max() > MAXIMUM_STEP_FRACTION * period:
        raise ValueError(f"sample step of {steps.max():.3g} s is over a quarter period")

    edges = find_edges(t, v, vdd)

    # Period grid
    first_rising = edges.rising[(edges.rising >= t_start) & (edges.rising <= t_stop)]
    if first_rising.size:
        anchor = first_rising[0] - period / 4
        first = anchor - math.floor((anchor - t_start + tolerance) / period) * period
    else:
        first = t_start
    count = math.floor((t_stop - first + tolerance) / period)
    starts = first + period * np.arange(count)

    def per_period(times):
        times = times[(times >= starts[0]) & (times < starts[-1] + period)]
        slots = np.minimum(((times - starts[0]) // period).astype(int), count - 1)
        return np.bincount(slots, minlength=count)

    # Edges and runts per period
    rising = per_period(edges.rising)
    falling = per_period(edges.falling)
    runts = per_period(edges.runts)
    bad = (rising != 1) | (falling != 1) | (runts > 0)
    return EdgeReport(int(bad.sum()), int(count), int(rising.sum()), int(falling.sum()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galtone.edges", description=__doc__)
    parser.add_argument("file", help="wrdata file with time as its scale")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--column", required=True)
    arguments = parser.parse_args(argv)

    try:
        data = read_wrdata(arguments.file, [arguments.column])
        scale = next(iter(data))
        if scale != "time":
            raise WaveformError(f"{arguments.file}: scale is {scale!r}, not time")
        report = count_edge_errors(
            data[scale], data[arguments.column], arguments.vdd, arguments.frequency,
            arguments.start, arguments.stop,
        )
    except (OSError, ValueError) as error:
        print(f"galtone.edges: {error}", file=sys.stderr)
        return 1

    print(f"edge_errors = {report.errors}")
    print(f"edge_periods = {report.periods}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
