"""Rational least-squares fit of a sampled frequency response, H(s) = N(s) / D(s) with D monic."""
import math
from typing import NamedTuple

import control
import numpy as np
from scipy import optimize

# numerator powers and denominator order of each kind of section
# A section that drives a notch sees that notch's Cx as a load whose admittance has the notch's
# own poles, so it gets a pole pair and a zero pair more.
KINDS = {
    "bandpass": ((0, 1), 2),
    "lowpass": ((0,), 2),
    "notch": ((0, 1, 2), 2),
    "bandpass_into_notch": ((0, 1, 2, 3), 4),
    "lowpass_into_notch": ((0, 1, 2), 4),
    "notch_into_notch": ((0, 1, 2, 3, 4), 4),
    "pole": ((0,), 1),
    "highpass": ((1,), 1),
}

ITERATIONS = 30


class FitError(ValueError):
    pass


class Fit(NamedTuple):
    system: control.TransferFunction
    error_db: float       # largest magnitude error over the fitted points
    error_deg: float      # largest phase error over the fitted points


def _check(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape:
        raise FitError(f"frequency and response must be 1-D arrays of one length: "
                       f"{frequency.shape}, {response.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError("response holds NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must be positive and increasing")
    if np.any(response == 0):
        raise FitError("response is exactly zero at some frequency")
    return frequency, response


def _powers(s, powers):
    return np.stack([s**p for p in powers], axis=1)


def _evaluate(x, s, numerator_powers, order):
    count = len(numerator_powers)
    numerator = _powers(s, numerator_powers) @ x[:count]
    denominator = s**order + _powers(s, range(order)) @ x[count:]
    return numerator, denominator


def fit(frequency, response, kind, reference=None):
    """Fit of the given kind (see KINDS) to a sampled response; returns Fit."""
    if kind not in KINDS:
        raise FitError(f"unknown kind {kind!r}; kinds: {', '.join(KINDS)}")
    frequency, response = _check(frequency, response)
    numerator_powers, order = KINDS[kind]
    unknowns = len(numerator_powers) + order
    if frequency.size < 2 * unknowns:
        raise FitError(f"{frequency.size} points for {unknowns} unknowns")

    # s scaled for conditioning
    scale = 2 * math.pi * (reference or math.sqrt(frequency[0] * frequency[-1]))
    s = 2j * math.pi * frequency / scale

    # Sanathanan-Koerner iterations on N - H D = 0, weighted by 1 / |H D_previous| so that the error
    # is relative and a notch's deep region weighs as much as the passband
    previous = np.ones_like(s)
    columns = np.concatenate([_powers(s, numerator_powers), -response[:, None] * _powers(s, range(order))],
                             axis=1)
    target = response * s**order
    x = np.zeros(unknowns)
    for _ in range(ITERATIONS):
        weight = 1 / np.abs(response * previous)
        a = columns * weight[:, None]
        b = target * weight
        x, *_ = np.linalg.lstsq(np.concatenate([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)
        previous = s**order + _powers(s, range(order)) @ x[len(numerator_powers):]

    # refinement of the relative error itself
    def residual(values):
        numerator, denominator = _evaluate(values, s, numerator_powers, order)
        error = numerator / (denominator * response) - 1
        return np.concatenate([error.real, error.imag])

    x = optimize.least_squares(residual, x, method="lm", xtol=1e-14, ftol=1e-14, gtol=1e-14).x
    numerator, denominator = _evaluate(x, s, numerator_powers, order)
    model = numerator / denominator
    if not np.all(np.isfinite(model)) or np.any(model == 0):
        raise FitError(f"{kind} fit did not converge")

    # back to s in rad/s: coefficient of s^p scales by scale^-p, then make D monic again
    b = np.zeros(order + 1)
    for value, power in zip(x[:len(numerator_powers)], numerator_powers):
        b[order - power] = value / scale**power
    a = np.concatenate([[1.0 / scale**order], x[len(numerator_powers):][::-1] / scale**np.arange(order - 1, -1, -1)])
    b, a = b / a[0], a / a[0]
    b = np.trim_zeros(b, "f") if np.any(b) else np.zeros(1)

    error_db = np.abs(20 * np.log10(np.abs(model / response)))
    error_deg = np.abs(np.degrees(np.angle(model / response)))
    return Fit(control.tf(b, a), float(error_db.max()), float(error_deg.max()))


def coefficients(system):
    """Numerator and denominator of a SISO transfer function as plain lists."""
    numerator = np.atleast_1d(np.squeeze(system.num[0][0])).astype(float)
    denominator = np.atleast_1d(np.squeeze(system.den[0][0])).astype(float)
    return numerator.tolist(), denominator.tolist()


def resonances(roots):
    """(f0 in Hz, Q) of each complex pair among the roots, and (f, None) of each real one, by f."""
    found = []
    for root in np.atleast_1d(roots):
        if root.imag < 0:
            continue
        frequency = abs(root) / (2 * math.pi)
        if root.imag == 0:
            found.append((frequency, None))
        else:
            found.append((frequency, abs(root) / (-2 * root.real) if root.real else math.inf))
    return sorted(found, key=lambda pair: pair[0])


def notch_frequency(zeros):
    """Frequency (Hz) of the zero pair nearest the j-omega axis."""
    zeros = [zero for zero in np.atleast_1d(zeros) if zero.imag > 0]
    if not zeros:
        raise FitError("no complex zero pair")
    nearest = min(zeros, key=lambda zero: abs(zero.real) / abs(zero))
    return abs(nearest) / (2 * math.pi)
