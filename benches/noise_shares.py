"""Each block's share of the input-referred noise, from ngspice's per-device noise at 100 kHz."""
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")
MOSFET = re.compile(r"^onoise\.m\.(.+\.msky130_fd_pr__\w+)$")
RESISTOR = re.compile(r"^onoise_(r\S*?)$")
BLOCKS = {"xpre": "preamp", "xfilt": "filter", "xlim": "limiter", "xcomp": "comparator", "xbias": "bias"}


def read(text):
    values = {}
    for line in text.splitlines():
        found = LINE.match(line.strip())
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise ValueError(f"no {name} in the noise listing")
    return values


def device_totals(values):
    """Output noise density of each device, without its sub-components."""
    totals = {}
    for name, value in values.items():
        mosfet = MOSFET.match(name)
        resistor = RESISTOR.match(name)
        if mosfet:
            totals[mosfet.group(1)] = value
        elif resistor and not re.search(r"_(1overf|thermal)$", name):
            totals[resistor.group(1)] = value
    if not totals:
        raise ValueError("no device noise in the listing")
    return totals


def block_of(device):
    path = device.split(".")
    if device in ("rsp", "rsn"):
        return "source"
    if "xdut" not in path:
        return "bench"
    inner = path[path.index("xdut") + 1:]
    if inner[0] == "xfilt" and inner[1].startswith(("xbp", "xlp", "xn")):
        return "filter_" + inner[1][1:]
    return BLOCKS.get(inner[0], "other")


def shares(values):
    """Input-referred noise (V/rtHz) of each block; the squares add up to the total."""
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    power = defaultdict(float)
    for device, density in device_totals(values).items():
        power[block_of(device)] += density ** 2
    return {block: math.sqrt(total) / gain for block, total in power.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = read((folder / "noise_contributions.txt").read_text())
    for block, density in sorted(shares(values).items()):
        print(f"noise_{block}_nv_rthz = {1e9 * density:.2f}")


if __name__ == "__main__":
    sys.exit(main())
