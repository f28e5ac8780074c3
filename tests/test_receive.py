import cmath
import math

import pytest

from benches.receive import loudest_harmonic, worst_phase


def test_worst_phase_puts_the_harmonic_against_the_wanted_slope():
    # Wanted at the limiter input lags 40 degrees, the third harmonic leads 25 degrees.
    response = {1: cmath.rect(1.0, math.radians(-40)), 3: cmath.rect(0.01, math.radians(25))}
    phase = worst_phase(response, 3)
    # at the limiter: sin(x - 40) + r sin(3x + phase + 25), worst when phase + 25 = 3 (-40) + 180
    assert math.degrees(phase) == pytest.approx((3 * -40 + 180 - 25) % 360)


def test_worst_phase_of_the_fifteenth_harmonic():
    response = {1: cmath.rect(1.0, 0.3), 15: cmath.rect(0.001, -1.1)}
    expected = (15 * 0.3 + math.pi + 1.1) % (2 * math.pi)
    assert worst_phase(response, 15) == pytest.approx(expected)


@pytest.mark.parametrize("order", [1, -1])
def test_loudest_odd_harmonic_in_band(order):
    levels = {n: 1e-4 for n in range(1, 31)}
    levels[13] = 5e-4
    levels[14] = 9e-4  # even: not an odd harmonic
    levels[35] = 1.0   # outside 1-3 MHz
    response = dict(list(levels.items())[::order])
    assert loudest_harmonic(response, 1e6, 3e6) == 13


def test_no_harmonic_in_band_fails():
    with pytest.raises(ValueError):
        loudest_harmonic({1: 1.0, 3: 0.1}, 1e6, 3e6)
