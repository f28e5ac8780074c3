import json
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import ber, blocker_table, tune
from model.parameters import save
from model.tune import TuneError

WINDOW = 128 * 50e-9
UNIT, FIXED, A, VT = 60e-15, 0.64 / 0.024, 4.0, 0.02


def replica(threshold, **changes):
    """A lossless replica whose threshold sits at the given code of the bank: gm T / a = unit (fixed + x)."""
    figures = {"gm": A * UNIT * (FIXED + threshold) / WINDOW, "go": 0.0, "unit": UNIT, "fixed": FIXED, "a": A,
               "vt": VT}
    figures.update(changes)
    return figures


def lossy(threshold, gain=100.0, **changes):
    """A replica with the OTA's DC gain gm / go, its gm set so that its threshold sits at the code."""
    # v(T) = A Vt (1 - exp(-go T / C)) = a Vt on C = unit (fixed + x)
    capacitance = UNIT * (FIXED + threshold)
    go = -capacitance * math.log(1 - A / gain) / WINDOW
    return replica(threshold, gm=gain * go, go=go, **changes)


# KNOWN CODES

def test_threshold_of_known_replicas():
    assert tune.threshold(replica(14.3)) == pytest.approx(14.3, abs=1e-9)
    assert tune.threshold(lossy(14.3)) == pytest.approx(14.3, abs=1e-9)
    assert tune.threshold_capacitance(replica(14.3)) == pytest.approx(UNIT * (FIXED + 14.3), rel=1e-12)


@pytest.mark.parametrize("threshold, code", [
    (14.3, 13),          # trial t is kept while t + 1/2 is under the threshold
    (14.7, 14),
    (31.6, 31),          # top of the bank: every bit kept
    (60.0, 31),
    (31.4, 30),
    (1.6, 1),
    (1.4, 0),            # bottom of the bank: every bit cleared
    (-10.0, 0),
    (12.5 + 1e-6, 12),   # either side of a half-unit boundary
    (12.5 - 1e-6, 11),
])
def test_a_known_replica_gives_a_known_code(threshold, code):
    for figures in (replica(threshold), lossy(threshold), lossy(threshold, gain=60.0)):
        assert tune.search(figures).code == code


@pytest.mark.parametrize("threshold, ideal", [(14.3, 14), (14.7, 15), (12.5 + 1e-6, 13), (12.5 - 1e-6, 12),
                                              (30.6, 31), (60.0, 31), (0.4, 0), (-10.0, 0)])
def test_ideal_loop_lands_on_the_nearest_code(threshold, ideal):
    assert tune.ideal_code(replica(threshold)) == ideal


@pytest.mark.parametrize("threshold, ideal", [(14.3, 14), (14.7, 15), (12.5 + 1e-6, 13), (12.5 - 1e-6, 12),
                                              (30.6, 31), (0.4, 0)])
def test_half_a_unit_under_the_trial_lands_on_the_nearest_code(threshold, ideal):
    # half a unit in each trial returns the code nearest x* - 1; half a unit out, the nearest to x*
    assert tune.search(replica(threshold)).code == max(ideal - 1, 0)
    assert tune.search(replica(threshold, trial=-0.5)).code == ideal


def test_the_search_decides_one_bit_a_trial_from_cap4():
    found = tune.search(replica(14.3))
    assert [trial.code for trial in found.trials] == [16, 8, 12, 14, 13]
    assert [trial.kept for trial in found.trials] == [False, True, True, False, True]
    # each trial's voltage is the window's integral on its bank with half a unit in
    for trial in found.trials:
        expected = VT * (FIXED + 14.3) / (FIXED + trial.code + 0.5) * A
        assert trial.voltage == pytest.approx(expected, rel=1e-12)


def test_the_search_agrees_with_the_threshold():
    rng = np.random.default_rng(5)
    for _ in range(300):
        x = rng.uniform(-3, 35)
        figures = lossy(x, gain=rng.uniform(40, 300), offset=rng.uniform(-4e-3, 4e-3), window=int(rng.integers(0, 32)),
                        trial=rng.choice([0.5, -0.5, 0.0]))
        threshold = tune.threshold(figures)
        expected = min(max(math.ceil(threshold - figures["trial"]) - 1, 0), 31)
        assert tune.search(figures).code == expected


