"""Binary FSK: continuous-phase waveform, noncoherent discriminator and its theory."""

import math

import numpy as np


def theory(ebn0):
    """Bit error probability of noncoherent orthogonal binary FSK, Eb/N0 as a ratio."""
    return 0.5 * np.exp(-np.asarray(ebn0, dtype=float) / 2)


def samples_per_bit(rate, bit_rate):
    count = rate / bit_rate
    if abs(count - round(count)) > 1e-9 * count or round(count) < 2:
        raise ValueError(f"rate {rate} Hz is not a whole multiple of the bit rate {bit_rate} Hz")
    return int(round(count))


def amplitude(ebn0, density, bit_rate):
    """Peak amplitude whose Eb = A^2/2 Tb over N0 = density^2 (one-sided, V^2/Hz) is ebn0."""
    return math.sqrt(2 * ebn0 * density**2 * bit_rate)


def noise_sigma(density, rate):
    """Standard deviation of white noise of one-sided density (V/rtHz) sampled at rate."""
    return density * math.sqrt(rate / 2)


def waveform(bits, rate, bit_rate, frequencies, peak, phase=0.0):
    """peak cos of the phase that advances at frequencies[bit] for each bit; returns samples and the
    phase at the end, so that the next block continues it."""
    count = samples_per_bit(rate, bit_rate)
    step = 2 * math.pi * np.repeat(np.asarray(frequencies, dtype=float)[np.asarray(bits)], count) / rate
    advance = np.cumsum(step)
    phases = phase + np.concatenate(([0.0], advance[:-1]))
    return peak * np.cos(phases), float((phase + advance[-1]) % (2 * math.pi)) if len(step) else phase


def energies(samples, rate, bit_rate, frequencies):
    """|sum over each bit of x exp(-j 2 pi f t)|^2 for each tone: quadrature correlators."""
    count = samples_per_bit(rate, bit_rate)
    bits = len(samples) // count
    blocks = np.asarray(samples[:bits * count], dtype=float).reshape(bits, count)
    time = np.arange(count) / rate
    found = np.empty((bits, len(frequencies)))
    for column, frequency in enumerate(frequencies):
        found[:, column] = np.abs(blocks @ np.exp(-2j * math.pi * frequency * time)) ** 2
    return found


def decide(samples, rate, bit_rate, frequencies):
    """Index of the tone with the larger correlator energy, bit by bit."""
    return np.argmax(energies(samples, rate, bit_rate, frequencies), axis=1)


def error_bound(bits, probability, sigmas=4.0):
    """Largest error count, above or below bits x probability, that chance explains at this many sigmas."""
    return sigmas * math.sqrt(bits * probability * (1 - probability))
