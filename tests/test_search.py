from pathlib import Path
import subprocess

import pytest

from galtone.ngspice import bit_level, code_sources
import galtone.search
from galtone.search import check, deck_key, parse, search, search_control, shared_run
from galtone.trim import TrimResult

# A tank whose capacitance the code scales through a Miller source, 1 + code/32, so that code 16
# puts its centre at 91.7 kHz, where the gains at 60 and 140 kHz meet; R1's temperature coefficient
# makes the gains differ between 27 C and the deck's own 70 C.
TANK = """search test tank
.param vdd=1.8
.param code=16
.temp 70
{codes}
Vin in 0 dc 0 ac 1
R1 in out 1k tc1=0.01
L1 out 0 1m
C1 out miller 2.01n
Bm miller 0 V = -v(out)*(v(cap0) + 2*v(cap1) + 4*v(cap2) + 8*v(cap3) + 16*v(cap4))/(32*{{vdd}})
"""
PROBES = (("v(in)", "0"), ("v(out)", "0"))


def reset_control(temperature):
    """The search as alterparam and reset of every code, which re-builds the circuit each time."""
    return f"""
.control
foreach code_value {' '.join(map(str, range(32)))}
  alterparam code = $code_value
  reset
  option temp={temperature}
  ac lin 3 60k 140k
  let edge_gain = db(v(out) - 0) - db(v(in) - 0)
  let low_gain = edge_gain[0]
  let high_gain = edge_gain[2]
  echo "trim_gain $code_value $&low_gain $&high_gain"
end
.endc
"""


