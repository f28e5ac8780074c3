"""ngspice sessions for the command benches: decks built on signoff's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# Levels above the leaf cells, in the order a deck includes them. The sections are leaf cells:
# signoff's netlist holds them, and a second copy would redefine them.
LEVELS = {
    "filter": ["galtone_filter"],
    "limiter": ["galtone_limiter"],
}
LEVELS["top"] = LEVELS["filter"] + LEVELS["limiter"] + ["galtone_top"]

ERROR = re.compile(r"^(Error|ERROR)\b.*|.*\bfatal\b.*|.*\bTimestep too small\b.*|.*\bsingular matrix\b.*",
                   re.MULTILINE | re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The run's corner as signoff sets it in the environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.name = environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing.args[0]} is not set") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")

    def preamble(self, *groups):
        """Includes of the corner's models, the leaf cells and the levels above them."""
        names = dict.fromkeys(name for group in groups for name in LEVELS[group])
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {CIRCUITS / (name + '.spice')}" for name in names]
        return "\n".join(lines)


def run(deck, folder, stem):
    """Runs one deck in batch mode and returns its log; any ngspice error raises."""
    folder = Path(folder)
    path = folder / f"{stem}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{stem}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}")
    found = ERROR.search(log)
    if found:
        raise SimulationError(f"{path}: {found.group(0).strip()}")
    return log


def bit_of(value, bit):
    """Expression, 0 or 1, of one bit of an integer; numparam and the .control vectors both read it."""
    return f"floor({value}/{2**bit}) - 2*floor({value}/{2**(bit + 1)})"


def bit_level(parameter, bit, ramp):
    """Source value of one bit of an integer .param, at vdd, optionally on the 10 us supply ramp."""
    level = f"{{vdd*({bit_of(parameter, bit)})}}"
    return f"pwl(0 0 10u {level})" if ramp else f"dc {level}"


def code_sources(pin, parameter, bits, ramp=False):
    """Static code pins pin0, pin1, ... driven through 1 kOhm from .param parameter."""
    lines = []
    for bit in range(bits):
        lines.append(f"V{pin}{bit} {pin}{bit}_source 0 {bit_level(parameter, bit, ramp)}")
        lines.append(f"R{pin}{bit} {pin}{bit}_source {pin}{bit} 1k")
    return "\n".join(lines)
