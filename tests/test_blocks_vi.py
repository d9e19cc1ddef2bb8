"""The VI converter's layout: its patterns, wells, rings and ports, drawn from the committed sizes."""
from pathlib import Path

import pytest

from sibrf import kits, place, route
from sibrf._db import db
from sibrf.blocks import upmixer, vi_converter as vi
from sibrf.checks import rings
from sibrf.kits.base import KitError
from sibrf.primitives import array
from sibrf.sizing.upmixer import read_sizes

SIZES = Path(__file__).parent.parent / "designs" / "upmixer" / "sky130" / "sizes.spice"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("vi") / "vi_converter.gds"
    upmixer.build("sky130", "vi_converter", out, SIZES)
    layout = db.Layout()
    layout.read(str(out))
    return out, layout, layout.cell("vi_converter")


def region(k, layout, top, role):
    return db.Region(top.begin_shapes_rec(layout.layer(*k.LAYERS[role]))).merged()


def test_mirror_pattern_centres_every_device():
    p = vi.mirror_pattern(4, 8)
    assert place.counts(p) == {"A": 4, "B": 8, "C": 4, "D": 8}
    assert place.ends_are_dummies(p)
    place.check_centred(p, "ABCD")
    with pytest.raises(place.PatternError, match="even"):
        vi.mirror_pattern(3, 8)


@pytest.mark.parametrize("n", [4, 5])
def test_source_pattern_centres_in_x(n):
    p = vi.alternate(n)
    assert place.counts(p) == {"A": n, "B": n}
    (ax, ay), (bx, by) = place.centroid(p, "A"), place.centroid(p, "B")
    assert ax == bx
    assert (ay == by) == (n % 2 == 0)


def test_ports_are_labelled_on_metal(built):
    out, layout, top = built
    k = kits.get("sky130")
    pinned = set()
    for role in ("met1", "met2", "met3"):
        pins = db.Region(top.shapes(layout.layer(*k.LAYERS[role + ".pin"])))
        for t in top.shapes(layout.layer(*k.LAYERS[role + ".label"])).each():
            at = db.Box(t.text.x - 1, t.text.y - 1, t.text.x + 1, t.text.y + 1)
            if t.is_text() and not (pins & db.Region(at)).is_empty():
                pinned.add(t.text.string)
    assert pinned == set(vi.PORTS)


def test_rings_as_the_manifest_says(built):
    out, layout, top = built
    code, lines = rings.run(out, out.with_name("vi_converter.rings.toml"))
    assert code == 0, lines
    m = rings.read_manifest(out.with_name("vi_converter.rings.toml"))
    names = [g["name"] for g in m["group"]]
    assert names == ["input_M1_0", "input_M2_1", "input_M2_2", "input_M1_3", "rdeg", "source_pmos", "mirror"]
    assert m["group"][1]["rings"] == [{"kind": "ptap", "net": "AN"}, {"kind": "ntap", "net": "VDD"}]


def test_input_pair_sits_in_deep_nwell_and_centres(built):
    out, layout, top = built
    k = kits.get("sky130")
    dnw, nwell = region(k, layout, top, "dnwell"), region(k, layout, top, "nwell")
    gates = region(k, layout, top, "poly") & region(k, layout, top, "diff")
    pwell_gates = gates & dnw - nwell
    m = rings.read_manifest(out.with_name("vi_converter.rings.toml"))
    xs = {"M1": [], "M2": []}
    for g in m["group"][:4]:
        box = db.Box(*(round(v * 1000) for v in g["box_um"]))
        inside = pwell_gates & db.Region(box)
        assert inside.count() == g["count"]
        xs[g["name"].split("_")[1]].append(box.center().x)
    assert sum(xs["M1"]) == sum(xs["M2"]) == 0
    # nwell.7: every other nwell 4.5 um from the deep nwell
    others = nwell - nwell.interacting(dnw)
    assert not others.is_empty()
    assert dnw.separation_check(others, k.rule("dnwell_nwell_s")).count() == 0


def test_pmos_lies_in_nwell_with_p_implant(built):
    out, layout, top = built
    k = kits.get("sky130")
    nwell, psdm = region(k, layout, top, "nwell"), region(k, layout, top, "psdm")
    gates = region(k, layout, top, "poly") & region(k, layout, top, "diff")
    pgates = gates & nwell
    assert pgates.count() > 0
    assert (pgates - psdm).is_empty()
    assert (pgates & region(k, layout, top, "nsdm")).is_empty()


