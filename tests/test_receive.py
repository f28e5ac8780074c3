import cmath
import math

import pytest

from benches.receive import compressing_stage, loudest_harmonic, worst_phase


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


def coupling(frequency, corner):
    """First-order high-pass of an AC coupling."""
    ratio = 1j * frequency / corner
    return ratio / (1 + ratio)


def test_phase_rule_through_a_known_coupling():
    # the filter's output, and the first compressing stage one 20 kHz coupling later
    filter_out = {1: cmath.rect(1.0, math.radians(-70)), 3: cmath.rect(0.01, math.radians(160))}
    stage = {n: value * coupling(n * 100e3, 20e3) for n, value in filter_out.items()}
    phase = worst_phase(stage, 3)
    relative = cmath.phase(stage[3]) + phase - 3 * cmath.phase(stage[1])
    assert math.cos(relative) == pytest.approx(-1.0)

    # taken at the filter output instead, the interferer lands 30 degrees off the worst phase
    shift = math.degrees(math.atan(20e3 / 300e3) - 3 * math.atan(20e3 / 100e3))
    assert shift == pytest.approx(-30.1, abs=0.1)
    offset = math.degrees(worst_phase(filter_out, 3) - phase)
    assert math.cos(math.radians(offset - shift)) == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_first_stage_over_its_linear_range(order):
    gains = [60.0, 250.0, 1000.0, 4000.0, 16000.0]  # to each stage input, V/V at 100 kHz
    responses = [{1: gain} for gain in gains]
    # 119 uV x 250 = 29.8 mV: under a 31 mV range; x 1000 = 119 mV: over it
    assert compressing_stage(responses, 31e-3) == 2
    assert compressing_stage(responses, 29e-3) == 1
    reordered = [{1: gain} for gain in sorted(gains, reverse=order < 0)]
    expected = 1 if order > 0 else 0
    assert compressing_stage(reordered, 29e-3) == expected


def test_no_compressing_stage_leaves_the_comparator():
    responses = [{1: 1.0} for _ in range(5)]
    assert compressing_stage(responses, 31e-3) == 4


def test_nonpositive_stage_range_fails():
    with pytest.raises(ValueError):
        compressing_stage([{1: 1.0}] * 5, 0.0)
