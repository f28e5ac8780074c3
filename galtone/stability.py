"""Phase margin of a broken feedback loop from its complex loop gain."""

import numpy as np

# Beyond this the loop was broken with the wrong sign (positive feedback at low frequency); a margin
# read from it would be off by 180 degrees.
LOW_FREQUENCY_PHASE_LIMIT = 135.0


def phase_margin(freq, loop_gain_complex):
    """180 + phase of T at the first frequency where |T| falls through 1, in degrees.

    T is the loop gain as broken, positive at low frequency for negative feedback. The crossing is
    interpolated in log frequency and the phase is unwrapped from the lowest frequency.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop_gain_complex, dtype=complex)
    if freq.ndim != 1 or loop.shape != freq.shape:
        raise ValueError(f"freq and loop gain must be 1-D arrays of one length: {freq.shape}, {loop.shape}")
    if freq.size < 2:
        raise ValueError("loop gain holds fewer than 2 frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise ValueError("loop gain holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies are not positive and increasing")

    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError(f"|T| = {magnitude[0]:.4g} at the lowest frequency {freq[0]:.4g} Hz: no gain to cross")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > LOW_FREQUENCY_PHASE_LIMIT:
        raise ValueError(f"phase {phase[0]:.1f} deg at the lowest frequency: positive feedback or inverted T")

    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise ValueError(f"|T| never falls to 1 up to {freq[-1]:.4g} Hz")
    k = below[0]
    if np.any(np.abs(np.diff(phase[: k + 1])) > 90):
        raise ValueError("phase steps over 90 deg between points below crossover: frequency grid too coarse")

    # log|T| and phase are taken as linear in log f between the two points around the crossing.
    log_magnitude = np.log(magnitude[k - 1 : k + 1])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180.0 + crossing_phase


def lowest_margin(loops):
    """Smallest phase margin over loops given as name -> (freq, loop gain), and its name."""
    if not loops:
        raise ValueError("no loop given")
    margins = {name: phase_margin(freq, loop) for name, (freq, loop) in loops.items()}
    name = min(margins, key=margins.get)
    return margins[name], name
