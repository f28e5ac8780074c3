import pytest

from benches.mim_total import by_block, read_listing

LISTING = """
  7686 : c.xdut.xbias.cw1 iref 0 1f
  3988 : c.xdut.xpre.xrl1.x0.xc0.c0 vdd 0 c=    1.6e-15     m=    5.0e-01
  3967 : c.xdut.xfilt.xbp1.xc1.xcf1.c1 xdut.xfilt.s1p xdut.xfilt.s1n c=    8.0e-12
  3967 : c.xdut.xfilt.xn1.xcxp.xcf1.c1 xdut.xfilt.s3p xdut.xfilt.s4p c=    2.0e-12
  3967 : c.xdut.xlim.xc1.xcp.c1 xdut.fil_p xdut.xlim.g1p c=    4.5e-12
  3540 : c.xdut.xfilt.xn1.xc1f1.c1 xdut.xfilt.s4p xdut.xfilt.s4n c=    5.0e-14     m=    3.4e+01
"""


def test_mim_by_block_leaves_out_wires_and_resistors():
    totals = by_block(read_listing(LISTING))
    assert totals == {"filter": pytest.approx(11.7e-12), "coupling": pytest.approx(4.5e-12)}


def test_unknown_capacitor_fails():
    with pytest.raises(ValueError, match="neither"):
        by_block(read_listing(LISTING + "  1 : c.xdut.xfilt.cextra a b c= 1e-12\n"))


def test_empty_listing_fails():
    with pytest.raises(ValueError):
        read_listing("no devices here\n")
