import math

import pytest

from benches.noise_shares import read, shares

LISTING = """
frequency = 1.000000e+05
inoise_spectrum = 2.0e-08
onoise_spectrum = 2.0e-05
onoise.m.xdut.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt = 6.0e-06
onoise.m.xdut.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf = 5.0e-06
onoise.m.xdut.xfilt.xn1.xq.xm1.msky130_fd_pr__nfet_01v8 = 8.0e-06
onoise_r.xdut.xpre.xrl1.x0.rbody = 3.0e-06
onoise_r.xdut.xpre.xrl1.x0.rbody_thermal = 3.0e-06
onoise_rsp = 4.0e-06
onoise_rsn = 3.0e-06
"""


def test_shares_are_referred_through_the_gain():
    result = shares(read(LISTING))
    # gain 1000: preamp sqrt(6^2 + 3^2) uV, the 1overf and thermal parts are not added twice
    assert result["preamp"] == pytest.approx(math.hypot(6e-6, 3e-6) / 1000)
    assert result["filter_n1"] == pytest.approx(8e-9)
    assert result["source"] == pytest.approx(5e-9)


def test_missing_total_fails():
    with pytest.raises(ValueError):
        read(LISTING.replace("inoise_spectrum", "something_else"))


def test_no_device_fails():
    with pytest.raises(ValueError):
        shares(read("inoise_spectrum = 1e-8\nonoise_spectrum = 1e-5\n"))