def test_the_window_sets_the_threshold():
    figures = replica(14.3, window=0)
    assert tune.window_clocks(0) == 96 and tune.window_clocks(16) == 128 and tune.window_clocks(31) == 158
    # lossless, C* = gm N Tclk / a
    assert tune.threshold_capacitance(figures) == pytest.approx(UNIT * (FIXED + 14.3) * 96 / 128, rel=1e-12)
    # one step of k moves the target f0 by 2 clocks in N
    step = tune.target_shift_percent(replica(14.3), replica(14.3, window=17))
    assert step == pytest.approx(100 * (128 / 130 - 1), rel=1e-12)
    for k in tune.windows_for(replica(14.3), 20):
        assert tune.search(replica(14.3, window=k)).code == 20
    assert tune.windows_for(replica(14.3), 20)


# THE LOSSY, CHOPPED INTEGRATION

def numerical(figures, capacitance, chop=True):
    """v(T) from the replica's two equations stepped by an ODE solver."""
    gm, go, vt, offset = figures["gm"], figures["go"], figures["vt"], figures["offset"]
    half = tune.window_time(figures) / 2

    def phase(sign):
        return lambda t, v: [(gm * (vt + sign * offset) - go * v[0]) / capacitance]

    v = solve_ivp(phase(1), (0, half), [0.0], rtol=1e-11, atol=1e-15).y[0, -1]
    return solve_ivp(phase(-1 if chop else 1), (half, 2 * half), [v], rtol=1e-11, atol=1e-15).y[0, -1]


@pytest.mark.parametrize("chop", [True, False])
def test_the_closed_form_follows_the_replica_equations(chop):
    figures = tune.check(lossy(14.3, gain=50.0, offset=3e-3))
    for code in (0, 14, 31):
        capacitance = tune.bank(figures, code, 0.5)
        assert tune.integrate(figures, capacitance, chop) == pytest.approx(numerical(figures, capacitance, chop),
                                                                           rel=1e-8)


def test_the_chop_cancels_a_given_offset():
    offset = 2e-3      # 10% of Vt
    capacitance = UNIT * (FIXED + 14)
    # lossless: no trace of the offset
    clean = tune.integrate(replica(14.3), capacitance)
    assert tune.integrate(replica(14.3, offset=offset), capacitance) == pytest.approx(clean, rel=1e-14)
    assert tune.integrate(replica(14.3, offset=offset), capacitance, chop=False) == pytest.approx(1.1 * clean)
    # lossy: the first half's charge decays through the second, which leaves tanh(x/2) of the
    # unchopped offset's share, x = go T / 2C
    figures = tune.check(lossy(14.3, gain=100.0))
    shifted = {**figures, "offset": offset}
    unchopped = tune.integrate(shifted, capacitance, chop=False) - tune.integrate(figures, capacitance, chop=False)
    chopped = tune.integrate(shifted, capacitance) - tune.integrate(figures, capacitance)
    x = figures["go"] * WINDOW / (2 * capacitance)
    assert chopped == pytest.approx(-math.tanh(x / 2) * unchopped, rel=1e-9)
    assert abs(chopped) < 0.011 * abs(unchopped)
    # so the code holds with the offset, where an unchopped one would move it by four
    assert tune.search(shifted).code == tune.search(figures).code


def test_threshold_with_an_offset_meets_the_reference():
    figures = tune.check(lossy(20.2, gain=80.0, offset=-3e-3))
    capacitance = tune.threshold_capacitance(figures)
    assert tune.integrate(figures, capacitance) == pytest.approx(A * VT, rel=1e-12)


def test_no_bank_reaches_a_reference_over_the_gain():
    figures = replica(14.3, go=1e-6, gm=3.5e-6)      # A = 3.5 under a = 4
    assert tune.threshold_capacitance(figures) == 0.0
    assert tune.search(figures).code == 0


