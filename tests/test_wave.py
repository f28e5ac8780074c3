import math
from pathlib import Path

import numpy as np
import pytest

from galtone.wave import WaveformError, peak, read_figures, read_wrdata, read_wrdata_complex

CASES = Path(__file__).parent / "cases"

# Values of tests/cases/wrdata_format.sp
R1 = R2 = 1e3
C1 = C2 = 1e-9


def ladder(frequency):
    s = 2j * math.pi * frequency
    mid = 1 / (1 + s * R1 * C1 + R1 / (R2 + 1 / (s * C2)))
    return mid, mid / (1 + s * R2 * C2)


def test_tran_columns():
    data = read_wrdata(CASES / "wrdata_tran.txt", ["v(in)", "v(mid)", "v(in) - v(mid)"])
    assert list(data) == ["time", "v(in)", "v(mid)", "v(in) - v(mid)"]
    assert len(data["time"]) == 65
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(5e-6)
    np.testing.assert_allclose(data["v(in) - v(mid)"], data["v(in)"] - data["v(mid)"], atol=1e-8)

    ramp = data["time"] <= 1e-6
    np.testing.assert_allclose(data["v(in)"][ramp], 1.8 * data["time"][ramp] / 1e-6, rtol=1e-7, atol=1e-12)
    assert np.all(data["v(in)"][~ramp] == 1.8)


def test_long_name_and_case():
    data = read_wrdata(CASES / "wrdata_tran.txt", ["V(OUT_OF_A_RATHER_LONG_NODE)"])
    late = data["V(OUT_OF_A_RATHER_LONG_NODE)"][-1]
    assert 0.5 < late < 1.8


def test_all_columns():
    data = read_wrdata(CASES / "wrdata_tran.txt")
    assert list(data) == ["time", "v(in)", "v(mid)", "v(in) - v(mid)", "v(out_of_a_rather_long_node)"]


def test_ac_complex():
    data = read_wrdata_complex(CASES / "wrdata_ac.txt", ["v(mid)", "v(out_of_a_rather_long_node)"])
    frequency = data["frequency"]
    assert frequency[0] == 1e4 and frequency[-1] == 1e7 and len(frequency) == 7
    mid, out = ladder(frequency)
    np.testing.assert_allclose(data["v(mid)"], mid, rtol=1e-6)
    np.testing.assert_allclose(data["v(out_of_a_rather_long_node)"], out, rtol=1e-5)


def test_complex_file_read_as_real_raises():
    with pytest.raises(WaveformError, match="read_wrdata_complex"):
        read_wrdata(CASES / "wrdata_ac.txt", ["v(mid)"])


def test_real_file_read_as_complex_raises():
    with pytest.raises(WaveformError, match="pairs"):
        read_wrdata_complex(CASES / "wrdata_tran.txt")


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


HEADER = " time            v(a)            v(b)           \n"


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_empty_file_raises(tmp_path):
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(write(tmp_path, ""), ["v(a)"])


def test_header_only_raises(tmp_path):
    with pytest.raises(WaveformError, match="no data"):
        read_wrdata(write(tmp_path, HEADER), ["v(a)"])


def test_missing_column_raises(tmp_path):
    path = write(tmp_path, HEADER + " 0.0e+00  1.0e+00  2.0e+00 \n")
    with pytest.raises(WaveformError, match="no column 'v\\(c\\)'"):
        read_wrdata(path, ["v(c)"])


def test_short_row_raises(tmp_path):
    path = write(tmp_path, HEADER + " 0.0e+00  1.0e+00  2.0e+00 \n 1.0e-09  1.0e+00 \n")
    with pytest.raises(WaveformError, match="2 columns"):
        read_wrdata(path, ["v(a)"])


def test_non_numeric_line_raises(tmp_path):
    path = write(tmp_path, HEADER + " 0.0e+00  1.0e+00  2.0e+00 \n 1.0e-09  1.0e+00  oops \n")
    with pytest.raises(WaveformError, match="non-numeric"):
        read_wrdata(path, ["v(a)"])


def test_repeated_header_raises(tmp_path):
    row = " 0.0e+00  1.0e+00  2.0e+00 \n"
    with pytest.raises(WaveformError, match="non-numeric"):
        read_wrdata(write(tmp_path, HEADER + row + HEADER + row), ["v(a)"])


@pytest.mark.parametrize("token", ["nan", "-nan", "inf"])
def test_non_finite_raises(tmp_path, token):
    path = write(tmp_path, HEADER + " 0.0e+00  1.0e+00  2.0e+00 \n 1.0e-09  1.0e+00  " + token + " \n")
    with pytest.raises(WaveformError, match="non-finite"):
        read_wrdata(path, ["v(a)"])


def test_blank_line_inside_raises(tmp_path):
    path = write(tmp_path, HEADER + " 0.0e+00  1.0e+00  2.0e+00 \n\n 1.0e-09  1.0e+00  2.0e+00 \n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(a)"])


def test_figures():
    text = (
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "gain_db             =  2.341200e+01\n"
        "delay               =  1.500000e-09 targ=  2.500000e-09 trig=  1.000000e-09\n"
        "edge_errors = 0\n"
        "No. of Data Rows : 201\n"
        "note = see log\n"
    )
    assert read_figures(text) == {"gain_db": 23.412, "delay": 1.5e-9, "edge_errors": 0.0}


def test_figure_repeated_with_other_value_raises():
    with pytest.raises(WaveformError, match="twice"):
        read_figures("gain = 1.0\ngain = 2.0\n")


def test_figure_nan_raises():
    with pytest.raises(WaveformError, match="nan"):
        read_figures("gain = nan\n")


def test_file_without_names_raises(tmp_path):
    path = write(tmp_path, " 0.00000000e+00  1.00000000e+00 \n 1.00000000e-09  1.00000000e+00 \n")
    with pytest.raises(WaveformError, match="wr_vecnames"):
        read_wrdata(path)


@pytest.mark.parametrize("step, error", [(50e-9, 1e-5), (100e-9, 1e-4), (200e-9, 1e-3)])
def test_peak_between_two_points(step, error):
    # a 300 kHz tone whose crest falls midway between two points reads low by 1 - cos(pi f dt)
    crest = 1.0e-6
    time = crest + step * (np.arange(-3, 3) + 0.5)
    tone = 0.05 * np.cos(2 * np.pi * 3e5 * (time - crest))
    assert np.abs(tone).max() == pytest.approx(0.05 * np.cos(np.pi * 3e5 * step))
    assert peak(time, tone) == pytest.approx(0.05, rel=error)


@pytest.mark.parametrize("step", [50e-9, 100e-9, 200e-9])
def test_peak_of_two_tones_on_an_uneven_grid(step):
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.5, 1.0, int(20e-6 / (0.75 * step))) * step)
    tone = lambda t: 0.02 * np.sin(2 * np.pi * 1e5 * t) + 0.05 * np.sin(2 * np.pi * 3e5 * t + 1.0)
    fine = np.abs(tone(np.arange(0, time[-1], 1e-9))).max()
    assert np.abs(tone(time)).max() <= peak(time, tone(time)) == pytest.approx(fine, rel=2e-4)


def test_peak_is_never_below_the_largest_point():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert peak(time, [0.0, 1.0, 3.0, 5.0]) == 5.0
    assert peak(time, [1.0, -4.0, 1.0, 0.0]) == 4.0
    assert peak(time, [0.0, 2.0, 2.0, 0.0]) == pytest.approx(2.25)


def test_peak_refuses_mismatched_lengths():
    with pytest.raises(WaveformError):
        peak([0.0, 1.0], [1.0])
