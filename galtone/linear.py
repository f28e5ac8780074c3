"""OTA linear input range from a DC sweep of its differential output current."""

import math

import numpy as np

DROP = 0.9


def _check_sweep(vid, iout):
    vid = np.asarray(vid, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if vid.ndim != 1 or iout.shape != vid.shape:
        raise ValueError(f"vid and iout must be 1-D arrays of one length: {vid.shape}, {iout.shape}")
    if vid.size < 5:
        raise ValueError(f"sweep of {vid.size} points is too short")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(iout))):
        raise ValueError("sweep holds NaN or infinite values")
    steps = np.diff(vid)
    if np.all(steps < 0):
        vid, iout = vid[::-1], iout[::-1]
    elif not np.all(steps > 0):
        raise ValueError("vid is not strictly monotonic")
    if not vid[0] < 0 < vid[-1]:
        raise ValueError(f"sweep {vid[0]}..{vid[-1]} does not span both signs of vid")
    return vid, iout


def _first_drop(distance, gm, limit):
    below = np.flatnonzero(gm <= limit)
    if below.size == 0:
        return None
    k = below[0]
    return distance[k - 1] + (gm[k - 1] - limit) / (gm[k - 1] - gm[k]) * (distance[k] - distance[k - 1])


def linear_range(vid, iout):
    """Smallest |vid| at which d(iout)/d(vid) has fallen to 90 % of its value at vid = 0, worse side."""
    vid, iout = _check_sweep(vid, iout)
    gm = np.gradient(iout, vid)
    g0 = float(np.interp(0.0, vid, gm))
    if g0 == 0:
        raise ValueError("zero transconductance at vid = 0")

    # An inverted OTA has negative g0: judge the magnitude.
    gm = gm * math.copysign(1.0, g0)
    g0 = abs(g0)
    limit = DROP * g0

    positive = vid > 0
    negative = vid < 0
    sides = {
        "positive": (np.concatenate(([0.0], vid[positive])), np.concatenate(([g0], gm[positive]))),
        "negative": (np.concatenate(([0.0], -vid[negative][::-1])), np.concatenate(([g0], gm[negative][::-1]))),
    }
    ranges = []
    for side, (distance, gm_side) in sides.items():
        reach = _first_drop(distance, gm_side, limit)
        if reach is None:
            raise ValueError(f"transconductance never falls to {DROP:.0%} of g0 on the {side} side")
        ranges.append(reach)
    return min(ranges)


def ratio(peaks, ranges):
    """Largest peak / linear range over the OTAs, and its name."""
    if not peaks:
        raise ValueError("no OTA given")
    if set(peaks) != set(ranges):
        missing = sorted(set(peaks) ^ set(ranges))
        raise ValueError(f"peaks and ranges name different OTAs: {', '.join(map(str, missing))}")
    worst_ratio, worst_name = -math.inf, None
    for name in peaks:
        peak, reach = float(peaks[name]), float(ranges[name])
        if not (math.isfinite(peak) and peak >= 0):
            raise ValueError(f"{name}: peak {peak} is not a finite magnitude")
        if not (math.isfinite(reach) and reach > 0):
            raise ValueError(f"{name}: linear range {reach} is not positive")
        if peak / reach > worst_ratio:
            worst_ratio, worst_name = peak / reach, name
    return worst_ratio, worst_name
