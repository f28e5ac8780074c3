import copy
import math

import pytest

W100K = 2 * math.pi * 100e3


def pole(gain, frequency):
    w = 2 * math.pi * frequency
    return {"numerator": [gain * w], "denominator": [1.0, w], "fit_error_db": 0.0}


def highpass(gain, frequency):
    return {"numerator": [gain, 0.0], "denominator": [1.0, 2 * math.pi * frequency], "fit_error_db": 0.0}


def bandpass(gain, q, w0=W100K):
    return {"numerator": [gain * w0 / q, 0.0], "denominator": [1.0, w0 / q, w0**2], "fit_error_db": 0.0}


def lowpass(q, w0=W100K):
    return {"numerator": [w0**2], "denominator": [1.0, w0 / q, w0**2], "fit_error_db": 0.0}


def notch(zero_frequency, q, wp=W100K):
    wz = 2 * math.pi * zero_frequency
    scale = wp**2 / wz**2
    return {"numerator": [scale, 0.0, scale * wz**2], "denominator": [1.0, wp / q, wp**2], "fit_error_db": 0.0}


# Every section resonates at 100 kHz, so its gain there follows from its equations alone:
# bp1 1.5, bp2 3, lp Q = 0.8, n1 (1/9)(9 - 1) = 8/9, n2 (1/4)(4 - 1) = 3/4.
EXAMPLE = {
    "corner": {"name": "tt", "vdd": 1.8, "temp": 27.0},
    "code": 16,
    "preamp": {"response": pole(20.0, 10e6), "dc_gain": 20.0, "linear_range": 0.04, "noise": 9e-9},
    "coupling": {"response": highpass(0.9, 7.2e3)},
    "sections": {
        "bp1": {"cell": "galtone_bp1", "kind": "bandpass", "response": bandpass(1.5, 1.4), "noise": 90e-9,
                "input_ota": "galtone_ota_in", "node_ota": "galtone_ota_in"},
        "bp2": {"cell": "galtone_bp2", "kind": "bandpass", "response": bandpass(3.0, 1.4), "noise": 120e-9,
                "input_ota": "galtone_ota_in", "node_ota": "galtone_ota_wide"},
        "lp": {"cell": "galtone_lp", "kind": "lowpass", "response": lowpass(0.8), "noise": 250e-9,
               "input_ota": "galtone_ota_wide", "node_ota": "galtone_ota_wide"},
        "n1": {"cell": "galtone_notch1", "kind": "notch", "response": notch(300e3, 1.0), "noise": 170e-9,
               "input_ota": "galtone_ota", "node_ota": "galtone_ota"},
        "n2": {"cell": "galtone_notch2", "kind": "notch", "response": notch(200e3, 1.0), "noise": 150e-9,
               "input_ota": "galtone_ota", "node_ota": "galtone_ota"},
    },
    "output_ota": "galtone_ota",
    "ota_linear_range": {"galtone_ota": 0.056, "galtone_ota_in": 0.147, "galtone_ota_wide": 0.153},
    "limiter": {
        "stages": 4,
        "first_coupling": highpass(0.9, 15e3),
        "coupling": highpass(0.9, 15e3),
        "response": pole(4.25, 19e6),
        "gain": 4.28,
        "limit": 0.4,
        "linear_range": 0.033,
        "noise": 48e-9,
    },
    "comparator": {"rising": 0.045, "falling": -0.046},
}

# hand products at 100 kHz of the preamp's pole and the coupling's high-pass
PREAMP_100K = 20.0 / math.sqrt(1 + 0.01**2)
COUPLING_100K = 0.9 / math.sqrt(1 + 0.072**2)
SECTIONS_100K = 1.5 * 3.0 * 0.8 * (8 / 9) * 0.75


@pytest.fixture
def example():
    return copy.deepcopy(EXAMPLE)
