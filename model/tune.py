"""The tuning loop's decision: galtone_tune's replica integrator, its comparator and the search.

The replica is the filter's integrator at a quarter of its OTA. Its transconductance gm drives a bank
of unit capacitors, `fixed` units and the trial code's units (the filter's fixed-to-step ratio), with
`trial` units more switched in during each trial, against the OTA's output conductance go. The test
voltage Vt and the comparator's reference a Vt come from one resistor string. The window is
N = 96 + 2 k clocks of 50 ns, T = N Tclk, and at N/2 Vt's polarity and the bank's connection swap
together, so that in the bank's own sense, with Vos the OTA's input offset,

    C dv/dt = gm (Vt + Vos) - go v        0 < t < T/2
    C dv/dt = gm (Vt - Vos) - go v        T/2 < t < T

From v(0) = 0 (the reset), with A = gm / go and x = go T / (2 C),

    v(T) = A Vt (1 - e^-2x) - A Vos (1 - e^-x)^2

The offset's share falls from A Vos (1 - e^-2x) unchopped to A Vos (1 - e^-x)^2, and vanishes with
go; lossless, v(T) = gm Vt T / C. The comparator keeps a trial bit when v(T) > a Vt: the replica's
time constant C / gm is under T / a, so more C is needed. The search goes from cap[4] to cap[0].

The threshold C* is the bank on which v(T) = a Vt. With r = Vos / Vt and u = 1 - e^-x, the window's
equation (1 + r) u^2 - 2 u + a / A = 0 gives

    u = (a / A) / (1 + sqrt(1 - (1 + r) a / A)),    C* = go T / (-2 ln(1 - u))

and C* = gm T / a lossless. In the filter's code it is x* = C* / unit - fixed: a trial code t is kept
when t + trial < x*, so the search returns the largest code under x* - trial. With trial = 1/2 that
is the code nearest x* - 1; with half a unit out (trial = -1/2), the code nearest x*, where an ideal
loop lands. The filter's f0 follows 1 / (fixed + code), so a code c lies
100 ((fixed + x) / (fixed + c) - 1) percent of f0 above a continuous code x, and one code step is
100 / (fixed + c) percent.
"""

import argparse
import json
import math
import sys
from pathlib import Path
from typing import NamedTuple

from galtone.trim import CODE_BITS, LAST_CODE, format_code

CLOCK_PERIOD = 50e-9           # the 20 MHz clock
WINDOW_BASE = 96               # N = 96 + 2 k
WINDOW_STEP = 2                # N stays even, so that the chop falls on a clock at N/2
WINDOW_BITS = 5
WINDOW_RESET = 16              # N = 128
HALF_UNIT = 0.5                # switched in during each trial
# A record may scale the filter by the bank this many codes from its block runs, where the scaled
# sections stay within 0.12 dB of block runs at the code in the passband (tt, codes 14 and 18 from 16).
SCALED_CODES = 2

# figures of galtone_tune, each with its unit and whether it may be zero
REQUIRED = {
    "gm": ("S", False),        # differential current into the bank per volt of differential input
    "go": ("S", True),         # the OTA's differential output conductance across the bank
    "unit": ("F", False),      # one unit of the replica's bank, across the bank
    "fixed": ("units", True),  # the bank's fixed part
    "a": ("", False),          # reference over test voltage, from the resistor string
    "vt": ("V", False),        # test voltage, differential
}
OPTIONAL = {
    "window": WINDOW_RESET,    # k, the window register
    "offset": 0.0,             # the OTA's input offset, V
    "trial": HALF_UNIT,        # units switched in during each trial
}


class TuneError(ValueError):
    pass


class Trial(NamedTuple):
    code: int          # the trial code
    voltage: float     # v(T) on the trial's bank, V
    kept: bool         # v(T) > a Vt


class Search(NamedTuple):
    code: int
    trials: list


