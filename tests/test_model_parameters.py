import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import notch
from galtone.wave import WaveformError
from model import blocks
from model.fit import FitError
from model.parameters import ParameterError, build, check, load, save


def test_round_trip(example, tmp_path):
    save(example, tmp_path / "model.json")
    assert load(tmp_path / "model.json") == example


def test_missing_file_says_what_to_run(tmp_path):
    with pytest.raises(ParameterError, match="run the model bench"):
        load(tmp_path / "absent.json")


def test_truncated_file_fails(example, tmp_path):
    path = tmp_path / "model.json"
    save(example, path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(ParameterError, match="not JSON"):
        load(path)


@pytest.mark.parametrize("damage, message", [
    (lambda p: p["sections"]["n1"].pop("response"), r"sections\.n1\.response is missing"),
    (lambda p: p.pop("comparator"), r"parameters\.comparator is missing"),
    (lambda p: p["limiter"].update(gain=math.nan), r"limiter\.gain is nan"),
    (lambda p: p["preamp"].update(noise=-9e-9), r"preamp\.noise is -9e-09, not positive"),
    (lambda p: p["preamp"].update(linear_range="40m"), r"preamp\.linear_range is '40m', not a number"),
    (lambda p: p["sections"]["bp2"]["response"]["denominator"].__setitem__(1, -1e5), "right half-plane"),
    (lambda p: p["sections"]["lp"]["response"].update(numerator=[]), "not a list of coefficients"),
    (lambda p: p["sections"].pop("n2"), "sections are"),
    (lambda p: p["comparator"].update(rising=-0.05, falling=0.05), "not a window"),
    (lambda p: p["sections"]["bp1"].update(input_ota="galtone_opamp"), "not an OTA kind"),
    (lambda p: p["limiter"].update(stages=0), r"limiter\.stages"),
])
def test_garbled_parameters_fail_by_name(example, tmp_path, damage, message):
    damage(example)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(example))
    with pytest.raises(ParameterError, match=message):
        load(path)


# BUILT FROM BLOCK RESULTS

FREQUENCY = np.logspace(3, 7, 161)


def evaluate(response):
    s = 2j * math.pi * FREQUENCY
    return np.polyval(response["numerator"], s) / np.polyval(response["denominator"], s)


def raw_results(example):
    """Block results as the runs would give them for the example's stages."""
    sections = example["sections"]
    load_pair = evaluate(notch(140e3, 2.0, wp=2 * math.pi * 180e3))
    pre = evaluate(example["preamp"]["response"])
    n2 = evaluate(sections["n2"]["response"])
    stage = evaluate(example["limiter"]["response"])
    vin = np.linspace(-0.3, 0.3, 301)
    return {
        "code": 16,
        "frequency": FREQUENCY,
        "responses": {
            "pre": pre,
            "front": pre * evaluate(example["coupling"]["response"]),
            "bp1_out": evaluate(sections["bp1"]["response"]),
            "bp2_out": evaluate(sections["bp2"]["response"]),
            # the sections that drive a notch carry its load's pole-zero pair
            "lp_out": evaluate(sections["lp"]["response"]) * load_pair,
            "n1_out": evaluate(sections["n1"]["response"]) * load_pair,
            "n2_out": n2,
            "fil_to_lim": n2 * evaluate(example["limiter"]["first_coupling"]),
            "stage_out": stage,
            "stage_next": stage * evaluate(example["limiter"]["coupling"]),
        },
        "noise": {"front": 9e-9, "bp1": 90e-9, "bp2": 120e-9, "lp": 250e-9, "n1": 170e-9, "n2": 150e-9,
                  "stage": 48e-9},
        "ota_linear_range": example["ota_linear_range"],
        "preamp_sweep": (vin / 5, 1.2 * np.tanh(vin * 20 / 1.2 / 5)),
        "stage_sweep": (vin, 0.4 * np.tanh(vin * 4.28 / 0.4)),
        "trip": (0.045, -0.046),
    }


