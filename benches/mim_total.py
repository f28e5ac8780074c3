"""MIM of the IP by block, from ngspice's expanded listing of its netlist.

A MIM is the capacitor c1 inside a cap_mim_m3_1 instance; wire loads (Cw...) and the poly resistors'
own parasitic capacitors (c0 inside the resistor model) are not MIM. Any other capacitor fails.
"""
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

BLOCKS = {"xpre": "preamp", "xfilt": "filter", "xlim": "limiter", "xcomp": "comparator", "xbias": "bias"}
DEVICE = re.compile(r"^\s*\d+\s*:\s*(c\.\S+)\s+\S+\s+\S+\s+(?:c=\s*)?(\S+)(?:\s+m=\s*(\S+))?", re.IGNORECASE)


def read_listing(text):
    """Names and values of the capacitors in the listing of 'listing e', times their m."""
    values = {}
    for line in text.splitlines():
        found = DEVICE.match(line)
        if found:
            name, value, copies = found.group(1).lower(), found.group(2), found.group(3)
            scale = {"f": 1e-15, "p": 1e-12}.get(value[-1].lower(), 1.0)
            values[name] = float(value[:-1] if scale != 1.0 else value) * scale * float(copies or 1)
    if not values:
        raise ValueError("no capacitor in the listing")
    return values


def kind(name):
    path = name.split(".")
    if path[-1].startswith("cw"):
        return "wire"
    if path[-1] == "c0" and len(path) >= 4 and path[-3] == "x0":
        return "resistor"
    if path[-1] == "c1" and path[-2].startswith("x"):
        return "mim"
    raise ValueError(f"capacitor {name} is neither a MIM, a wire load nor a resistor's parasitic")


def by_block(values):
    """Sum of the MIM capacitors under each block of galtone_top; AC couplings (the series MIM
    XCp and XCn of galtone_couple) are summed apart, wherever they sit."""
    totals = defaultdict(float)
    for name, value in values.items():
        if kind(name) != "mim":
            continue
        path = name.split(".")
        if len(path) < 4 or path[1] != "xdut" or path[2] not in BLOCKS:
            raise ValueError(f"MIM {name} is outside the IP's blocks")
        totals["coupling" if path[-2] in ("xcp", "xcn") else BLOCKS[path[2]]] += value
    return dict(totals)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    totals = by_block(read_listing((folder / "listing.txt").read_text()))
    for block in sorted(totals):
        print(f"mim_{block}_pf = {totals[block] * 1e12:.1f}")
    print(f"mim_total_pf = {sum(totals.values()) * 1e12:.1f}")


if __name__ == "__main__":
    sys.exit(main())
