import pytest

from benches.preamp_cm import spread


def test_spread_over_codes():
    log = "cm_v_c3 = 1.0400\ncm_v_c2 = 1.0250\nother = 5\ncm_v_c1 = 1.0610\ncm_v_c0 = 1.0330\n"
    assert spread(log) == pytest.approx(0.036)


def test_missing_code_fails():
    with pytest.raises(ValueError):
        spread("cm_v_c3 = 1.04\ncm_v_c2 = 1.03\ncm_v_c0 = 1.02\n")
