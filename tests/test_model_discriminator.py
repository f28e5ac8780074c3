import math

import numpy as np
import pytest

from model import discriminator

BIT_RATE = 75e3
RATE = 64 * BIT_RATE
# one and two cycles a bit: orthogonal to each other and to their images, so the theory is exact
TONES = (75e3, 150e3)
BITS = 20000
DENSITY = 10e-9
SEED = 5


def error_count(ebn0_db, seed=SEED, tones=TONES, noise=True):
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, BITS)
    peak = discriminator.amplitude(10 ** (ebn0_db / 10), DENSITY, BIT_RATE)
    samples, _ = discriminator.waveform(bits, RATE, BIT_RATE, tones, peak)
    if noise:
        samples = samples + rng.normal(0, discriminator.noise_sigma(DENSITY, RATE), samples.size)
    return int(np.count_nonzero(discriminator.decide(samples, RATE, BIT_RATE, TONES) != bits))


def test_theory_values():
    assert discriminator.theory(0) == pytest.approx(0.5)
    assert discriminator.theory(10 ** 0.8) == pytest.approx(0.5 * math.exp(-10 ** 0.8 / 2))


@pytest.mark.parametrize("ebn0_db", [6, 9])
def test_known_snr_meets_the_theory(ebn0_db):
    probability = float(discriminator.theory(10 ** (ebn0_db / 10)))
    expected = BITS * probability
    bound = discriminator.error_bound(BITS, probability)
    assert abs(error_count(ebn0_db) - expected) <= bound

    # half or twice the noise power moves the count far outside that bound
    for shifted in (ebn0_db - 3, ebn0_db + 3):
        assert abs(BITS * float(discriminator.theory(10 ** (shifted / 10))) - expected) > 2 * bound


def test_clean_signal_decodes_every_bit():
    assert error_count(3, noise=False) == 0


def test_swapped_tones_miss_every_bit():
    assert error_count(20, tones=TONES[::-1], noise=False) == BITS


def test_phase_continues_across_blocks():
    bits = np.array([0, 1, 1, 0, 1])
    whole, _ = discriminator.waveform(bits, RATE, BIT_RATE, TONES, 1.0, phase=0.3)
    first, phase = discriminator.waveform(bits[:2], RATE, BIT_RATE, TONES, 1.0, phase=0.3)
    second, _ = discriminator.waveform(bits[2:], RATE, BIT_RATE, TONES, 1.0, phase=phase)
    assert np.concatenate([first, second]) == pytest.approx(whole, abs=1e-12)


def test_noise_sigma_of_a_known_density():
    # 10 nV/rtHz over 0 to 2.4 MHz
    assert discriminator.noise_sigma(DENSITY, RATE) == pytest.approx(DENSITY * math.sqrt(2.4e6))


def test_rate_not_a_multiple_of_the_bit_rate_fails():
    with pytest.raises(ValueError):
        discriminator.samples_per_bit(1e6, BIT_RATE)