def ngspice(deck, folder):
    (folder / "deck.sp").write_text(deck + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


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


def test_search_sets_the_trim_temperature_once_and_never_resets():
    control = search_control(("v(a)", "v(b)"), ("v(c)", "v(d)"))
    lines = [line.strip() for line in control.splitlines()]
    loop = lines.index("foreach code_value " + " ".join(map(str, range(32))))
    assert "option temp=27" in lines[:loop]
    assert not any(line.startswith(("reset", "alterparam", "option")) for line in lines[loop:])


@pytest.mark.parametrize("code", [0, 11, 16, 31])
def test_alters_follow_the_bits_of_the_sources(code):
    lines = [line.strip() for line in search_control(("a", "b"), ("c", "d")).splitlines()]
    for bit in range(5):
        alter = next(line for line in lines if line.startswith(f"alter vcap{bit} dc = trim_vdd*("))
        source = bit_level("code", bit, ramp=False)[len("dc {vdd*"):-1]
        assert alter[len(f"alter vcap{bit} dc = trim_vdd*"):] == source.replace("code", "trim_code")
        value = eval(source, {"floor": lambda x: int(x // 1), "code": code})
        assert value == (code >> bit) & 1


def log_of_levels(supply="1.8", temperature="27.000000", levels=None, analyses=32):
    lines = [f"trim_supply {supply}"]
    for code in range(32):
        found = (levels or {}).get(code, [float(supply) * ((code >> bit) & 1) for bit in range(5)])
        lines.append(f"trim_levels {code} " + " ".join(f"{level:g}" for level in found))
    lines += [f"Doing analysis at TEMP = {temperature} and TNOM = 27.000000"] * analyses
    return "\n".join(lines)


def test_check_takes_a_whole_search():
    check(log_of_levels())


@pytest.mark.parametrize("log, message", [
    (log_of_levels(levels={5: [1.8, 0, 0, 0, 0]}), "code 5"),
    (log_of_levels(temperature="70.000000"), "70.0"),
    (log_of_levels(analyses=31), "31 analyses"),
    (log_of_levels().replace("trim_supply 1.8\n", ""), "supplies"),
    ("\n".join(line for line in log_of_levels().splitlines() if not line.startswith("trim_levels 31 ")),
     "code 31"),
])
def test_check_refuses_a_search_that_did_not_set_its_codes(log, message):
    with pytest.raises(ValueError, match=message):
        check(log)


def test_search_refuses_ramped_or_missing_code_sources(tmp_path):
    for circuit in (TANK.format(codes=code_sources("cap", "code", 5, ramp=True)), TANK.format(codes="")):
        with pytest.raises(ValueError, match="static code sources"):
            search(circuit, *PROBES, tmp_path, shared=tmp_path / "shared")
    assert not (tmp_path / "trim.sp").exists()


def test_alter_search_prints_the_gains_of_the_reset_search(tmp_path):
    """ngspice must be on the path: without it this fails, as the benches would."""
    circuit = TANK.format(codes=code_sources("cap", "code", 5))
    altered = ngspice(circuit + search_control(*PROBES), tmp_path)
    check(altered)
    gains = parse(altered)
    assert gains == parse(ngspice(circuit + reset_control(27), tmp_path))
    # the deck's own 70 C moves the gains, so equality above shows the search ran at 27 C
    assert gains != parse(ngspice(circuit + reset_control(70), tmp_path))
    assert search(circuit, *PROBES, tmp_path, shared=tmp_path / "shared") == TrimResult(16, False)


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


# A whole search's log, as check() and parse() take it.
SEARCH_LOG = log_of_levels() + "\n" + log_of({code: (-1.0 - code, -40.0 + code) for code in range(32)})


def runs_counted(monkeypatch, log=SEARCH_LOG):
    """Replaces ngspice by a counter that returns a fixed log."""
    decks = []

    def fake_run(deck, folder, stem):
        decks.append(deck)
        (Path(folder) / f"{stem}.log").write_text(log)
        return log
    monkeypatch.setattr(galtone.search, "run", fake_run)
    return decks


def two_runs(tmp_path, header_a, header_b, title_b="Galtone blocker bench"):
    """Folders of two runs whose decks include their own header and the same cells."""
    folders = []
    for name, header, title in (("a", header_a, "Galtone sens bench"), ("b", header_b, title_b)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(f"* The cells of bench {name}\n.subckt cell a b\nR1 a b 1k\n.ends\n")
        folders.append((folder, f"{title}\n.include header.spice\n.include cells.spice\nX1 in 0 cell\n.end\n"))
    return folders


def test_a_repeated_search_runs_once(tmp_path, monkeypatch):
    decks = runs_counted(monkeypatch)
    (a, deck_a), (b, deck_b) = two_runs(tmp_path, "* tt temp=0\n.option seed=1\n.temp 0\n",
                                        "* tt temp=70\n.option seed=1\n.temp 70\n")
    assert deck_key(deck_a, a) == deck_key(deck_b, b)
    assert shared_run(deck_a, a, "trim", tmp_path / "shared") == SEARCH_LOG
    assert shared_run(deck_b, b, "trim", tmp_path / "shared") == SEARCH_LOG
    assert len(decks) == 1
    assert (b / "trim.log").read_text() == SEARCH_LOG
    assert str(a.resolve()) in (b / "trim.shared").read_text()


@pytest.mark.parametrize("header_b", [".option seed=2\n.temp 27\n", ".option seed=1\n.param MC_MM_SWITCH=1\n"])
def test_another_sample_or_corner_searches_again(tmp_path, monkeypatch, header_b):
    decks = runs_counted(monkeypatch)
    (a, deck_a), (b, deck_b) = two_runs(tmp_path, ".option seed=1\n.temp 27\n", header_b)
    assert deck_key(deck_a, a) != deck_key(deck_b, b)
    shared_run(deck_a, a, "trim", tmp_path / "shared")
    shared_run(deck_b, b, "trim", tmp_path / "shared")
    assert len(decks) == 2
    assert not (b / "trim.shared").exists()


def test_a_search_that_fails_its_check_is_not_kept(tmp_path, monkeypatch):
    decks = runs_counted(monkeypatch, log=SEARCH_LOG.replace("TEMP = 27.000000", "TEMP = 70.000000"))
    (a, deck_a), (b, deck_b) = two_runs(tmp_path, ".temp 27\n", ".temp 27\n")
    for folder, deck in ((a, deck_a), (b, deck_b)):
        with pytest.raises(ValueError, match="70.0"):
            shared_run(deck, folder, "trim", tmp_path / "shared")
    assert len(decks) == 2
    assert not list((tmp_path / "shared").glob("*.log"))


def test_a_missing_include_is_refused(tmp_path, monkeypatch):
    decks = runs_counted(monkeypatch)
    with pytest.raises(ValueError, match="does not exist"):
        shared_run("title\n.include nothing.spice\n.end\n", tmp_path, "trim", tmp_path / "shared")
    assert not decks


def test_search_at_the_runs_own_temperature(tmp_path):
    """The tune bench's reference: the same search at 70 C gives the gains of the reset search there."""
    circuit = TANK.format(codes=code_sources("cap", "code", 5))
    altered = ngspice(circuit + search_control(*PROBES, temperature=70), tmp_path)
    check(altered, temperature=70)
    assert parse(altered) == parse(ngspice(circuit + reset_control(70), tmp_path))
    with pytest.raises(ValueError, match="27"):
        check(altered)
    # the two temperatures are two searches, never one shared log
    search(circuit, *PROBES, tmp_path, shared=tmp_path / "shared", temperature=70)
    search(circuit, *PROBES, tmp_path, shared=tmp_path / "shared")
    assert len(list((tmp_path / "shared").glob("*.log"))) == 2