CORNER = SimpleNamespace(name="tt", vdd=1.8, temp=27.0)


def test_build_recovers_the_stages(example):
    parameters = check(build(raw_results(example), CORNER))
    assert parameters["sections"]["lp"]["kind"] == "lowpass_into_notch"
    assert parameters["sections"]["n1"]["kind"] == "notch_into_notch"
    for name in ("bp1", "bp2", "n2"):
        built = parameters["sections"][name]["response"]
        assert built["denominator"] == pytest.approx(example["sections"][name]["response"]["denominator"], rel=1e-6)
    assert parameters["preamp"]["dc_gain"] == pytest.approx(20.0, rel=1e-3)
    assert parameters["limiter"]["gain"] == pytest.approx(4.28, rel=1e-3)
    assert parameters["limiter"]["limit"] == pytest.approx(0.4 * math.tanh(0.3 * 4.28 / 0.4), rel=1e-9)
    assert parameters["limiter"]["stages"] == 4


def test_build_fails_on_a_garbled_response(example):
    raw = raw_results(example)
    raw["responses"]["bp2_out"][60] = np.nan
    with pytest.raises(FitError, match="NaN"):
        build(raw, CORNER)


def test_build_fails_when_a_response_is_missing(example):
    raw = raw_results(example)
    del raw["responses"]["n1_out"]
    with pytest.raises(KeyError):
        build(raw, CORNER)


def test_build_fails_when_a_section_does_not_fit(example):
    raw = raw_results(example)
    raw["responses"]["bp1_out"] = raw["responses"]["bp1_out"] * evaluate(notch(90e3, 3.0, wp=2 * math.pi * 70e3))
    with pytest.raises(ParameterError, match="bp1: bandpass fit misses"):
        build(raw, CORNER)


# BLOCK READERS

def test_transfer_of_a_tanh():
    vin = np.linspace(-0.3, 0.3, 601)
    gain, reach, level = blocks.transfer(vin, 0.4 * np.tanh(vin * 4.0 / 0.4))
    assert gain == pytest.approx(4.0, rel=1e-4)
    assert reach == pytest.approx(math.acosh(1 / math.sqrt(0.9)) * 0.1, rel=1e-3)
    assert level == pytest.approx(0.4 * math.tanh(3.0))


def test_inverted_transfer_fails():
    vin = np.linspace(-0.3, 0.3, 601)
    with pytest.raises(blocks.BlockError):
        blocks.transfer(vin, -np.tanh(vin))


def triangle(rising, falling, vdd=1.8, stop=200e-6, points=20001):
    """An ideal hysteresis comparator on a +-80 mV triangle, up then down."""
    time = np.linspace(0, stop, points)
    vin = 0.08 * (1 - 2 * np.abs(2 * time / stop - 1))
    out = np.zeros_like(vin)
    high = False
    for index, value in enumerate(vin):
        high = value >= rising if not high else value > falling
        out[index] = vdd * high
    return time, vin, out


def test_trip_points_of_a_known_window():
    rising, falling = blocks.trip_points(*triangle(0.045, -0.046), 1.8)
    assert rising == pytest.approx(0.045, abs=2e-5)
    assert falling == pytest.approx(-0.046, abs=2e-5)


def test_comparator_that_never_switches_fails():
    time, vin, out = triangle(0.045, -0.046)
    with pytest.raises(blocks.BlockError, match="never rises"):
        blocks.trip_points(time, vin, np.zeros_like(out), 1.8)


def test_comparator_that_switches_on_one_slope_fails():
    time, vin, out = triangle(0.045, -0.046)
    out[time > 80e-6] = 0.0  # falls again before the triangle turns
    with pytest.raises(blocks.BlockError, match="not once on each slope"):
        blocks.trip_points(time, vin, out, 1.8)


