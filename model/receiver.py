"""Time-domain receiver: the IP input through the fitted stages to the comparator's square wave."""

import math

import numpy as np
from scipy import signal

from model.blocks import SECTIONS

# x at which a tanh's incremental gain, sech^2 x, has fallen to 90%
TANH_POINT = math.acosh(1 / math.sqrt(0.9))


def discrete(response, rate, normalise=False):
    """Second-order sections of a {numerator, denominator} transfer function, bilinear at rate."""
    numerator = np.asarray(response["numerator"], dtype=float)
    denominator = np.asarray(response["denominator"], dtype=float)
    if normalise:
        numerator = numerator / (numerator[-1] / denominator[-1])
    zeros, poles, gain = signal.tf2zpk(numerator, denominator)
    return signal.zpk2sos(*signal.bilinear_zpk(zeros, poles, gain, rate))


class Linear:
    """A transfer function run sample by sample, its state kept from one call to the next."""

    def __init__(self, response, rate, normalise=False):
        self.sections = discrete(response, rate, normalise)
        self.state = np.zeros((self.sections.shape[0], 2))

    def __call__(self, x):
        y, self.state = signal.sosfilt(self.sections, x, zi=self.state)
        return y


def compress(x, linear_range):
    """Unity small-signal gain, falling to 90% at the linear range: a differential pair's tanh."""
    scale = linear_range / TANH_POINT
    return scale * np.tanh(x / scale)


def limit(x, gain, level):
    return level * np.tanh(gain * x / level)


class Comparator:
    """Hysteresis: the output goes high at the rising trip and low at the falling trip."""

    def __init__(self, rising, falling, high=False):
        if not rising > falling:
            raise ValueError(f"rising trip {rising} is not above falling trip {falling}")
        self.rising, self.falling, self.high = rising, falling, high

    def __call__(self, x):
        index = np.arange(len(x))
        last_up = np.maximum.accumulate(np.where(x >= self.rising, index, -1))
        last_down = np.maximum.accumulate(np.where(x <= self.falling, index, -1))
        # neither trip reached yet: both are -1, and the state holds
        high = np.where(last_up == last_down, self.high, last_up > last_down)
        if len(high):
            self.high = bool(high[-1])
        return high


class Receiver:
    """IP input (the source's open-circuit voltage) to the comparator output, 0 or vdd.

    A differential pair's compression stands before the preamp and each section, as a tanh at the
    input OTA's linear range.
    """

    def __init__(self, parameters, rate):
        self.rate = rate
        self.vdd = parameters["corner"]["vdd"]
        preamp = parameters["preamp"]
        self.preamp_range = preamp["linear_range"]
        self.preamp = Linear(preamp["response"], rate)
        self.coupling = Linear(parameters["coupling"]["response"], rate)

        ranges = parameters["ota_linear_range"]
        self.sections = [(name, ranges[parameters["sections"][name]["input_ota"]],
                          Linear(parameters["sections"][name]["response"], rate)) for name in SECTIONS]

        limiter = parameters["limiter"]
        self.stage_gain, self.stage_limit = limiter["gain"], limiter["limit"]
        couplings = [limiter["first_coupling"]] + [limiter["coupling"]] * (limiter["stages"] - 1)
        self.stages = [(Linear(coupling, rate), Linear(limiter["response"], rate, normalise=True))
                       for coupling in couplings]

        comparator = parameters["comparator"]
        self.comparator = Comparator(comparator["rising"], comparator["falling"])

    def __call__(self, x, keep=False):
        """Output for the samples x; with keep, also the named nodes."""
        nodes = {}
        v = self.coupling(self.preamp(compress(np.asarray(x, dtype=float), self.preamp_range)))
        for name, reach, section in self.sections:
            if keep:
                nodes[name] = v
            v = section(compress(v, reach))
        if keep:
            nodes["out"] = v
        for number, (coupling, pole) in enumerate(self.stages, start=1):
            v = coupling(v)
            if keep:
                nodes[f"stage{number}"] = v
            v = pole(limit(v, self.stage_gain, self.stage_limit))
        if keep:
            nodes["comparator"] = v
        return self.vdd * self.comparator(v), nodes


def tones(time, components):
    """Sum of amplitude sin(2 pi f t + phase) over (amplitude, frequency, phase) components, the form
    of the transistor benches' sources."""
    total = np.zeros_like(time)
    for amplitude, frequency, phase in components:
        total += amplitude * np.sin(2 * math.pi * frequency * time + phase)
    return total
