import math

import numpy as np
import pytest
from scipy import signal

from conftest import COUPLING_100K, PREAMP_100K, SECTIONS_100K
from galtone.edges import count_edge_errors
from galtone.linear import linear_range
from model.receiver import Comparator, Linear, Receiver, compress, discrete, limit, tones

RATE = 32e6


def run(parameters, components, stop=400e-6):
    time = np.arange(int(round(stop * RATE)) + 1) / RATE
    output, nodes = Receiver(parameters, RATE)(tones(time, components), keep=True)
    return time, output, nodes


def test_sensitivity_tone_gives_one_edge_pair_a_period(example):
    time, output, _ = run(example, [(119e-6, 100e3, 0.0)])
    report = count_edge_errors(time, output, 1.8, 100e3, 200e-6, 400e-6)
    assert (report.errors, report.periods) == (0, 19)


def test_tone_under_the_window_gives_no_edge(example):
    # 0.2 uV reaches the comparator at about 2 mV, inside its +-45 mV window
    time, output, _ = run(example, [(0.2e-6, 100e3, 0.0)])
    report = count_edge_errors(time, output, 1.8, 100e3, 200e-6, 400e-6)
    # with no edge the period grid starts at the window's start: 20 whole periods
    assert report.errors == report.periods == 20


def test_filter_output_follows_the_chain_gain(example):
    time, _, nodes = run(example, [(10e-6, 100e3, 0.0)])
    settled = time >= 300e-6
    peak = np.abs(nodes["out"][settled]).max()
    assert peak == pytest.approx(10e-6 * PREAMP_100K * COUPLING_100K * SECTIONS_100K, rel=0.01)


def test_discrete_response_matches_at_100k(example):
    response = example["sections"]["n1"]["response"]
    frequency, digital = signal.sosfreqz(discrete(response, RATE), worN=[100e3, 250e3], fs=RATE)
    s = 2j * math.pi * frequency
    analog = np.polyval(response["numerator"], s) / np.polyval(response["denominator"], s)
    assert abs(digital[0]) == pytest.approx(8 / 9, rel=1e-4)
    # the bilinear map warps frequency, which shows only on the notch's steep side
    assert abs(digital[1]) == pytest.approx(abs(analog[1]), rel=3e-3)


def test_linear_keeps_its_state_between_calls(example):
    x = np.sin(np.arange(4000) * 0.01)
    whole = Linear(example["coupling"]["response"], RATE)(x)
    split = Linear(example["coupling"]["response"], RATE)
    assert np.concatenate([split(x[:1234]), split(x[1234:])]) == pytest.approx(whole, abs=1e-15)


def test_compress_reaches_90_percent_gain_at_the_linear_range():
    vin = np.linspace(-0.3, 0.3, 1201)
    assert linear_range(vin, compress(vin, 0.05)) == pytest.approx(0.05, rel=1e-3)


def test_limit_has_its_gain_and_level():
    assert limit(np.array([1e-6]), 4.0, 0.4)[0] == pytest.approx(4e-6, rel=1e-6)
    assert limit(np.array([-10.0]), 4.0, 0.4)[0] == pytest.approx(-0.4)


def test_comparator_hysteresis_and_state():
    comparator = Comparator(0.045, -0.046)
    x = np.array([0.0, 0.05, 0.0, -0.04, -0.05, 0.04])
    assert list(comparator(x)) == [False, True, True, True, False, False]
    assert list(comparator(np.array([0.0, 0.044, 0.046]))) == [False, False, True]


def test_comparator_window_must_open():
    with pytest.raises(ValueError):
        Comparator(-0.05, 0.05)
