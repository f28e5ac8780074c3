import math

import numpy as np
import pytest

from model.fit import FitError, coefficients, fit, notch_frequency, resonances

FREQUENCY = np.logspace(4, math.log10(3e6), 161)
S = 2j * math.pi * FREQUENCY


def bandpass(f0, q, gain):
    w0 = 2 * math.pi * f0
    return gain * (w0 / q) * S / (S**2 + (w0 / q) * S + w0**2)


def notch(fz, fp, q, depth_q=None):
    wz, wp = 2 * math.pi * fz, 2 * math.pi * fp
    damping = wz / depth_q if depth_q else 0.0
    return (wp**2 / wz**2) * (S**2 + damping * S + wz**2) / (S**2 + (wp / q) * S + wp**2)


def test_bandpass_biquad_is_recovered():
    result = fit(FREQUENCY, bandpass(56.5e3, 1.44, 1.52), "bandpass")
    (f0, q), = resonances(result.system.poles())
    assert f0 == pytest.approx(56.5e3, rel=1e-6)
    assert q == pytest.approx(1.44, rel=1e-6)
    numerator, denominator = coefficients(result.system)
    assert numerator[0] / denominator[1] == pytest.approx(1.52, rel=1e-6)
    assert result.error_db < 1e-6


def test_inverting_bandpass_keeps_its_sign():
    result = fit(FREQUENCY, -bandpass(160e3, 1.38, 1.8), "bandpass")
    numerator, denominator = coefficients(result.system)
    assert numerator[0] / denominator[1] == pytest.approx(-1.8, rel=1e-6)


def test_notch_with_finite_depth_is_recovered():
    response = notch(300e3, 172e3, 1.49, depth_q=150)
    result = fit(FREQUENCY, response, "notch")
    assert notch_frequency(result.system.zeros()) == pytest.approx(300e3, rel=1e-6)
    (fp, q), = resonances(result.system.poles())
    assert (fp, q) == pytest.approx((172e3, 1.49), rel=1e-6)
    assert result.error_db < 1e-4


def test_lowpass_into_notch_recovers_both_pole_pairs():
    w0 = 2 * math.pi * 142e3
    lowpass = w0**2 / (S**2 + (w0 / 0.59) * S + w0**2)
    load = notch(220e3, 135e3, 2.0)  # a pole-zero pair, as a notch's Cx load gives
    result = fit(FREQUENCY, lowpass * load, "lowpass_into_notch")
    pairs = resonances(result.system.poles())
    assert [f for f, _ in pairs] == pytest.approx([135e3, 142e3], rel=1e-5)
    assert [q for _, q in pairs] == pytest.approx([2.0, 0.59], rel=1e-5)


def test_first_order_highpass_of_a_coupling():
    corner = 7.2e3
    response = 0.93 * S / (S + 2 * math.pi * corner)
    numerator, denominator = coefficients(fit(FREQUENCY, response, "highpass").system)
    assert numerator[0] / denominator[0] == pytest.approx(0.93, rel=1e-6)
    assert denominator[1] / denominator[0] == pytest.approx(2 * math.pi * corner, rel=1e-6)


@pytest.mark.parametrize("damage", ["nan", "length", "zero", "order"])
def test_garbled_response_fails(damage):
    frequency, response = FREQUENCY.copy(), bandpass(100e3, 1.4, 1.0)
    if damage == "nan":
        response[40] = np.nan
    elif damage == "length":
        response = response[:-1]
    elif damage == "zero":
        response[10] = 0
    else:
        frequency = frequency[::-1]
    with pytest.raises(FitError):
        fit(frequency, response, "bandpass")


def test_unknown_kind_fails():
    with pytest.raises(FitError, match="unknown kind"):
        fit(FREQUENCY, bandpass(100e3, 1.4, 1.0), "elliptic")