def test_pmos_array_fills_its_ring_with_nwell_and_joins_the_body_bus():
    k = kits.get("sky130")
    b = {}
    top = array.draw(k, "p", "xABx", {"A": ("D1", "G", "VDD"), "B": ("D2", "G", "VDD")}, {"A": 2000, "B": 2000},
                     500, 2, ["G"], ["VDD", "D1", "D2"], [], rings=[("ntap", "VDD")], kind=k.PMOS, buses_out=b)
    layout = k.layout
    nwell = db.Region(top.begin_shapes_rec(k.layer("nwell"))).merged()
    diff = db.Region(top.begin_shapes_rec(k.layer("diff")))
    assert (diff - nwell).is_empty()
    vdd_bus = [bx for r, bx in b["VDD"] if r == "met2"][0]
    tap = db.Region(top.begin_shapes_rec(k.layer("tap")))
    assert db.Region(db.Box(vdd_bus.left - 1000, vdd_bus.bottom, vdd_bus.left, vdd_bus.top)) & db.Region(
        top.begin_shapes_rec(k.layer("met2")))
    assert not (tap & db.Region(top.begin_shapes_rec(k.layer("via")))).is_empty()
    assert layout is k.layout


def test_array_refuses_a_body_ring_of_the_wrong_tap():
    k = kits.get("sky130")
    with pytest.raises(place.PatternError, match="inner ring"):
        array.draw(k, "p", "xAx", {"A": ("D", "G", "VDD")}, {"A": 2000}, 500, 2, ["G"], ["VDD", "D"], [],
                   rings=[("ptap", "VSS")], kind=k.PMOS)


def test_kit_draws_pfet_with_its_implant_and_body_tap():
    k = kits.get("sky130")
    dev = k.mos(k.PMOS, 1000, 150, 2)
    assert not dev.cell.bbox_per_layer(k.layer("psdm")).empty()
    assert dev.cell.bbox_per_layer(k.layer("nsdm")).empty()
    assert k.body_tap(k.PMOS) == "ntap" and k.body_tap(k.NMOS) == "ptap"
    assert "pfet_01v8" in k.spice_mos("M1", "d", "g", "s", "b", k.PMOS, 1000, 150, 2)
    with pytest.raises(KitError):
        kits.get("sg13g2").body_tap("sg13_lv_pmos")


def test_deep_nwell_refuses_what_the_rules_forbid():
    k = kits.get("sky130")
    cell = k.new_cell("d")
    with pytest.raises(KitError, match="dnwell.2"):
        k.deep_nwell(cell, [db.Box(0, 0, 500, 500)])
    with pytest.raises(KitError, match="nwell.1"):
        k.deep_nwell(cell, [db.Box(0, 0, 5000, 5000), db.Box(5800, 0, 10000, 5000)])
    ring_box = k.deep_nwell(cell, [db.Box(0, 0, 5000, 5000), db.Box(5840, 0, 10000, 5000)])
    assert ring_box == db.Box(-300, -300, 10300, 5300)
    dnw = cell.bbox_per_layer(k.layer("dnwell"))
    assert dnw == db.Box(-1030, -1030, 11030, 6030)


def test_route_roles_and_tracks():
    k = kits.get("sky130")
    assert route.metal(k, "channel") == "met3"
    with pytest.raises(KeyError, match="routing role"):
        route.metal(k, "nonesuch")
    assert route.tracks(0, [500, 800], 300) == [(0, 500), (800, 1600)]
    assert route.tracks(0, [500, 800], 300, step=-1) == [(-500, 0), (-1600, -800)]
    cell = k.new_cell("r")
    route.to_channel(k, cell, db.Box(0, 0, 1000, 500), db.Box(3000, -5000, 3800, 5000))
    m2 = cell.bbox_per_layer(k.layer("met2"))
    assert m2.right == 3800
    vias = db.Region(cell.begin_shapes_rec(k.layer("via2")))
    assert vias.count() > 0 and vias.bbox().left >= 3000


def test_unknown_cell_is_refused():
    with pytest.raises(ValueError, match="no cell"):
        upmixer.draw(kits.get("sky130"), "quad9", read_sizes(SIZES), [])
    assert upmixer.main(["--kit", "nokit", "--cell", "vi_converter", "--out", "/nonexistent/x.gds"]) == 1
