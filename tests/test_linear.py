import math

import numpy as np
import pytest

from galtone.linear import linear_range, ratio

# sech^2(x) = 0.9 at x = acosh(1/sqrt(0.9))
TANH_POINT = math.acosh(1 / math.sqrt(0.9))


def uneven_sweep(span, points=801):
    """Symmetric sweep, dense near zero; an even count leaves vid = 0 off the grid."""
    x = np.linspace(-1.0, 1.0, points)
    return span * np.sign(x) * (0.3 * np.abs(x) + 0.7 * x**2)


def test_tanh_point_value():
    assert TANH_POINT == pytest.approx(0.327450150237, rel=1e-9)


@pytest.mark.parametrize("points", [801, 800])
def test_tanh(points):
    vid = uneven_sweep(0.4, points)
    iout = 10e-6 * np.tanh(vid / 0.1)
    assert linear_range(vid, iout) == pytest.approx(TANH_POINT * 0.1, rel=1e-3)


def test_uniform_descending_sweep():
    vid = np.linspace(0.3, -0.3, 601)
    assert linear_range(vid, 5e-6 * np.tanh(vid / 0.05)) == pytest.approx(TANH_POINT * 0.05, rel=1e-3)


def test_inverted_ota():
    vid = uneven_sweep(0.4)
    assert linear_range(vid, -10e-6 * np.tanh(vid / 0.1)) == pytest.approx(TANH_POINT * 0.1, rel=1e-3)


def test_square_law_pair():
    # Output current (beta/2) vid sqrt(a^2 - vid^2) with a^2 = 4 Iss/beta, clipped at Iss.
    # gm/g0 = (1 - 2u)/sqrt(1 - u), u = (vid/a)^2; 0.9 where 4u^2 - 3.19u + 0.19 = 0.
    beta, tail = 1e-3, 10e-6
    a = math.sqrt(4 * tail / beta)
    u = (3.19 - math.sqrt(3.19**2 - 16 * 0.19)) / 8
    expected = a * math.sqrt(u)
    assert expected == pytest.approx(0.0509, abs=1e-4)

    vid = np.linspace(-0.25, 0.25, 2001)
    inside = np.abs(vid) < a / math.sqrt(2)
    iout = np.where(inside, beta / 2 * vid * np.sqrt(np.clip(a**2 - vid**2, 0, None)), tail * np.sign(vid))
    assert linear_range(vid, iout) == pytest.approx(expected, rel=1e-3)


def asymmetric(vid, scale_negative, scale_positive):
    scale = np.where(vid < 0, scale_negative, scale_positive)
    return 1e-6 * scale * np.tanh(vid / scale)


def test_worse_side_negative():
    vid = uneven_sweep(0.5)
    assert linear_range(vid, asymmetric(vid, 0.05, 0.1)) == pytest.approx(TANH_POINT * 0.05, rel=1e-3)


def test_worse_side_positive():
    vid = uneven_sweep(0.5)
    assert linear_range(vid, asymmetric(vid, 0.1, 0.05)) == pytest.approx(TANH_POINT * 0.05, rel=1e-3)


def test_never_falls_raises():
    vid = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(ValueError, match="never falls"):
        linear_range(vid, 1e-6 * np.tanh(vid / 1.0))


def test_one_side_never_falls_raises():
    vid = uneven_sweep(0.3)
    with pytest.raises(ValueError, match="positive side"):
        linear_range(vid, asymmetric(vid, 0.05, 2.0))


@pytest.mark.parametrize(
    "vid, iout",
    [
        (np.linspace(-0.1, 0.1, 101), np.linspace(-0.1, 0.1, 101) ** 3),
        (np.linspace(0.0, 0.2, 101), np.tanh(np.linspace(0.0, 0.2, 101) / 0.05)),
        (np.array([-0.2, -0.1, 0.1, 0.0, 0.2]), np.array([-1.0, -0.6, 0.6, 0.0, 1.0])),
        (np.linspace(-0.2, 0.2, 101), np.full(101, np.nan)),
        (np.linspace(-0.2, 0.2, 101), np.zeros(100)),
        (np.array([-0.1, 0.0, 0.1]), np.array([-1.0, 0.0, 1.0])),
    ],
)
def test_garbled_sweep_raises(vid, iout):
    with pytest.raises(ValueError):
        linear_range(vid, iout)


def test_ratio_both_orders():
    peaks = {"ota_in": 20e-3, "ota": 30e-3}
    ranges = {"ota_in": 100e-3, "ota": 60e-3}
    assert ratio(peaks, ranges) == (pytest.approx(0.5), "ota")
    peaks = dict(reversed(list(peaks.items())))
    assert ratio(peaks, ranges) == (pytest.approx(0.5), "ota")

    ranges = {"ota_in": 25e-3, "ota": 60e-3}
    assert ratio(peaks, ranges) == (pytest.approx(0.8), "ota_in")
    assert ratio(dict(reversed(list(peaks.items()))), ranges) == (pytest.approx(0.8), "ota_in")


def test_ratio_missing_name_raises():
    with pytest.raises(ValueError, match="ota_in"):
        ratio({"ota": 1e-3, "ota_in": 1e-3}, {"ota": 50e-3})
    with pytest.raises(ValueError, match="cmfb"):
        ratio({"ota": 1e-3}, {"ota": 50e-3, "cmfb": 50e-3})


@pytest.mark.parametrize("peak, reach", [(float("nan"), 0.1), (-1e-3, 0.1), (1e-3, 0.0), (1e-3, -0.1)])
def test_ratio_bad_values_raise(peak, reach):
    with pytest.raises(ValueError):
        ratio({"ota": peak}, {"ota": reach})