def test_lossy_integration_lowers_the_threshold_by_about_a_over_2A():
    figures = tune.check(lossy(14.3, gain=100.0))
    shift = tune.target_shift_percent({**figures, "go": 0.0}, figures)
    # C* = go T / -ln(1 - a/A) against gm T / a lossless: f0 higher by -ln(1 - a/A) / (a/A) - 1
    assert shift == pytest.approx(100 * (-math.log(1 - A / 100) / (A / 100) - 1), rel=1e-9)
    assert shift == pytest.approx(100 * A / 2 / 100, abs=0.1)


# PERCENT OF F0

def test_percent_of_f0():
    # one code is 2.34% of f0 at code 16 and 1.83% at 28, as the plan counts them
    assert tune.step_percent(16, FIXED) == pytest.approx(100 / (FIXED + 16))
    assert tune.step_percent(16, FIXED) == pytest.approx(2.34, abs=0.005)
    assert tune.step_percent(28, FIXED) == pytest.approx(1.83, abs=0.005)
    assert tune.percent_of_f0(14, 14, FIXED) == 0
    # a higher code: more C, lower f0
    assert tune.percent_of_f0(15, 14.3, FIXED) < 0 < tune.percent_of_f0(14, 14.3, FIXED)


def test_figures_of_a_replica():
    values, found = tune.figures(replica(14.3))
    assert (values["window_clocks"], values["tune_code"], values["ideal_code"]) == (128, 13, 14)
    assert values["tune_minus_ideal"] == -1
    assert values["tune_from_threshold_percent"] == pytest.approx(100 * ((FIXED + 14.3) / (FIXED + 13) - 1))
    assert values["lossy_percent"] == 0.0
    assert values["peak_trial_mv"] == pytest.approx(1e3 * max(trial.voltage for trial in found.trials))


def test_command_prints_the_code(tmp_path, capsys):
    path = tmp_path / "replica.json"
    path.write_text(json.dumps(replica(20.2)))
    assert tune.main([str(path), "--code"]) == 0
    assert capsys.readouterr().out == "19\n"
    assert tune.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "trial 10000" in printed and "tune_code = 19" in printed and "ideal_code = 20" in printed


# MISSING AND GARBLED FIGURES

@pytest.mark.parametrize("name", sorted(tune.REQUIRED))
def test_a_missing_figure_fails(name):
    figures = replica(14.3)
    del figures[name]
    with pytest.raises(TuneError, match=rf"replica\.{name} is missing"):
        tune.search(figures)


@pytest.mark.parametrize("name", sorted(tune.REQUIRED) + ["offset", "trial"])
@pytest.mark.parametrize("value, message", [(math.nan, "is nan"), (math.inf, "is inf"), (-math.inf, "is -inf"),
                                            ("1u", "is '1u', not a number"), (None, "is None, not a number"),
                                            (True, "is True, not a number")])
def test_a_non_finite_figure_fails(name, value, message):
    with pytest.raises(TuneError, match=rf"replica\.{name} {message}"):
        tune.search(replica(14.3, **{name: value}))


@pytest.mark.parametrize("changes, message", [
    ({"gm": 0.0}, r"replica\.gm is 0.0, not positive"),
    ({"unit": -60e-15}, r"replica\.unit .* not positive"),
    ({"go": -1e-9}, r"replica\.go .* not at least zero"),
    ({"a": 0}, r"replica\.a is 0.0, not positive"),
    ({"window": 32}, r"replica\.window is 32"),
    ({"window": 16.0}, r"replica\.window is 16.0"),
    ({"window": False}, r"replica\.window is False"),
    ({"offset": 0.02}, "not under vt"),
    ({"gain": 100}, "unknown figures gain"),
])
def test_a_garbled_figure_fails(changes, message):
    with pytest.raises(TuneError, match=message):
        tune.threshold(replica(14.3, **changes))


def test_every_function_checks_its_replica():
    figures = replica(14.3)
    del figures["vt"]
    for function in (tune.threshold, tune.threshold_capacitance, tune.ideal_code, tune.figures,
                     lambda r: tune.integrate(r, 1e-12), lambda r: tune.keeps(r, 3)):
        with pytest.raises(TuneError, match="vt is missing"):
            function(figures)


