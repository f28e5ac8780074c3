"""Capacitor trim code from the gains at the two band edges."""

import math
from typing import NamedTuple

CODE_BITS = 5
LAST_CODE = 2**CODE_BITS - 1
MID_CODE = 16
MINIMUM_CODES = 3


class TrimResult(NamedTuple):
    code: int
    end_code: bool


def _check(gains):
    if len(gains) < MINIMUM_CODES:
        raise ValueError(f"{len(gains)} codes given; at least {MINIMUM_CODES} needed")
    checked = {}
    for code, pair in gains.items():
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= LAST_CODE:
            raise ValueError(f"code {code!r} is not an integer in 0..{LAST_CODE}")
        try:
            low, high = (float(gain) for gain in pair)
        except (TypeError, ValueError):
            raise ValueError(f"code {code}: gains {pair!r} are not a pair of numbers") from None
        if not (math.isfinite(low) and math.isfinite(high)):
            raise ValueError(f"code {code}: gains {pair!r} are not finite")
        checked[code] = (low, high)
    return checked


def choose_code(gains):
    """Code whose gains at 60 kHz and 140 kHz (dB) are closest; ties go to the code nearer 16."""
    checked = _check(gains)
    code = min(checked, key=lambda c: (abs(checked[c][0] - checked[c][1]), abs(c - MID_CODE), c))
    return TrimResult(code, code in (0, LAST_CODE))


def end_margin(code):
    """Codes left between a chosen code and the nearer end of the bank."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= LAST_CODE:
        raise ValueError(f"code {code!r} is not an integer in 0..{LAST_CODE}")
    return min(code, LAST_CODE - code)


def format_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= LAST_CODE:
        raise ValueError(f"code {code!r} is not an integer in 0..{LAST_CODE}")
    return format(code, f"0{CODE_BITS}b")
