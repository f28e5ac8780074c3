"""The model's parameters: fitted from the block runs, written and read back as JSON."""

import json
import math
from pathlib import Path

import numpy as np

from galtone.trim import LAST_CODE
from model import blocks
from model.fit import coefficients, fit

# band of every fit: the data tones, the interferer offsets and a decade around them
FIT_BAND = (10e3, 3e6)

# A fit worse than this over its band cannot stand for its block.
FIT_LIMIT_DB = 1.0


class ParameterError(ValueError):
    pass


def _response(result):
    numerator, denominator = coefficients(result.system)
    return {"numerator": numerator, "denominator": denominator, "fit_error_db": result.error_db}


def build(raw, corner):
    """Parameters of every stage from the raw block results of blocks.simulate."""
    frequency = raw["frequency"]
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    responses = raw["responses"]

    def fitted(name, data, kind):
        result = fit(frequency[band], data[band], kind)
        if result.error_db > FIT_LIMIT_DB:
            raise ParameterError(f"{name}: {kind} fit misses its .ac by {result.error_db:.2f} dB")
        return _response(result)

    cells, _, _ = blocks.filter_instances()
    kinds = blocks.section_kinds(cells)
    preamp_gain, preamp_range, _ = blocks.transfer(*raw["preamp_sweep"])
    stage_gain, stage_range, stage_limit = blocks.transfer(*raw["stage_sweep"])
    rising, falling = raw["trip"]

    return {
        "corner": {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp},
        "code": raw["code"],
        "preamp": {
            "response": fitted("preamp", responses["pre"], "pole"),
            "dc_gain": preamp_gain,
            "linear_range": preamp_range,
            "noise": raw["noise"]["front"],
        },
        "coupling": {"response": fitted("coupling", responses["front"] / responses["pre"], "highpass")},
        "sections": {
            name: {
                "cell": cells[name][0],
                "kind": kinds[name],
                "response": fitted(name, responses[f"{name}_out"], kinds[name]),
                "noise": raw["noise"][name],
                "input_ota": blocks.INPUT_OTA[name],
                "node_ota": blocks.NODE_OTA[name],
            }
            for name in blocks.SECTIONS
        },
        "output_ota": blocks.NODE_OTA["out"],
        "ota_linear_range": dict(raw["ota_linear_range"]),
        "limiter": {
            "stages": blocks.limiter_stages(),
            "first_coupling": fitted("limiter coupling", responses["fil_to_lim"] / responses["n2_out"], "highpass"),
            "coupling": fitted("stage coupling", responses["stage_next"] / responses["stage_out"], "highpass"),
            "response": fitted("limiter stage", responses["stage_out"], "pole"),
            "gain": stage_gain,
            "limit": stage_limit,
            "linear_range": stage_range,
            "noise": raw["noise"]["stage"],
        },
        "comparator": {"rising": rising, "falling": falling},
    }


# CHECKS

def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{where} is {value}")
    if positive and not value > 0:
        raise ParameterError(f"{where} is {value}, not positive")
    return float(value)


def _field(data, key, where):
    if not isinstance(data, dict):
        raise ParameterError(f"{where} is {type(data).__name__}, not a table")
    if key not in data:
        raise ParameterError(f"{where}.{key} is missing")
    return data[key]


def _transfer(data, where):
    numerator = _field(data, "numerator", where)
    denominator = _field(data, "denominator", where)
    for name, values in (("numerator", numerator), ("denominator", denominator)):
        if not isinstance(values, list) or not values:
            raise ParameterError(f"{where}.{name} is not a list of coefficients")
        for index, value in enumerate(values):
            _number(value, f"{where}.{name}[{index}]")
    if denominator[0] == 0 or len(numerator) > len(denominator):
        raise ParameterError(f"{where} is not a proper transfer function")
    poles = np.roots(denominator)
    if np.any(poles.real >= 0):
        raise ParameterError(f"{where} has a pole in the right half-plane")


def check(parameters):
    """Raises ParameterError naming the first missing or garbled entry."""
    corner = _field(parameters, "corner", "parameters")
    _number(_field(corner, "vdd", "corner"), "corner.vdd", positive=True)
    _number(_field(corner, "temp", "corner"), "corner.temp")
    code = _field(parameters, "code", "parameters")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= LAST_CODE:
        raise ParameterError(f"code is {code!r}, not an integer in 0..{LAST_CODE}")

    preamp = _field(parameters, "preamp", "parameters")
    _transfer(_field(preamp, "response", "preamp"), "preamp.response")
    for key in ("dc_gain", "linear_range", "noise"):
        _number(_field(preamp, key, "preamp"), f"preamp.{key}", positive=True)
    _transfer(_field(_field(parameters, "coupling", "parameters"), "response", "coupling"), "coupling.response")

    ranges = _field(parameters, "ota_linear_range", "parameters")
    for kind in blocks.OTA_KINDS:
        _number(_field(ranges, kind, "ota_linear_range"), f"ota_linear_range.{kind}", positive=True)

    sections = _field(parameters, "sections", "parameters")
    if not isinstance(sections, dict) or list(sections) != blocks.SECTIONS:
        raise ParameterError(f"sections are {list(sections) if isinstance(sections, dict) else sections!r}, "
                             f"not {blocks.SECTIONS}")
    for name, section in sections.items():
        where = f"sections.{name}"
        _transfer(_field(section, "response", where), f"{where}.response")
        _number(_field(section, "noise", where), f"{where}.noise", positive=True)
        for key in ("input_ota", "node_ota"):
            if _field(section, key, where) not in blocks.OTA_KINDS:
                raise ParameterError(f"{where}.{key} is {section[key]!r}, not an OTA kind")
    if _field(parameters, "output_ota", "parameters") not in blocks.OTA_KINDS:
        raise ParameterError(f"output_ota is {parameters['output_ota']!r}, not an OTA kind")

    limiter = _field(parameters, "limiter", "parameters")
    stages = _field(limiter, "stages", "limiter")
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise ParameterError(f"limiter.stages is {stages!r}")
    for key in ("first_coupling", "coupling", "response"):
        _transfer(_field(limiter, key, "limiter"), f"limiter.{key}")
    for key in ("gain", "limit", "linear_range", "noise"):
        _number(_field(limiter, key, "limiter"), f"limiter.{key}", positive=True)

    comparator = _field(parameters, "comparator", "parameters")
    rising = _number(_field(comparator, "rising", "comparator"), "comparator.rising")
    falling = _number(_field(comparator, "falling", "comparator"), "comparator.falling")
    if not rising > falling:
        raise ParameterError(f"comparator trips {rising} (rising) and {falling} (falling) are not a window")
    return parameters


def save(parameters, path):
    check(parameters)
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")


def load(path):
    path = Path(path)
    try:
        parameters = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path} does not exist: run the model bench first") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    try:
        return check(parameters)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
