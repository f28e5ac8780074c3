import importlib.util
import math
from pathlib import Path

import pytest

HERE = Path(__file__).parent
TABLE = HERE / "cases" / "gmid_nfet.csv"

spec = importlib.util.spec_from_file_location("gmid", HERE.parent / "tools" / "gmid.py")
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)


def test_between_rows():
    result = gmid.lookup("nfet", 1, 15, path=TABLE)
    assert result["vgs"] == pytest.approx(0.25)
    assert result["id_per_w"] == pytest.approx(math.sqrt(2e-7 * 2e-6))
    assert result["gm_gds"] == pytest.approx(75)
    assert result["ft_hz"] == pytest.approx(math.sqrt(2e8 * 2e9))


def test_other_length():
    result = gmid.lookup("nfet", 2, 15, path=TABLE)
    assert result["vgs"] == pytest.approx(0.25)
    assert result["id_per_w"] == pytest.approx(math.sqrt(1e-7 * 1e-6))
    assert result["gm_gds"] == pytest.approx(150)


def test_strong_inversion_side_of_peak():
    assert gmid.lookup("nfet", 1, 22, path=TABLE)["vgs"] == pytest.approx(0.16)


def test_on_rows():
    assert gmid.lookup("nfet", 1, 25, path=TABLE)["vgs"] == pytest.approx(0.1)
    assert gmid.lookup("nfet", 1, 10, path=TABLE)["gm_gds"] == pytest.approx(80)
    assert gmid.lookup("nfet", 1, 5, path=TABLE)["ft_hz"] == pytest.approx(2e10)


@pytest.mark.parametrize("l_um, gm_id", [(1, 26), (1, 4.9), (1.5, 12), (0.15, 12)])
def test_outside_table_raises(l_um, gm_id):
    with pytest.raises(ValueError):
        gmid.lookup("nfet", l_um, gm_id, path=TABLE)


def test_wrong_device_raises():
    with pytest.raises(ValueError, match="pfet"):
        gmid.lookup("pfet", 1, 12, path=TABLE)
    with pytest.raises(ValueError):
        gmid.lookup("nmos", 1, 12, path=TABLE)


def test_garbled_table_raises(tmp_path):
    lines = TABLE.read_text().splitlines()
    cases = {
        "no_header.csv": lines[1:],
        "renamed.csv": [lines[0], lines[1].replace("gm_id", "gmid")] + lines[2:],
        "nan.csv": [line.replace("1.000000e+01", "nan") for line in lines],
        "text.csv": [line.replace("1.000000e-06", "fast") for line in lines],
        "empty.csv": lines[:2],
    }
    for name, content in cases.items():
        assert content != lines
        path = tmp_path / name
        path.write_text("\n".join(content) + "\n")
        with pytest.raises(ValueError):
            gmid.lookup("nfet", 2, 15, path=path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(OSError):
        gmid.lookup("nfet", 1, 12, path=tmp_path / "nfet.csv")
