import math

import numpy as np
import pytest

from conftest import COUPLING_100K, PREAMP_100K, SECTIONS_100K
from model import chain


def test_gain_is_the_product_of_the_stages(example):
    expected = 20 * math.log10(PREAMP_100K * COUPLING_100K * SECTIONS_100K)
    assert chain.gain_db(example) == pytest.approx(expected, abs=1e-9)


def test_filter_alone(example):
    assert abs(chain.filter_response(example, 100e3)) == pytest.approx(SECTIONS_100K, rel=1e-12)


def test_a_section_of_half_the_gain_lowers_the_chain_by_6_db(example):
    before = chain.gain_db(example)
    example["sections"]["bp2"]["response"]["numerator"][0] /= 2
    assert before - chain.gain_db(example) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_noise_refers_each_stage_through_the_gain_before_it(example):
    front = PREAMP_100K * COUPLING_100K
    gains = {"bp1": front, "bp2": front * 1.5, "lp": front * 4.5, "n1": front * 3.6, "n2": front * 3.2}
    power = 9e-9**2
    for name, gain in gains.items():
        power += (example["sections"][name]["noise"] / gain) ** 2
    limiter = front * SECTIONS_100K * 0.9 / math.sqrt(1 + 0.15**2)
    power += (48e-9 / limiter) ** 2
    assert chain.noise_density(example) == pytest.approx(math.sqrt(power), rel=1e-9)
    shares = chain.noise_shares(example)
    assert math.sqrt(sum(share**2 for share in shares.values())) == pytest.approx(math.sqrt(power), rel=1e-12)
    assert shares["lp"] == pytest.approx(250e-9 / (front * 4.5), rel=1e-9)


def test_input_ranges_at_the_centre(example):
    ranges = chain.input_ranges(example, 100e3)
    front = PREAMP_100K * COUPLING_100K
    assert ranges["preamp"] == 0.04
    assert ranges["bp1"] == pytest.approx(0.147 / front, rel=1e-9)
    assert ranges["lp"] == pytest.approx(0.153 / (front * 4.5), rel=1e-9)
    assert ranges["out"] == pytest.approx(0.056 / (front * SECTIONS_100K), rel=1e-9)


def test_rejection_of_a_known_filter(example):
    frequency = np.logspace(np.log10(300e3), np.log10(3e6), 2000)
    stopband = np.abs(chain.filter_response(example, frequency)).max()
    assert chain.rejection_db(example) == pytest.approx(20 * math.log10(SECTIONS_100K / stopband), abs=1e-9)
    # the n1 zero at 300 kHz is at the band edge, so the largest stopband gain is not there
    assert chain.rejection_db(example) < 100
