"""Model bench: the model's 100 kHz gain from the IP input to the filter output against the IP's .ac.

The block runs and the IP's .ac hold the filter at code 10000, or at the code that signoff sets
(signoff sim ... model --at code=N), which the parameters name.
"""

import math
import os
import sys

import numpy as np

from galtone.ngspice import Corner, SimulationError
from galtone.trim import LAST_CODE
from galtone.wave import WaveformError
from model import blocks, chain
from model.fit import FitError, notch_frequency, resonances
from model.parameters import ParameterError, build, save

PARAMETERS = "model_parameters.json"
PASSBAND = (60e3, 140e3)


def db(value):
    return float(20 * np.log10(np.abs(value)))


def figures(parameters, frequency, reference):
    """Every printed figure, in print order."""
    found = {}
    gains = chain.node_gains(parameters, 100e3)
    found["preamp_gain_db"] = db(gains["preamp"])
    found["coupling_db"] = db(chain.evaluate(parameters["coupling"]["response"], 100e3))
    found["filter_gain_db"] = db(chain.filter_response(parameters, 100e3))
    found["model_gain_db"] = chain.gain_db(parameters)
    found["ip_gain_db"] = db(np.interp(np.log10(100e3), np.log10(frequency), np.abs(reference)))
    found["gain_error_db"] = abs(found["model_gain_db"] - found["ip_gain_db"])

    band = (frequency >= PASSBAND[0]) & (frequency <= PASSBAND[1])
    model = chain.node_gains(parameters, frequency[band])["out"]
    found["passband_error_db"] = float(np.abs(20 * np.log10(np.abs(model / reference[band]))).max())
    found["rejection_db"] = chain.rejection_db(parameters)

    found["noise_nv_rthz"] = 1e9 * chain.noise_density(parameters)
    for stage, share in chain.noise_shares(parameters).items():
        found[f"noise_{stage}_nv_rthz"] = 1e9 * share

    for name, section in parameters["sections"].items():
        response = section["response"]
        found[f"{name}_gain_db"] = db(chain.evaluate(response, 100e3))
        for number, (f0, q) in enumerate(resonances(np.roots(response["denominator"])), start=1):
            found[f"{name}_pole{number}_khz"] = f0 / 1e3
            if q is not None:
                found[f"{name}_pole{number}_q"] = q
        if section["kind"].startswith("notch"):
            found[f"{name}_notch_khz"] = notch_frequency(np.roots(response["numerator"])) / 1e3
        found[f"{name}_fit_error_db"] = response["fit_error_db"]

    found["preamp_linear_mv"] = 1e3 * parameters["preamp"]["linear_range"]
    ranges = parameters["ota_linear_range"]
    found["ota_linear_mv"] = 1e3 * ranges["galtone_ota"]
    found["ota_in_linear_mv"] = 1e3 * ranges["galtone_ota_in"]
    found["ota_wide_linear_mv"] = 1e3 * ranges["galtone_ota_wide"]
    found["input_range_300k_mv"] = 1e3 * min(chain.input_ranges(parameters, 300e3).values())

    limiter = parameters["limiter"]
    found["stage_gain"] = limiter["gain"]
    found["stage_limit_mv"] = 1e3 * limiter["limit"]
    found["stage_linear_mv"] = 1e3 * limiter["linear_range"]
    found["stage_bandwidth_mhz"] = -max(np.roots(limiter["response"]["denominator"]).real) / (2 * math.pi * 1e6)
    found["comparator_rising_mv"] = 1e3 * parameters["comparator"]["rising"]
    found["comparator_falling_mv"] = 1e3 * parameters["comparator"]["falling"]
    return found


def run_code(environ):
    """The filter's code for the block runs: SIGNOFF_CODE (signoff sim ... --at code=N), else code 10000."""
    value = environ.get("SIGNOFF_CODE")
    if value is None:
        return blocks.FIT_CODE
    try:
        code = float(value)
    except ValueError:
        raise ParameterError(f"SIGNOFF_CODE is {value!r}, not a number") from None
    if not (code.is_integer() and 0 <= code <= LAST_CODE):
        raise ParameterError(f"SIGNOFF_CODE is {value}, not a code from 0 to {LAST_CODE}")
    return int(code)


def main():
    try:
        corner = Corner()
        code = run_code(os.environ)
        raw = blocks.simulate(corner, code)
        parameters = build(raw, corner)
        found = figures(parameters, raw["frequency"], raw["reference"])
        for name, value in found.items():
            if not math.isfinite(value):
                raise ParameterError(f"figure {name} is {value}")
        parameters["figures"] = found
        save(parameters, corner.folder / PARAMETERS)
    except (SimulationError, blocks.BlockError, WaveformError, FitError, ParameterError, ValueError,
            KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