def write_wrdata_complex(path, frequency, vectors):
    names = [name for name in vectors for _ in (0, 1)]
    lines = ["".join(f" {name:<15s}" for name in ["frequency", *names])]
    for index, f in enumerate(frequency):
        values = [f]
        for data in vectors.values():
            values += [data[index].real, data[index].imag]
        lines.append("".join(f" {value: .10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def test_noise_run_that_printed_nothing_fails(tmp_path):
    write_wrdata_complex(tmp_path / "lp_ac.txt", FREQUENCY[:5], {"lp_out": np.ones(5, complex)})
    log = "noise_lp = \nError: no data saved for Noise analysis\n"
    with pytest.raises(blocks.BlockError, match="printed nothing for lp"):
        blocks.read_small_signal(tmp_path, "lp", ["lp_out"], ["lp"], log)


def test_small_signal_results_are_read(tmp_path):
    response = np.linspace(1, 2, 5) * (1 + 1j)
    write_wrdata_complex(tmp_path / "lp_ac.txt", FREQUENCY[:5], {"lp_out": response})
    frequency, responses, noise = blocks.read_small_signal(tmp_path, "lp", ["lp_out"], ["lp"], "noise_lp = 2.5E-07\n")
    assert frequency == pytest.approx(FREQUENCY[:5])
    assert responses["lp_out"] == pytest.approx(response)
    assert noise == {"lp": 2.5e-7}


def test_missing_ac_vector_fails(tmp_path):
    write_wrdata_complex(tmp_path / "lp_ac.txt", FREQUENCY[:5], {"lp_out": np.ones(5, complex)})
    with pytest.raises(WaveformError, match="no column 'n1_out'"):
        blocks.read_small_signal(tmp_path, "lp", ["n1_out"], [], "")


def test_section_kinds_follow_the_filter():
    cells, couple, limiter_couple = blocks.filter_instances()
    assert [cells[name][0] for name in blocks.SECTIONS] == [
        "galtone_bp1", "galtone_bp2", "galtone_lp", "galtone_notch1", "galtone_notch2"]
    assert blocks.section_kinds(cells) == {"bp1": "bandpass", "bp2": "bandpass", "lp": "lowpass_into_notch",
                                           "n1": "notch_into_notch", "n2": "notch"}
    assert limiter_couple == ("galtone_couple", "side=31.2")
    assert blocks.limiter_stages() == 4


def test_unknown_section_cell_fails():
    cells = {name: ("galtone_bp1", "") for name in blocks.SECTIONS}
    cells["lp"] = ("galtone_allpass", "")
    with pytest.raises(blocks.BlockError, match="galtone_allpass"):
        blocks.section_kinds(cells)


# THE CODE OF THE BLOCK RUNS

@pytest.mark.parametrize("code, levels", [(16, "vdd 0 0 0 0"), (14, "0 vdd vdd vdd 0"), (31, "vdd vdd vdd vdd vdd"),
                                          (0, "0 0 0 0 0")])
def test_block_runs_hold_the_code(code, levels):
    lines = blocks.bias_lines(code).splitlines()
    drives = [line.split()[1] for bit in (4, 3, 2, 1, 0) for line in lines if line.startswith(f"Rc{bit} ")]
    assert " ".join(drives) == levels


def test_model_bench_takes_its_code_from_signoff():
    from model.bench import run_code
    assert run_code({}) == 16
    assert run_code({"SIGNOFF_CODE": "14.0"}) == 14
    for value in ("14.5", "32", "-1", "ten"):
        with pytest.raises(ParameterError, match="SIGNOFF_CODE"):
            run_code({"SIGNOFF_CODE": value})


def test_parameters_name_their_code(example, tmp_path):
    parameters = check(build(raw_results(example), CORNER))
    assert parameters["code"] == 16
    for code in (None, 32, 14.0, True):
        damaged = {**example, "code": code}
        if code is None:
            del damaged["code"]
        with pytest.raises(ParameterError, match="code"):
            check(damaged)
