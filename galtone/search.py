"""Trim search: .ac of every capacitor code in one ngspice session, at the trim temperature."""

import re

from galtone.ngspice import run
from galtone.trim import LAST_CODE, choose_code

TRIM_TEMPERATURE = 27
LINE = re.compile(r"^trim_gain\s+(\d+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def search_control(probe_in, probe_out, temperature=TRIM_TEMPERATURE):
    """Control block that prints 'trim_gain CODE G60 G140' for codes 0 to 31.

    The code is held once trimmed, so the search runs at the trim temperature whatever the run's
    own; option temp must follow every reset, which restores the deck's .temp.
    """
    gain = f"db({probe_out[0]} - {probe_out[1]}) - db({probe_in[0]} - {probe_in[1]})"
    codes = " ".join(str(code) for code in range(LAST_CODE + 1))
    return f"""
.control
set num_threads=1
foreach code_value {codes}
  alterparam code = $code_value
  reset
  option temp={temperature}
  ac lin 3 60k 140k
  let edge_gain = {gain}
  let low_gain = edge_gain[0]
  let high_gain = edge_gain[2]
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


def search(circuit, probe_in, probe_out, folder, stem="trim"):
    """Runs the search on a deck whose circuit sets its codes from .param code; returns TrimResult."""
    log = run(circuit + search_control(probe_in, probe_out) + "\n.end\n", folder, stem)
    return choose_code(parse(log))
