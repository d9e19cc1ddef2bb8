"""The common-centroid pair: its drawn centroid, ports, patterns, sizes and parameter files."""
from collections import Counter
from pathlib import Path

import pytest

from sibrf import kits, place
from sibrf.primitives import pair
from helpers_metal import metal_area, port_nets

CASES = Path(__file__).parent / "cases"


def drawn_units(k, top):
    """(letter, diff box) of every unit transistor, the letter read from the pattern by position."""
    diff = k.layer("diff")
    boxes = [inst.cell.bbox_per_layer(diff).transformed(inst.trans)
             for inst in top.each_inst() if inst.cell.name.startswith(f"sibrf_{k.NMOS}_")]
    xs = sorted({b.left for b in boxes})
    ys = sorted({b.center().y for b in boxes})
    return [(xs.index(b.left), ys.index(b.center().y), b) for b in boxes]


def drawn_centroids(k, top, pattern):
    rows = place.parse(pattern)
    acc = {}
    for col, row, b in drawn_units(k, top):
        ch = rows[row][col]
        sx, sy, sa = acc.get(ch, (0, 0, 0))
        acc[ch] = (sx + b.area() * b.center().x, sy + b.area() * b.center().y, sa + b.area())
    return {ch: (sx / sa, sy / sa) for ch, (sx, sy, sa) in acc.items()}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("units,rows", [(2, 2), (4, 2), (2, 1), (4, 1)])
def test_drawn_devices_share_one_centroid(kit, units, rows):
    k = kits.get(kit)
    top = pair.make(k, 500, 2, 1000, units, rows)
    pattern = pair.pattern_for(units, rows)
    c = drawn_centroids(k, top, pattern)
    assert Counter(ch for col, row, _ in drawn_units(k, top) for ch in place.parse(pattern)[row][col]) == \
        {"A": units, "B": units, "x": 2 * rows}
    assert c["A"] == pytest.approx(c["B"], abs=0.5)


def test_two_row_pattern_is_point_symmetric():
    assert pair.pattern_for(4) == "xABABx/xBABAx"
    assert pair.pattern_for(2) == "xABx/xBAx"
    assert pair.pattern_for(2, rows=1) == "xBAABx"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("nf", [1, 4])
def test_ports_are_separate_nets_and_labelled_once(kit, nf):
    k = kits.get(kit)
    top = pair.make(k, 500, nf, 1000, 4)
    assert port_nets(k, top) == sorted(pair.PORTS)
    labels = Counter()
    for role in ("met1", "met2", "met3"):
        for s in top.shapes(k.layer(role + ".label")).each():
            labels[s.text.string] += 1
    assert labels == {p: 1 for p in pair.PORTS}


@pytest.mark.parametrize("kit,nf", [("sky130", 1), ("sky130", 4), ("sg13g2", 1), ("sg13g2", 8)])
def test_two_rows_route_both_devices_alike(kit, nf):
    k = kits.get(kit)
    a = metal_area(k, pair.make(k, 500, nf, 2000, 4))
    assert a["G1"] == a["G2"] and a["D1"] == a["D2"]
    # one row cannot: the second gate and drain buses lie farther from the row
    k = kits.get(kit)
    a = metal_area(k, pair.make(k, 500, nf, 2000, 4, rows=1))
    assert a["G2"]["met1"] > a["G1"]["met1"] and a["D2"]["met1"] > a["D1"]["met1"]


def test_split_sources_give_two_source_ports():
    k = kits.get("sky130")
    top = pair.make(k, 500, 2, 1000, 2, common_source=False)
    assert port_nets(k, top) == sorted(pair.PORTS_SPLIT)
    assert "XM2b D2 G2 S2 VSS " in pair.netlist("sky130", 500, 2, 1000, 2, common_source=False)


@pytest.mark.parametrize("pattern,msg", [
    ("xAABx/xBAAx", "A and B must have 2 and 2 units"),    # more A than B
    ("xABBx/xBBAx", "A and B must have 2 and 2 units"),    # more B than A
    ("xABx/xABx", "does not centre"),
    ("ABxx/xxBA", "dummy"),
    ("xABx/xBAx/xABx", "one or two rows"),
])
def test_bad_patterns_raise(pattern, msg):
    with pytest.raises(place.PatternError, match=msg):
        pair.make(kits.get("sky130"), 500, 2, 1000, 2, pattern=pattern)


@pytest.mark.parametrize("units,rows", [(3, 2), (1, 2), (3, 1), (0, 2), (2, 3)])
def test_counts_that_no_pattern_centres_raise(units, rows):
    with pytest.raises(place.PatternError):
        pair.make(kits.get("sky130"), 500, 2, 1000, units, rows)


@pytest.mark.parametrize("kit,wf,l,rule", [
    ("sky130", 415, 500, "difftap.2"), ("sky130", 420, 145, "poly.1a"),
    ("sg13g2", 295, 500, "Cnt.a"), ("sg13g2", 300, 125, "Gat.a1"),
])
def test_size_just_past_a_limit_raises_before_drawing(kit, wf, l, rule):
    k = kits.get(kit)
    with pytest.raises(ValueError, match=rule):
        pair.make(k, l, 2, wf, 2)
    assert not any(c.name == "pair" for c in k.layout.each_cell())
    pair.make(kits.get(kit), l + 5, 2, wf + 5, 2)


def test_netlist_names_its_kit():
    text = pair.netlist("sg13g2", 500, 8, 9720, 4, name="p")
    assert text.splitlines()[0] == ".subckt p G1 G2 D1 D2 S VSS"
    assert "XM2d D2 G2 S VSS sg13_lv_nmos w=77.76u l=0.5u ng=8" in text
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        pair.netlist("nokit", 500, 8, 9720, 4)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_case_params_load_and_draw(kit, tmp_path):
    path = CASES / f"pair_1_{kit}" / "params.toml"
    prm = pair.load_params(path)
    assert prm["cell"] == f"pair_1_{kit}"
    pair.build(path, tmp_path / "p.gds")
    assert (tmp_path / "p.gds").stat().st_size > 0


@pytest.mark.parametrize("old,new,msg", [
    ("units = 4", "", "units is missing"),
    ("units = 4", "units = 4.0", "no int"),
    ("nf = 5", "nf = = 5", "not TOML"),
])
def test_garbled_params_fail(tmp_path, old, new, msg):
    text = (CASES / "pair_1_sky130" / "params.toml").read_text()
    assert old in text
    p = tmp_path / "params.toml"
    p.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=msg):
        pair.load_params(p)


def test_cli_fails_on_missing_file(tmp_path, capsys):
    assert pair.main([str(tmp_path / "none.toml"), "--out", str(tmp_path / "x.gds")]) == 1
    assert "missing" in capsys.readouterr().err
