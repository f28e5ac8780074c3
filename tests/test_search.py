import pytest

from galtone.ngspice import bit_level, code_sources
from galtone.search import parse, search_control


def log_of(gains):
    return "\n".join(f"trim_gain {code} {low} {high}" for code, (low, high) in gains.items())


def test_parse_reads_every_code():
    gains = {code: (-3.0 + 0.1 * code, -1.0 - 0.2 * code) for code in range(32)}
    assert parse("noise before\n" + log_of(gains) + "\nafter") == gains


def test_parse_refuses_a_missing_code():
    gains = {code: (0.0, 0.0) for code in range(32) if code != 7}
    with pytest.raises(ValueError, match=r"\[7\]"):
        parse(log_of(gains))


def test_parse_refuses_garbled_numbers():
    gains = {code: (0.0, 0.0) for code in range(32)}
    with pytest.raises(ValueError):
        parse(log_of(gains).replace("trim_gain 5 0.0 0.0", "trim_gain 5 0.0 nope"))


def test_search_runs_at_the_trim_temperature_after_every_reset():
    control = search_control(("v(a)", "v(b)"), ("v(c)", "v(d)"))
    lines = [line.strip() for line in control.splitlines()]
    assert lines[lines.index("reset") + 1] == "option temp=27"
    assert "foreach code_value " + " ".join(map(str, range(32))) in lines


@pytest.mark.parametrize("code, bits", [(16, [0, 0, 0, 0, 1]), (11, [1, 1, 0, 1, 0]), (31, [1] * 5)])
def test_bit_levels_follow_the_code(code, bits):
    for bit, expected in enumerate(bits):
        expression = bit_level("code", bit, ramp=False)[len("dc {vdd*"):-1]
        value = eval(expression, {"floor": lambda x: int(x // 1), "code": code})
        assert value == expected


def test_code_sources_drive_through_1k():
    text = code_sources("cap", "code", 5, ramp=True)
    assert text.count(" 1k") == 5
    assert "pwl(0 0 10u {vdd*" in text
