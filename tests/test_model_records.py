import cmath
import math

import numpy as np
import pytest

from conftest import COUPLING_100K, PREAMP_100K
from model import ber, blocker_table, discriminator


def test_gap_of_a_curve_shifted_from_the_theory():
    ebn0_db = list(range(4, 15))
    shifted = [float(discriminator.theory(10 ** ((value - 1.5) / 10))) for value in ebn0_db]
    assert ber.gap_db(ebn0_db, shifted) == pytest.approx(1.5, abs=0.05)
    assert ber.gap_db(ebn0_db, [float(discriminator.theory(10 ** (v / 10))) for v in ebn0_db]) == pytest.approx(
        0.0, abs=0.05)


def test_no_gap_when_the_curve_never_falls_through():
    assert ber.gap_db([4, 5, 6], [0.2, 0.1, 0.05]) is None
    assert ber.gap_db([4, 5, 6], [0.01, 0.002, 0.0]) is None


def test_interval():
    assert ber.interval(0, 1000) == (0.0, 0.003)
    low, high = ber.interval(100, 10000)
    assert (low, high) == pytest.approx((80.4e-4, 119.6e-4))


class LaggingLink:
    """Returns each block's bits three bits late, with every hundredth bit it returns flipped."""

    def __init__(self):
        self.queue = np.empty(0, dtype=np.int64)
        self.returned = 0

    def __call__(self, bits):
        self.queue = np.concatenate([self.queue, bits])
        count = max(self.queue.size - 3, 0) - self.returned
        got = self.queue[self.returned:self.returned + count].copy()
        index = self.returned + np.arange(count)
        got[index % 100 == 99] ^= 1
        self.returned += count
        return got


def test_errors_are_counted_on_the_right_bits(monkeypatch):
    monkeypatch.setattr(ber, "BLOCK", 1000)
    errors = ber.count_errors(LaggingLink(), np.random.default_rng(1), 5000)
    # bits 40 to 5039 are counted; 99, 199, ... 4999 of them are flipped
    assert errors == len(range(99, 5040, 100))


def test_link_without_receiver_decodes_a_clean_signal():
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 500)
    link = ber.Link(None, 0, 1e-3, 0.0, rng)
    assert list(link(bits)) == list(bits)


def test_link_delay_drops_samples_before_the_first_bit():
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 500)
    link = ber.Link(None, ber.SAMPLES_PER_BIT, 1e-3, 0.0, rng)
    got = np.concatenate([link(bits[:200]), link(bits[200:])])
    assert list(got) == list(bits[1:])


def test_worst_phase_rule_only_on_odd_harmonics(example):
    rng = np.random.default_rng(blocker_table.PHASE_SEED)
    assert len(blocker_table.phases(example, 1.0e6, rng)) == blocker_table.RANDOM_PHASES
    assert len(blocker_table.phases(example, 450e3, rng)) == blocker_table.RANDOM_PHASES
    chosen = blocker_table.phases(example, 300e3, rng)
    assert len(chosen) == blocker_table.RANDOM_PHASES + 1

    # at the first stage whose sensitivity tone exceeds its linear range, sin(x) + r sin(3x + phi)
    # has the interferer's slope against the wanted tone's at every zero crossing
    responses = blocker_table.stage_responses(example, [1, 3])
    levels = [abs(response[1]) * 119e-6 for response in responses]
    stage = next(k for k, level in enumerate(levels[:-1]) if level >= example["limiter"]["linear_range"])
    relative = cmath.phase(responses[stage][3]) + chosen[0] - 3 * cmath.phase(responses[stage][1])
    assert math.cos(relative) == pytest.approx(-1.0)


def test_missing_transistor_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="run the blocker bench"):
        blocker_table.transistor_figures(tmp_path, "blocker", "tt")


def test_transistor_run_without_its_figure_fails(tmp_path):
    log = tmp_path / "blocker_hf" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("trim_code = 14\nedge_errors = 0\ninterferer_khz = 1100\n")
    with pytest.raises(ValueError, match="ota_linear_ratio"):
        blocker_table.transistor_figures(tmp_path, "blocker_hf", "tt")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_the_phases_in_either_order(order):
    results = [
        {"edge_errors": 0, "periods": 19, "ota_ratio": 0.91, "ota_node": "bp1"},
        {"edge_errors": 3, "periods": 19, "ota_ratio": 0.42, "ota_node": "lp"},
        {"edge_errors": 1, "periods": 19, "ota_ratio": 0.60, "ota_node": "n1"},
    ][::order]
    assert blocker_table.worst_of(results) == {"edge_errors": 3, "periods": 19, "ota_ratio": 0.91,
                                               "ota_node": "bp1"}


def test_no_phase_fails():
    with pytest.raises(ValueError):
        blocker_table.worst_of([])


def test_cell_of_a_clean_tone(example):
    result = blocker_table.cell(example, 300e3, 0.0, [0.0, 1.0])
    assert (result["edge_errors"], result["periods"]) == (0, 19)
    # no interferer: N1's input carries the wanted tone at the largest share of its OTA's range,
    # 119 uV through the front end, BP1, BP2 and the LP (1.5 x 3 x 0.8)
    assert result["ota_node"] == "n1"
    expected = 119e-6 * PREAMP_100K * COUPLING_100K * 3.6 / 0.056
    assert result["ota_ratio"] == pytest.approx(expected, rel=0.01)
