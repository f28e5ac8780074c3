import pytest

from layout.filter import BP1, BP2, LP, N1, N2, OTAS, TRACKS, cc_bank

BIQUADS = {"bp1": BP1, "bp2": BP2, "lp": LP}


def centroid(places):
    return (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))


@pytest.mark.parametrize("fixed", [19, 21, 23, 25, 27, 31])
def test_bank_fills_its_grid(fixed):
    g, cols = cc_bank(fixed)
    assert len(g) == 4 * cols == 2 * (fixed + 31)
    assert all(g[(r, c)] for r in range(4) for c in range(cols))


@pytest.mark.parametrize("fixed", sorted({bank.fixed for table in (N1, N2, BP1, BP2, LP) for bank in table.values()}))
def test_every_bit_and_the_fixed_part_centre_on_the_bank(fixed):
    g, cols = cc_bank(fixed)
    centre = (1.5, (cols - 1) / 2)
    for k in range(5):
        places = [p for p, name in g.items() if name in (f"A{k}", f"B{k}")]
        assert len(places) == 2 ** (k + 1)
        assert centroid(places) == pytest.approx(centre)
    assert centroid([p for p, name in g.items() if name == "F"]) == pytest.approx(centre)


def test_halves_alternate_by_row():
    g, cols = cc_bank(27)
    for (r, c), name in g.items():
        if name != "F":
            assert name[0] == ("A" if r % 2 == 0 else "B")
    fixed_a = sum(1 for (r, _), name in g.items() if name == "F" and r % 2 == 0)
    assert fixed_a == 27


@pytest.mark.parametrize("fixed", [24, 26])
def test_even_fixed_part_fails(fixed):
    with pytest.raises(AssertionError):
        cc_bank(fixed)


def test_track_order_holds_each_bit_once():
    assert sorted(k for k in TRACKS if k is not None) == [0, 1, 2, 3, 4]
    assert TRACKS.count(None) == 1


def test_n1_banks_match_the_schematic():
    schematic = open("circuits/galtone_notch1.spice").read()
    for bank in N1.values():
        assert f"w={bank.w} l={bank.w} m={bank.fixed} mf={bank.fixed}" in schematic


def test_n2_banks_match_the_schematic():
    schematic = open("circuits/galtone_notch2.spice").read()
    for bank in N2.values():
        assert f"w={bank.w:.2f} l={bank.w:.2f} m={bank.fixed} mf={bank.fixed}" in schematic


def test_n2_is_drawn_on_n1s_nets():
    for name, bank in N2.items():
        assert bank._replace(w=0, fixed=0) == N1[name]._replace(w=0, fixed=0)


def test_n2_schematic_has_no_wire_loads():
    schematic = open("circuits/galtone_notch2.spice").read()
    assert not [line for line in schematic.splitlines() if line.startswith("C")]


@pytest.mark.parametrize("section", sorted(BIQUADS))
def test_biquad_banks_match_the_schematic(section):
    schematic = open(f"circuits/galtone_{section}.spice").read()
    for bank in BIQUADS[section].values():
        assert f"w={bank.w:.2f} l={bank.w:.2f} m={bank.fixed} mf={bank.fixed}" in schematic


@pytest.mark.parametrize("section", sorted(BIQUADS) + ["notch1"])
def test_drawn_schematic_has_no_wire_loads(section):
    schematic = open(f"circuits/galtone_{section}.spice").read()
    assert not [line for line in schematic.splitlines() if line.startswith("C")]


@pytest.mark.parametrize("kind", sorted(OTAS))
def test_ota_schematic_is_written_as_its_drawn_fingers(kind):
    size = OTAS[kind]
    schematic = open(f"circuits/{kind}.spice").read()
    k = size.pair_k
    assert f"w={size.pair_w} l=8 m={k} mult={k} " in schematic
    assert f"w=5.35 l=4 m={size.load_k} mult={size.load_k} " in schematic
    assert f"w=4 l=4 m={size.tail_k} mult={size.tail_k} " in schematic
    squares = "" if size.squares == 1 else f" m={size.squares} mf={size.squares}"
    assert f"w=9 l=9{squares}\n" in schematic
