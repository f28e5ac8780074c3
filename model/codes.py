"""The filter scaled by the bank to another code (chain.at_code) against the block runs at that code.

Each folder is a model bench run (signoff sim signoff/galtone.toml model --at code=N): its parameters
and its sections' .ac. The first folder's sections are scaled to each other folder's code and compared
with that folder's .ac, section by section and as the whole filter.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from galtone.wave import read_wrdata_complex
from model import blocks, chain
from model.fit import notch_frequency, resonances
from model.parameters import load
from model.bench import PARAMETERS, PASSBAND


def section_responses(folder):
    """Frequency and each section's .ac from a model bench run's folder."""
    found, frequency = {}, None
    for parts in blocks.GROUPS:
        names = [f"{name}_out" for name in parts if name in blocks.SECTIONS]
        if not names:
            continue
        stem = "_".join(parts)
        wave = read_wrdata_complex(Path(folder) / f"{stem}_ac.txt", names)
        frequency = next(iter(wave.values())).real
        found.update({name[:-len("_out")]: wave[name] for name in names})
    return frequency, found


def poles(response):
    return [f0 for f0, _ in resonances(np.roots(response["denominator"]))]


def compare(fitted, other, frequency, measured):
    """Errors of the scaled sections against the block runs at other's code: {section: figures}."""
    moved = chain.at_code(fitted, other["code"])
    passband = (frequency >= PASSBAND[0]) & (frequency <= PASSBAND[1])
    db = lambda model, data: 20 * np.log10(np.abs(model / data))
    rows = {}
    whole_model = np.ones(frequency.size, dtype=complex)
    whole_data = np.ones(frequency.size, dtype=complex)
    for name in blocks.SECTIONS:
        response = moved["sections"][name]["response"]
        model = chain.evaluate(response, frequency)
        whole_model, whole_data = whole_model * model, whole_data * measured[name]
        error = db(model, measured[name])
        shifts = [100 * (scaled / run - 1)
                  for scaled, run in zip(poles(response), poles(other["sections"][name]["response"]))]
        row = {"pole_percent": max(shifts, key=abs), "passband_db": float(np.abs(error[passband]).max())}
        if other["sections"][name]["kind"].startswith("notch"):
            zero = lambda parameters: notch_frequency(np.roots(parameters["sections"][name]["response"]["numerator"]))
            row["notch_percent"] = 100 * (zero(moved) / zero(other) - 1)
        rows[name] = row
    error = db(whole_model, whole_data)
    at_100k = np.argmin(np.abs(frequency - 100e3))
    rows["filter"] = {"passband_db": float(np.abs(error[passband]).max()), "gain_100k_db": float(error[at_100k]),
                      "rejection_db": chain.rejection_db(moved) - chain.rejection_db(other)}
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.codes", description=__doc__.splitlines()[0])
    parser.add_argument("fitted", help="model bench run folder whose sections are scaled")
    parser.add_argument("others", nargs="+", help="model bench run folders at other codes")
    arguments = parser.parse_args(argv)

    fitted = load(Path(arguments.fitted) / PARAMETERS)
    print(f"sections of {arguments.fitted} (code {fitted['code']}) scaled by the bank, against the block runs")
    for folder in arguments.others:
        other = load(Path(folder) / PARAMETERS)
        frequency, measured = section_responses(folder)
        rows = compare(fitted, other, frequency, measured)
        for name, row in rows.items():
            words = ", ".join(f"{key} {value:+.3g}" for key, value in row.items())
            print(f"code {other['code']:2d} {name}: {words}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