# PARAMETERS

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TuneError(f"replica.{name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise TuneError(f"replica.{name} is {value}")
    return float(value)


def check(replica):
    """The replica's figures with their defaults; raises TuneError on a missing or garbled one."""
    if not isinstance(replica, dict):
        raise TuneError(f"replica is {type(replica).__name__}, not a table")
    unknown = sorted(set(replica) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise TuneError(f"replica has unknown figures {', '.join(unknown)}")
    checked = {}
    for name, (_, zero) in REQUIRED.items():
        if name not in replica:
            raise TuneError(f"replica.{name} is missing")
        value = _number(replica[name], name)
        if value < 0 or (value == 0 and not zero):
            raise TuneError(f"replica.{name} is {value}, not {'at least zero' if zero else 'positive'}")
        checked[name] = value
    for name, default in OPTIONAL.items():
        checked[name] = _number(replica.get(name, default), name)
    window = replica.get("window", WINDOW_RESET)
    if isinstance(window, bool) or not isinstance(window, int) or not 0 <= window < 2**WINDOW_BITS:
        raise TuneError(f"replica.window is {window!r}, not a {WINDOW_BITS}-bit register value")
    checked["window"] = window
    if abs(checked["offset"]) >= checked["vt"]:
        raise TuneError(f"replica.offset {checked['offset']} is not under vt {checked['vt']}")
    return checked


def load(path):
    path = Path(path)
    try:
        replica = json.loads(path.read_text())
    except FileNotFoundError:
        raise TuneError(f"{path} does not exist") from None
    except json.JSONDecodeError as error:
        raise TuneError(f"{path} is not JSON: {error}") from None
    try:
        return check(replica)
    except TuneError as error:
        raise TuneError(f"{path}: {error}") from None


# THE REPLICA

def window_clocks(window):
    return WINDOW_BASE + WINDOW_STEP * window


def window_time(replica):
    return window_clocks(replica["window"]) * CLOCK_PERIOD


def bank(replica, code, trial=0.0):
    """Capacitance of the replica's bank at a code, with trial units more."""
    return replica["unit"] * (replica["fixed"] + code + trial)


def integrate(replica, capacitance, chop=True):
    """v(T): the bank's voltage at the end of the window, from its reset."""
    replica = check(replica)
    if not capacitance > 0:
        raise TuneError(f"bank of {capacitance} F")
    gm, go, vt, offset = replica["gm"], replica["go"], replica["vt"], replica["offset"]
    time = window_time(replica)
    if go == 0:
        return gm * (vt + (0.0 if chop else offset)) * time / capacitance
    gain = gm / go
    x = go * time / (2 * capacitance)
    if not chop:
        return gain * (vt + offset) * -math.expm1(-2 * x)
    return gain * vt * -math.expm1(-2 * x) - gain * offset * math.expm1(-x) ** 2


def keeps(replica, code):
    """The comparator's decision on a trial code: the replica's voltage above a Vt."""
    replica = check(replica)
    voltage = integrate(replica, bank(replica, code, replica["trial"]))
    return Trial(code, voltage, voltage > replica["a"] * replica["vt"])


def search(replica):
    """The successive-approximation search from cap[4]: the code and each trial."""
    replica = check(replica)
    code, trials = 0, []
    for bit in reversed(range(CODE_BITS)):
        trial = keeps(replica, code | 1 << bit)
        trials.append(trial)
        if trial.kept:
            code = trial.code
    return Search(code, trials)


# THE THRESHOLD AND AN IDEAL LOOP

def threshold_capacitance(replica):
    """C*: the bank on which v(T) = a Vt; 0 when no bank reaches a Vt (a at or over the OTA's gain)."""
    replica = check(replica)
    gm, go, a = replica["gm"], replica["go"], replica["a"]
    time = window_time(replica)
    if go == 0:
        return gm * time / a
    share = a * go / gm
    ratio = 1 + replica["offset"] / replica["vt"]
    if ratio * share >= 1:
        return 0.0
    u = share / (1 + math.sqrt(1 - ratio * share))
    return go * time / (-2 * math.log1p(-u))


def threshold(replica):
    """x*: the threshold in the filter's code, C* / unit - fixed (not rounded, not clamped)."""
    replica = check(replica)
    return threshold_capacitance(replica) / replica["unit"] - replica["fixed"]


def percent_of_f0(code, reference, fixed):
    """How far the filter's f0 at code lies above its f0 at a (continuous) reference code, in percent."""
    return 100 * ((fixed + reference) / (fixed + code) - 1)


def step_percent(code, fixed):
    """One code step at a code, in percent of f0: f0(code) over f0(code + 1), less one."""
    return percent_of_f0(code, code + 1, fixed)


def ideal_code(replica):
    """The code an ideal loop lands on: the bank's code nearest the threshold, within 0 to 31. (Nearest
    in f0, the boundary would sit under a hundredth of a code lower.)"""
    return min(max(math.floor(threshold(replica) + 0.5), 0), LAST_CODE)


def target_shift_percent(reference, changed):
    """How far the f0 that the loop aims at moves when the replica's figures go from reference to
    changed, in percent: the tuned bank follows C*, and f0 follows 1 / C."""
    before, after = threshold_capacitance(reference), threshold_capacitance(changed)
    if not (before > 0 and after > 0):
        raise TuneError("a replica whose voltage never reaches a Vt has no target")
    return 100 * (before / after - 1)


def windows_for(replica, code):
    """Window register values k with which the search returns the code."""
    replica = check(replica)
    return [k for k in range(2**WINDOW_BITS) if search({**replica, "window": k}).code == code]


# THE CODE A RECORD RUNS WITH

def record_code(parameters, replica_path=None, code=None):
    """The parameters at the code a record runs with, and the words its CSV gives that code: the
    model's tuning decision on the replica's figures, a given code, or else the block runs' own code.
    At a code other than the block runs', the sections are scaled by the bank (chain.at_code)."""
    from model import chain

    if replica_path is not None and code is not None:
        raise TuneError("a record runs with the tuned code or a given code, not both")
    fitted = parameters["code"]
    if replica_path is not None:
        replica = load(replica_path)
        code = search(replica).code
        source = (f"the model's tuning decision on {replica_path} (window k {replica['window']}, "
                  f"N {window_clocks(replica['window'])}, threshold code {threshold(replica):.2f})")
    elif code is not None:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= LAST_CODE:
            raise TuneError(f"code {code!r} is not an integer in 0..{LAST_CODE}")
        source = "given"
    else:
        code, source = fitted, "the model bench's"
    origin = parameters.get("scaled_from_code", fitted)
    if code == origin:
        how = f"sections from block runs at code {origin}"
    elif abs(code - origin) <= SCALED_CODES:
        how = f"sections scaled by the bank from block runs at code {origin}"
    else:
        raise TuneError(f"code {code} is {abs(code - origin)} codes from the block runs' {origin}, farther than "
                        f"the bank's scaling holds ({SCALED_CODES}): run the model bench at that code "
                        f"(signoff sim signoff/galtone.toml model --at code={code})")
    words = f"cap code {format_code(code)} ({code}), {source}; {how}"
    return chain.at_code(parameters, code), words


# FIGURES

def figures(replica):
    """Every printed figure, in print order."""
    replica = check(replica)
    found = search(replica)
    x = threshold(replica)
    ideal = ideal_code(replica)
    fixed = replica["fixed"]
    lossless = {**replica, "go": 0.0}
    longer = {**replica, "window": replica["window"] + 1} if replica["window"] < 2**WINDOW_BITS - 1 else None
    values = {
        "window_clocks": window_clocks(replica["window"]),
        "threshold_pf": 1e12 * threshold_capacitance(replica),
        "threshold_code": x,
        "tune_code": found.code,
        "ideal_code": ideal,
        "tune_minus_ideal": found.code - ideal,
        "tune_from_threshold_percent": percent_of_f0(found.code, x, fixed),
        "ideal_from_threshold_percent": percent_of_f0(ideal, x, fixed),
        "code_step_percent": step_percent(found.code, fixed),
        "window_step_percent": target_shift_percent(replica, longer) if longer else math.nan,
        "lossy_percent": target_shift_percent(lossless, replica) if replica["go"] > 0 else 0.0,
        "peak_trial_mv": 1e3 * max(trial.voltage for trial in found.trials),
    }
    return values, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.tune", description=__doc__.splitlines()[0])
    parser.add_argument("replica", help="JSON of galtone_tune's figures: " + ", ".join(REQUIRED)
                        + "; optional " + ", ".join(f"{name} ({value:g})" for name, value in OPTIONAL.items()))
    parser.add_argument("--code", action="store_true", help="print the tuned code alone")
    arguments = parser.parse_args(argv)
    try:
        replica = load(arguments.replica)
        values, found = figures(replica)
    except TuneError as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1
    if arguments.code:
        print(found.code)
        return 0
    for trial in found.trials:
        print(f"trial {format_code(trial.code)}: v(T) {1e3 * trial.voltage:.2f} mV against "
              f"{1e3 * replica['a'] * replica['vt']:.2f} mV, {'kept' if trial.kept else 'cleared'}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
