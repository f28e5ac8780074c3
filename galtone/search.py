"""Trim search: .ac of every capacitor code in one ngspice session, at the trim temperature."""

import re

from galtone.ngspice import bit_of, code_sources, run
from galtone.trim import CODE_BITS, LAST_CODE, choose_code

TRIM_TEMPERATURE = 27
PIN = "cap"
PARAMETER = "code"
LINE = re.compile(r"^trim_gain\s+(\d+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
SUPPLY = re.compile(r"^trim_supply\s+(\S+)\s*$", re.MULTILINE)
LEVELS = re.compile(r"^trim_levels\s+(\d+)" + r"\s+(\S+)" * CODE_BITS + r"\s*$", re.MULTILINE)
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)


def search_control(probe_in, probe_out, temperature=TRIM_TEMPERATURE):
    """Control block that prints 'trim_gain CODE G60 G140' for codes 0 to 31.

    Each code is set by alter of the static code sources, with the same bit arithmetic as their
    .param expressions, and with no reset: a reset re-builds the whole circuit, a quarter of the
    search's time. The code is held once trimmed, so the search runs at the trim temperature
    whatever the run's own; with no reset, the one option temp holds for every code. Each code
    prints the levels that its sources took, for check().

    noopiter: the IP's operating point never converges by plain Newton (every code of every CI
    search fell to gmin stepping), and gmin stepping starts again from zero, so going there at
    once gives the same point and skips 100 failing iterations, over a third of a code's time.
    """
    gain = f"db({probe_out[0]} - {probe_out[1]}) - db({probe_in[0]} - {probe_in[1]})"
    codes = " ".join(str(code) for code in range(LAST_CODE + 1))
    alters = "\n".join(f"  alter v{PIN}{bit} dc = trim_vdd*({bit_of('trim_code', bit)})"
                       for bit in range(CODE_BITS))
    levels = " ".join(f"$&@v{PIN}{bit}[dc]" for bit in range(CODE_BITS))
    return f"""
.csparam trim_vdd = {{vdd}}
.control
set num_threads=1
option temp={temperature}
option noopiter
echo "trim_supply $&trim_vdd"
foreach code_value {codes}
  let trim_code = $code_value
{alters}
  ac lin 3 60k 140k
  let edge_gain = {gain}
  let low_gain = edge_gain[0]
  let high_gain = edge_gain[2]
  echo "trim_levels $code_value {levels}"
  echo "trim_gain $code_value $&low_gain $&high_gain"
end
.endc
"""


def parse(log):
    gains = {int(code): (float(low), float(high)) for code, low, high in LINE.findall(log)}
    missing = [code for code in range(LAST_CODE + 1) if code not in gains]
    if missing:
        raise ValueError(f"trim search printed no gains for codes {missing}")
    return gains


def check(log, temperature=TRIM_TEMPERATURE):
    """Raises unless each code's sources took its bits at the supply, and every .ac ran at the trim
    temperature."""
    supplies = SUPPLY.findall(log)
    if len(supplies) != 1 or not float(supplies[0]) > 0:
        raise ValueError(f"trim search printed supplies {supplies}, not one positive supply")
    supply = float(supplies[0])
    levels = {int(code): [float(level) for level in found] for code, *found in LEVELS.findall(log)}
    for code in range(LAST_CODE + 1):
        expected = [supply * ((code >> bit) & 1) for bit in range(CODE_BITS)]
        if levels.get(code) != expected:
            raise ValueError(f"code {code}: sources at {levels.get(code)} V, not {expected} V")
    analyses = [float(value) for value in ANALYSIS.findall(log)]
    if len(analyses) != LAST_CODE + 1 or any(value != temperature for value in analyses):
        raise ValueError(f"trim search ran {len(analyses)} analyses at {sorted(set(analyses))} C, "
                         f"not {LAST_CODE + 1} at {temperature} C")


def search(circuit, probe_in, probe_out, folder, stem="trim"):
    """Runs the search on a deck whose circuit sets its codes from .param code; returns TrimResult.

    alter reaches a source's dc value only: a deck whose code sources ramp (pwl) or are not
    code_sources' own cannot be searched this way, and is refused.
    """
    if code_sources(PIN, PARAMETER, CODE_BITS) not in circuit:
        raise ValueError(f"the circuit has no static code sources {PIN}0..{PIN}{CODE_BITS - 1} "
                         f"from .param {PARAMETER}, which the search alters")
    log = run(circuit + search_control(probe_in, probe_out) + "\n.end\n", folder, stem)
    check(log)
    return choose_code(parse(log))
