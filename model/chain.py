"""The channel's small-signal equations, from the IP input (the source's open-circuit voltage)."""

import copy
import math

import numpy as np

from galtone.trim import LAST_CODE
from model.blocks import SECTIONS

# Every bank of the filter is Cnom (0.64 + 0.024 code): a fixed part of 26.7 code steps.
BANK_FIXED = 0.64
BANK_STEP = 0.024

# IP input -> preamp -> coupling -> BP1 -> BP2 -> LP -> N1 -> N2 -> limiter coupling -> limiter
NODES = ["preamp", *SECTIONS, "out", "limiter"]


def evaluate(response, frequency):
    """H(j 2 pi f) of a {numerator, denominator} transfer function."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return np.polyval(response["numerator"], s) / np.polyval(response["denominator"], s)


def dc_gain(response):
    numerator, denominator = response["numerator"], response["denominator"]
    return numerator[-1] / denominator[-1]


def node_gains(parameters, frequency):
    """Gain from the IP input to each node: the preamp's output, each section's input, the filter's
    output and the first limiter stage's input."""
    gain = evaluate(parameters["preamp"]["response"], frequency)
    gains = {"preamp": gain}
    gain = gain * evaluate(parameters["coupling"]["response"], frequency)
    for name in SECTIONS:
        gains[name] = gain
        gain = gain * evaluate(parameters["sections"][name]["response"], frequency)
    gains["out"] = gain
    gains["limiter"] = gain * evaluate(parameters["limiter"]["first_coupling"], frequency)
    return gains


def filter_response(parameters, frequency):
    """Filter alone: product of the section transfer functions."""
    response = np.ones(np.shape(frequency), dtype=complex)
    for name in SECTIONS:
        response = response * evaluate(parameters["sections"][name]["response"], frequency)
    return response


def gain_db(parameters, frequency=100e3):
    """Gain from the IP input to the filter output, dB."""
    return float(20 * np.log10(np.abs(node_gains(parameters, frequency)["out"])))


def noise_density(parameters, frequency=100e3):
    """Input-referred noise (V/rtHz): the front end's (source, preamp, coupling) plus each section's
    and the first limiter stage's input noise over the gain that precedes it."""
    gains = node_gains(parameters, frequency)
    power = parameters["preamp"]["noise"] ** 2
    for name in SECTIONS:
        power += (parameters["sections"][name]["noise"] / np.abs(gains[name])) ** 2
    power += (parameters["limiter"]["noise"] / np.abs(gains["limiter"])) ** 2
    return float(np.sqrt(power))


def noise_shares(parameters, frequency=100e3):
    """Each stage's input-referred share (V/rtHz); their squares add up to noise_density."""
    gains = node_gains(parameters, frequency)
    shares = {"front": parameters["preamp"]["noise"]}
    for name in SECTIONS:
        shares[name] = float(parameters["sections"][name]["noise"] / np.abs(gains[name]))
    shares["limiter"] = float(parameters["limiter"]["noise"] / np.abs(gains["limiter"]))
    return shares


def node_ranges(parameters):
    """Linear range (V peak) of the narrowest OTA input on each filter node."""
    ranges = parameters["ota_linear_range"]
    found = {name: ranges[parameters["sections"][name]["node_ota"]] for name in SECTIONS}
    found["out"] = ranges[parameters["output_ota"]]
    return found


def input_ranges(parameters, frequency):
    """IP input amplitude (V peak) at a frequency that brings each stage to its linear range."""
    gains = node_gains(parameters, frequency)
    found = {"preamp": parameters["preamp"]["linear_range"]}
    for node, reach in node_ranges(parameters).items():
        found[node] = float(reach / np.abs(gains[node]))
    return found


def rejection_db(parameters, low=300e3, high=3e6, points=2000):
    """Filter gain at 100 kHz over its largest gain from low to high, dB."""
    stopband = np.logspace(np.log10(low), np.log10(high), points)
    passband = np.abs(filter_response(parameters, 100e3))
    return float(20 * np.log10(passband / np.abs(filter_response(parameters, stopband)).max()))


# THE FILTER AT ANOTHER CODE

def bank(code):
    """A bank's capacitance at a code, over its nominal."""
    return BANK_FIXED + BANK_STEP * code


def scaled(response, factor):
    """H(factor s): every pole and zero of the response divided by factor, its DC gain kept."""
    numerator = np.asarray(response["numerator"], dtype=float)
    denominator = np.asarray(response["denominator"], dtype=float)
    power = lambda values: factor ** np.arange(len(values) - 1, -1, -1)
    numerator, denominator = numerator * power(numerator), denominator * power(denominator)
    return {**response, "numerator": (numerator / denominator[0]).tolist(),
            "denominator": (denominator / denominator[0]).tolist()}


def at_code(parameters, code):
    """The parameters with the filter at another code, from its equations: in a gm-C section every
    pole and zero is a Gm over a C, so with every capacitor in the bank they move by the bank's ratio,
    H_code(s) = H_fitted(s bank(code) / bank(fitted code)).

    The capacitors outside the banks do not scale: the OTAs' and CMFB sense devices' own on every
    node, the switches' (one size for every bit), the compensation squares' differential share (LP,
    N1, N2) and the wiring between sections; nor do the drawn banks follow 0.64 + 0.024 code exactly.
    The sections' input noise is kept as fitted. Against block runs at the code (tt, model.codes), the
    scaled filter from code 16 is within 0.12 dB in the passband at codes 14 and 18, but 0.8 dB at
    code 2 and 2.4 dB at 29, where N1's poles sit 9% and 6.5% off."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= LAST_CODE:
        raise ValueError(f"code {code!r} is not an integer in 0..{LAST_CODE}")
    fitted = parameters["code"]
    moved = copy.deepcopy(parameters)
    moved["code"] = code
    if code != fitted:
        factor = bank(code) / bank(fitted)
        for section in moved["sections"].values():
            section["response"] = scaled(section["response"], factor)
        moved["scaled_from_code"] = parameters.get("scaled_from_code", fitted)
    return moved
