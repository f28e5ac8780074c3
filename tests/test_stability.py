import math

import numpy as np
import pytest

from galtone.stability import lowest_margin, phase_margin

FREQ = np.logspace(0, 9, 901)


def poles(gain, *corners, freq=FREQ):
    loop = np.full(freq.shape, gain, dtype=complex)
    for corner in corners:
        loop /= 1 + 1j * freq / corner
    return loop


def two_pole_margin(gain, f1, f2):
    # |T| = 1: x^2/(f1 f2)^2 + x (1/f1^2 + 1/f2^2) + 1 - gain^2 = 0, x = f^2
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / f1) + math.atan(crossing / f2))


def test_two_pole_reference():
    assert two_pole_margin(1000, 1e3, 1e6) == pytest.approx(51.90, abs=0.01)


@pytest.mark.parametrize("gain, f1, f2", [(1000, 1e3, 1e6), (100, 1e2, 1e4), (1e4, 10, 3e5)])
def test_two_pole(gain, f1, f2):
    assert phase_margin(FREQ, poles(gain, f1, f2)) == pytest.approx(two_pole_margin(gain, f1, f2), abs=0.5)


@pytest.mark.parametrize("gain, f1, f2", [(1000, 1e3, 1e6), (100, 1e2, 1e3), (1e4, 10, 3e5)])
def test_ten_points_a_decade_interpolated(gain, f1, f2):
    freq = np.logspace(0, 9, 91)
    margin = phase_margin(freq, poles(gain, f1, f2, freq=freq))
    assert margin == pytest.approx(two_pole_margin(gain, f1, f2), abs=0.1)


def test_one_pole_near_90():
    expected = 180 - math.degrees(math.atan(math.sqrt(1000**2 - 1)))
    assert expected == pytest.approx(90.06, abs=0.01)
    assert phase_margin(FREQ, poles(1000, 1e3)) == pytest.approx(expected, abs=0.5)


def test_three_pole_negative_margin_is_unwrapped():
    # Triple pole: |T| = 1 at f/fp = sqrt(gain^(2/3) - 1), phase -3 atan of that.
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(1000 ** (2 / 3) - 1)))
    assert expected == pytest.approx(-72.78, abs=0.01)
    assert phase_margin(FREQ, poles(1000, 1e3, 1e3, 1e3)) == pytest.approx(expected, abs=0.5)


def test_lowest_margin_both_orders():
    loops = {
        "cmfb": (FREQ, poles(1000, 1e3)),
        "preamp": (FREQ, poles(1000, 1e3, 1e6)),
        "limiter": (FREQ, poles(100, 1e2, 1e3)),
    }
    expected = two_pole_margin(100, 1e2, 1e3)
    assert expected < two_pole_margin(1000, 1e3, 1e6) - 10
    margin, name = lowest_margin(loops)
    assert name == "limiter" and margin == pytest.approx(expected, abs=0.5)
    margin, name = lowest_margin(dict(reversed(list(loops.items()))))
    assert name == "limiter" and margin == pytest.approx(expected, abs=0.5)


def test_no_crossing_raises():
    with pytest.raises(ValueError, match="never falls"):
        phase_margin(FREQ[:300], poles(1000, 1e3, 1e6, freq=FREQ[:300]))


def test_low_gain_raises():
    with pytest.raises(ValueError, match="lowest frequency"):
        phase_margin(FREQ, poles(0.5, 1e3))


def test_positive_feedback_raises():
    with pytest.raises(ValueError, match="positive feedback"):
        phase_margin(FREQ, poles(-1000, 1e3, 1e6))


def test_coarse_grid_raises():
    freq = np.array([1.0, 1e3, 1e6, 1e9])
    with pytest.raises(ValueError, match="coarse"):
        phase_margin(freq, poles(1e6, 1e2, 1e2, 1e2, freq=freq))


@pytest.mark.parametrize(
    "freq, loop",
    [
        (FREQ[::-1], poles(1000, 1e3, 1e6)),
        (FREQ, np.where(FREQ > 1e5, np.nan, 1) * poles(1000, 1e3, 1e6)),
        (FREQ[:-1], poles(1000, 1e3, 1e6)),
        (FREQ[:1], poles(1000, 1e3, 1e6)[:1]),
    ],
)
def test_garbled_raises(freq, loop):
    with pytest.raises(ValueError):
        phase_margin(freq, loop)


def test_empty_set_raises():
    with pytest.raises(ValueError):
        lowest_margin({})
