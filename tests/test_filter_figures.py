import numpy as np
import pytest

from benches.filter import figures


def response(frequency, stop_peak_db, stop_at, tilt_db):
    """0 dB at 100 kHz, a linear tilt in log f across the passband, one stopband peak."""
    gain = tilt_db * np.log10(frequency / 100e3) / np.log10(140 / 60)
    gain = np.where(frequency > 200e3, -90.0, gain)
    gain[np.argmin(abs(frequency - stop_at))] = stop_peak_db
    return gain


def test_known_rejection_and_spread():
    frequency = np.geomspace(10e3, 10e6, 601)
    rejection, spread = figures(frequency, response(frequency, -43.0, 1.5e6, 2.0))
    assert rejection == pytest.approx(43.0, abs=0.01)
    assert spread == pytest.approx(2.0, abs=0.02)


def test_peak_outside_the_stopband_is_ignored():
    frequency = np.geomspace(10e3, 10e6, 601)
    rejection, _ = figures(frequency, response(frequency, -20.0, 5e6, 0.0))
    assert rejection == pytest.approx(90.0, abs=0.01)


def test_sign_of_the_tilt_does_not_matter():
    frequency = np.geomspace(10e3, 10e6, 601)
    assert figures(frequency, response(frequency, -50, 400e3, 1.5))[1] == pytest.approx(
        figures(frequency, response(frequency, -50, 400e3, -1.5))[1])


def test_sweep_that_stops_short_fails():
    frequency = np.geomspace(10e3, 1e6, 201)
    with pytest.raises(ValueError):
        figures(frequency, np.zeros_like(frequency))
