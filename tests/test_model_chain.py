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


# THE FILTER AT ANOTHER CODE

def test_a_code_moves_every_pole_and_zero_by_the_bank(example):
    moved = chain.at_code(example, 20)
    factor = chain.bank(20) / chain.bank(16)
    assert factor == pytest.approx((0.64 + 0.024 * 20) / (0.64 + 0.024 * 16))
    for name, section in example["sections"].items():
        before, after = section["response"], moved["sections"][name]["response"]
        assert np.sort_complex(np.roots(after["denominator"])) == pytest.approx(
            np.sort_complex(np.roots(before["denominator"]) / factor), rel=1e-9)
        if len(before["numerator"]) > 1:
            assert np.sort_complex(np.roots(after["numerator"])) == pytest.approx(
                np.sort_complex(np.roots(before["numerator"]) / factor), rel=1e-9)
        # the response keeps its shape: the same gain at the moved frequency, and its DC gain
        assert chain.evaluate(after, 100e3 / factor) == pytest.approx(chain.evaluate(before, 100e3), rel=1e-9)
        assert chain.dc_gain(after) == pytest.approx(chain.dc_gain(before), rel=1e-12)
    assert moved["code"] == 20 and moved["scaled_from_code"] == 16
    # the preamp, coupling and limiter do not follow the code
    assert moved["preamp"] == example["preamp"] and moved["limiter"] == example["limiter"]


def test_a_higher_code_lowers_f0(example):
    low, high = chain.at_code(example, 2), chain.at_code(example, 29)
    f0 = lambda parameters: abs(np.roots(parameters["sections"]["bp1"]["response"]["denominator"])[0])
    assert f0(high) < f0(example) < f0(low)


def test_at_its_own_code_nothing_moves(example):
    assert chain.at_code(example, 16) == example
    there = chain.at_code(chain.at_code(example, 14), 16)
    assert there["scaled_from_code"] == 16
    for name, section in example["sections"].items():
        assert there["sections"][name]["response"]["denominator"] == pytest.approx(
            section["response"]["denominator"], rel=1e-12)


@pytest.mark.parametrize("code", [-1, 32, 14.0, True, "14"])
def test_a_code_outside_the_bank_fails(example, code):
    with pytest.raises(ValueError, match="not an integer in 0..31"):
        chain.at_code(example, code)


def test_scaling_check_against_runs_that_follow_the_bank(example):
    from model.codes import compare
    frequency = np.logspace(4, 6.5, 201)
    other = chain.at_code(example, 14)
    measured = {name: chain.evaluate(section["response"], frequency) for name, section in other["sections"].items()}
    rows = compare(example, other, frequency, measured)
    assert set(rows) == {*example["sections"], "filter"}
    for name, row in rows.items():
        for value in row.values():
            assert value == pytest.approx(0.0, abs=1e-9)
    # a section 2% lower than the bank gives shows as a 2% pole error
    lower = chain.scaled(other["sections"]["bp2"]["response"], 1.02)
    measured["bp2"] = chain.evaluate(lower, frequency)
    other["sections"]["bp2"]["response"] = lower
    assert compare(example, other, frequency, measured)["bp2"]["pole_percent"] == pytest.approx(2.0, rel=1e-6)