def test_replica_files(tmp_path):
    with pytest.raises(TuneError, match="does not exist"):
        tune.load(tmp_path / "absent.json")
    path = tmp_path / "replica.json"
    path.write_text('{"gm": 1e-6,')
    with pytest.raises(TuneError, match="not JSON"):
        tune.load(path)
    path.write_text(json.dumps({**replica(14.3), "go": "nan"}))
    with pytest.raises(TuneError, match=r"replica\.json: replica\.go is 'nan'"):
        tune.load(path)
    path.write_text(json.dumps(replica(14.3)))
    assert tune.load(path)["window"] == tune.WINDOW_RESET


# THE CODE A RECORD RUNS WITH

def replica_file(tmp_path, threshold, **changes):
    path = tmp_path / "replica.json"
    path.write_text(json.dumps(replica(threshold, **changes)))
    return str(path)


def test_a_record_runs_with_the_tuned_code(example, tmp_path):
    parameters, words = tune.record_code(example, replica_file(tmp_path, 15.2))
    assert parameters["code"] == 14 and parameters["scaled_from_code"] == 16
    assert words.startswith("cap code 01110 (14), the model's tuning decision on ")
    assert "window k 16, N 128, threshold code 15.20" in words
    assert words.endswith("sections scaled by the bank from block runs at code 16")
    assert parameters["sections"]["bp1"]["response"] != example["sections"]["bp1"]["response"]


def test_a_record_at_its_block_runs_code_is_not_scaled(example, tmp_path):
    parameters, words = tune.record_code(example, replica_file(tmp_path, 17.2))
    assert parameters == {**example, "code": 16}
    assert words.endswith("sections from block runs at code 16")
    parameters, words = tune.record_code(example)
    assert parameters == example
    assert words == "cap code 10000 (16), the model bench's; sections from block runs at code 16"


def test_a_record_far_from_its_block_runs_fails(example, tmp_path):
    with pytest.raises(TuneError, match="run the model bench at that code"):
        tune.record_code(example, replica_file(tmp_path, 6.2))
    with pytest.raises(TuneError, match="not both"):
        tune.record_code(example, replica_file(tmp_path, 15.2), 15)
    with pytest.raises(TuneError, match=r"replica\.a is missing"):
        figures = replica(15.2)
        del figures["a"]
        path = tmp_path / "broken.json"
        path.write_text(json.dumps(figures))
        tune.record_code(example, str(path))


def transistor_logs(folder):
    for bench, frequency in (("blocker", 300), ("blocker_hf", 1100)):
        log = folder / bench / "tt" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"trim_code = 14\nedge_errors = 0\nota_linear_ratio = 0.5\ninterferer_khz = {frequency}\n")


def test_blocker_table_csv_names_its_code(example, tmp_path):
    save(example, tmp_path / "model.json")
    transistor_logs(tmp_path / "spec")
    csv = tmp_path / "table.csv"
    assert blocker_table.main(["--parameters", str(tmp_path / "model.json"), "--transistors", str(tmp_path / "spec"),
                               "--csv", str(csv), "--png", str(tmp_path / "table.png"), "--command", "short case",
                               "--replica", replica_file(tmp_path, 15.2), "--levels", "0", "--offsets", "300"]) == 0
    lines = csv.read_text().splitlines()
    assert lines[0] == "# made by: short case"
    assert lines[1].startswith("# cap code 01110 (14), the model's tuning decision")
    assert "cap code 01110, no noise" in lines[2]
    assert "transistors at their trim code 14" in lines[3]


def test_ber_csv_names_its_code(example, tmp_path, monkeypatch):
    monkeypatch.setattr(ber, "EBN0_DB", [10])
    monkeypatch.setattr(ber, "BLOCK", 100)
    save(example, tmp_path / "model.json")
    csv = tmp_path / "ber.csv"
    assert ber.main(["--parameters", str(tmp_path / "model.json"), "--csv", str(csv),
                     "--png", str(tmp_path / "ber.png"), "--command", "short case", "--bits", "100",
                     "--code", "17"]) == 0
    lines = csv.read_text().splitlines()
    assert lines[1] == "# cap code 10001 (17), given; sections scaled by the bank from block runs at code 16"
