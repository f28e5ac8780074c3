import pytest

from galtone.trim import choose_code, end_margin, format_code


def monotone(centre):
    """Gain slope of 0.5 dB a code between the band edges, balanced at a fractional code."""
    return {code: (-3 + 0.25 * (code - centre), -3 - 0.25 * (code - centre)) for code in range(32)}


def test_monotone_set():
    assert choose_code(monotone(11.3)) == (11, False)


def test_reverse_order():
    gains = monotone(11.3)
    assert choose_code(dict(reversed(list(gains.items())))) == (11, False)


def test_next_code_when_balance_moves():
    assert choose_code(monotone(11.7)).code == 12


@pytest.mark.parametrize("centre, code", [(35.0, 31), (-4.0, 0)])
def test_end_code(centre, code):
    assert choose_code(monotone(centre)) == (code, True)


def test_tie_goes_to_mid_code():
    gains = {14: (-3.0, -2.0), 17: (-3.0, -4.0), 20: (-3.0, -6.0)}
    assert choose_code(gains).code == 17
    assert choose_code(dict(reversed(list(gains.items())))).code == 17


def test_tie_across_mid_code_goes_lower():
    gains = {15: (-3.0, -2.5), 17: (-3.0, -3.5), 2: (-3.0, -1.0)}
    assert choose_code(gains).code == 15
    assert choose_code(dict(reversed(list(gains.items())))).code == 15


def test_sparse_codes():
    assert choose_code({0: (1.0, -1.0), 8: (0.2, -0.1), 24: (-0.5, 0.5)}) == (8, False)


@pytest.mark.parametrize(
    "gains",
    [
        {},
        {3: (0.0, 0.0), 4: (0.0, 0.1)},
        {3: (0.0, 0.0), 4: (0.0, 0.1), 32: (0.0, 0.0)},
        {3: (0.0, 0.0), 4: (0.0, 0.1), -1: (0.0, 0.0)},
        {3: (0.0, 0.0), 4: (0.0, 0.1), "5": (0.0, 0.0)},
        {3: (0.0, 0.0), 4: (0.0, 0.1), 5: (0.0, float("nan"))},
        {3: (0.0, 0.0), 4: (0.0, 0.1), 5: (0.0,)},
        {3: (0.0, 0.0), 4: (0.0, 0.1), 5: (0.0, 1.0, 2.0)},
        {3: (0.0, 0.0), 4: (0.0, 0.1), 5: "gain"},
    ],
)
def test_garbled_input_raises(gains):
    with pytest.raises(ValueError):
        choose_code(gains)


def test_format_code():
    assert format_code(16) == "10000"
    assert format_code(11) == "01011"
    assert format_code(0) == "00000"
    assert format_code(31) == "11111"
    for bad in (32, -1, 1.0, True):
        with pytest.raises(ValueError):
            format_code(bad)


@pytest.mark.parametrize("code, margin", [(0, 0), (2, 2), (14, 14), (16, 15), (29, 2), (31, 0)])
def test_end_margin(code, margin):
    assert end_margin(code) == margin


@pytest.mark.parametrize("code", [-1, 32, 2.0, True, "5", None])
def test_end_margin_refuses_a_non_code(code):
    with pytest.raises(ValueError):
        end_margin(code)
