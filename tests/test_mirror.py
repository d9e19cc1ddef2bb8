"""The ratioed mirror: ratios that place and centre, those that cannot, ports and parameter files."""
from collections import Counter
from pathlib import Path

import pytest

from sibrf import kits, place
from sibrf.primitives import mirror
from helpers_metal import port_nets
from test_pair import drawn_centroids, drawn_units

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("ratio,units", [((1, 1), (2, 2)), ((1, 4), (1, 4)), ((4, 1), (4, 1)),
                                         ((2, 3), (2, 3)), ((3, 2), (3, 2)), ((4, 8), (4, 8))])
def test_ratios_place_about_one_centroid(kit, ratio, units):
    k = kits.get(kit)
    top = mirror.make(k, 500, 2, 1000, ratio)
    pattern = mirror.pattern_for(ratio)
    rows = place.parse(pattern)
    assert Counter(rows[r][c] for c, r, _ in drawn_units(k, top)) == {"A": units[0], "B": units[1], "x": 2}
    c = drawn_centroids(k, top, pattern)
    assert c["A"] == pytest.approx(c["B"], abs=0.5)


def test_patterns_interdigitate():
    assert mirror.pattern_for((1, 4)) == "xBBABBx"
    assert mirror.pattern_for((2, 3)) == "xBABABx"
    assert mirror.pattern_for((1, 1)) == "xBAABx"
    assert mirror.pattern_for((1, 2), mult=2) == "xBABBABx"


def test_a_ratio_one_row_cannot_centre_raises():
    with pytest.raises(place.PatternError, match="both counts are odd"):
        mirror.make(kits.get("sky130"), 500, 2, 1000, (1, 1), mult=1)
    with pytest.raises(place.PatternError, match="both counts are odd"):
        mirror.make(kits.get("sky130"), 500, 2, 1000, (3, 5), mult=1)


@pytest.mark.parametrize("pattern,msg", [
    ("xABBBBx", "does not centre"),
    ("xBBBABx", "does not centre"),
    ("xBBABx", "1 and 4 units"),
    ("BBABBxx", "dummy"),
    ("xBBx/xABBx", "rows differ|one row"),
])
def test_bad_patterns_raise(pattern, msg):
    with pytest.raises(place.PatternError, match=msg):
        mirror.make(kits.get("sky130"), 500, 2, 1000, (1, 4), pattern=pattern)


@pytest.mark.parametrize("ratio", [(0, 4), (1,), (1, 2, 3), (1.0, 4), ("1", 4), (True, 4), None])
def test_garbled_ratios_raise(ratio):
    with pytest.raises(place.PatternError, match="ratio"):
        mirror.units_for(ratio)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("diode", [True, False])
def test_ports_are_separate_nets_and_labelled_once(kit, diode):
    k = kits.get(kit)
    top = mirror.make(k, 500, 1, 1000, (1, 4), diode=diode)
    ports = mirror.PORTS if diode else mirror.PORTS_GATE
    assert port_nets(k, top) == sorted(ports)
    labels = Counter(s.text.string for role in ("met1", "met2", "met3")
                     for s in top.shapes(k.layer(role + ".label")).each())
    assert labels == {p: 1 for p in ports}


def test_netlist_of_the_diode_mirror():
    text = mirror.netlist("sky130", 500, 1, 19820, (1, 4), name="m")
    lines = text.splitlines()
    assert lines[0] == ".subckt m REF OUT S VSS"
    assert lines[1] == "XMA0 REF REF S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=19.82 nf=1"
    assert sum(x.startswith("XMB") and " OUT REF S VSS " in x for x in lines) == 4
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        mirror.netlist("nokit", 500, 1, 19820, (1, 4))


@pytest.mark.parametrize("kit,wf,l,rule", [
    ("sky130", 415, 500, "difftap.2"), ("sky130", 420, 145, "poly.1a"),
    ("sg13g2", 295, 500, "Cnt.a"), ("sg13g2", 300, 125, "Gat.a1"),
])
def test_size_just_past_a_limit_raises_before_drawing(kit, wf, l, rule):
    k = kits.get(kit)
    with pytest.raises(ValueError, match=rule):
        mirror.make(k, l, 1, wf, (1, 4))
    assert not any(c.name == "mirror" for c in k.layout.each_cell())
    mirror.make(kits.get(kit), l + 5, 1, wf + 5, (1, 4))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_case_params_load_and_draw(kit, tmp_path):
    path = CASES / f"mirror_1to4_{kit}" / "params.toml"
    assert mirror.load_params(path)["ratio"] == [1, 4]
    mirror.build(path, tmp_path / "m.gds")
    assert (tmp_path / "m.gds").stat().st_size > 0


@pytest.mark.parametrize("old,new,msg", [
    ("ratio = [1, 4]", "", "ratio is missing"),
    ("ratio = [1, 4]", "ratio = [1, 0]", "ratio"),
    ("ratio = [1, 4]", "ratio = [1, 4", "not TOML"),
])
def test_garbled_params_fail(tmp_path, old, new, msg):
    text = (CASES / "mirror_1to4_sky130" / "params.toml").read_text()
    assert old in text
    p = tmp_path / "params.toml"
    p.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=msg):
        mirror.load_params(p)


def test_cli_fails_on_missing_file(tmp_path, capsys):
    assert mirror.main([str(tmp_path / "none.toml"), "--out", str(tmp_path / "x.gds")]) == 1
    assert "missing" in capsys.readouterr().err
