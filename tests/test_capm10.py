import gdstk
import pytest

from layout.capm10 import CheckError, check, count_items, rule_lines

CAPM, MET3, NWELL, MET1 = (89, 44), (70, 20), (64, 20), (68, 20)


def write_cell(path, shapes):
    library = gdstk.Library()
    cell = library.new_cell("case")
    for (layer, datatype), corner, far in shapes:
        cell.add(gdstk.rectangle(corner, far, layer=layer, datatype=datatype))
    library.write_gds(path)
    return path


def mim(x0, y0, side):
    return [(CAPM, (x0, y0), (x0 + side, y0 + side)), (MET3, (x0 - 0.14, y0 - 0.14), (x0 + side + 0.14, y0 + side + 0.14))]


def test_mim_across_an_nwell_edge_gives_items(tmp_path):
    gds = write_cell(tmp_path / "across.gds", mim(0, 0, 10) + [(NWELL, (5, -5), (20, 20))])
    assert check(gds) == 1


def test_met1_strips_under_a_mim_give_two_edges_each(tmp_path):
    strips = [(MET1, (x, -2), (x + 0.5, 12)) for x in (2, 4, 6)]
    assert check(write_cell(tmp_path / "strips.gds", mim(0, 0, 10) + strips)) == 6


def test_clean_cell_gives_none(tmp_path):
    shapes = mim(0, 0, 10) + [(NWELL, (15, 0), (25, 10)), (MET1, (0, 12), (10, 13))]
    assert check(write_cell(tmp_path / "clean.gds", shapes)) == 0


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        check(tmp_path / "none.gds")


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file\n")
    with pytest.raises(CheckError, match="klayout exited"):
        check(gds)


def test_deck_without_the_rule_fails():
    with pytest.raises(CheckError):
        rule_lines("capm = polygons(89, 44)\nnwell = polygons(64, 20)\n")


def test_report_without_the_rule_fails(tmp_path):
    report = tmp_path / "empty.lyrdb"
    report.write_text("<report-database><categories/><items/></report-database>")
    with pytest.raises(CheckError, match="no capm.10 category"):
        count_items(report)


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text("<report-database><categories>")
    with pytest.raises(CheckError, match="cannot read"):
        count_items(report)
