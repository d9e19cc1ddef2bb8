"""Guard rings, their manifest and the ring check, on the pair_ring instances and a quad."""
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sibrf import kits, place
from sibrf._db import db
from sibrf.checks import rings
from sibrf.primitives import array, pair, quad, ring

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KITS = ["sky130", "sg13g2"]
GAP = {"sky130": 310, "sg13g2": 480}  # hand: ptap to n-well plus the n-well's enclosure of the ntap
REACH = {"sky130": 250, "sg13g2": 240}  # hand: n-well beyond the ntap, to 840 nm wide on sky130


def _load_fault():
    spec = importlib.util.spec_from_file_location("delete_ring", ROOT / "tests" / "faults" / "delete_ring.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


delete_ring = _load_fault()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """GDS and manifest of each instance, built once from the generators; tests copy them."""
    out = {}
    base = tmp_path_factory.mktemp("rings")
    for kit in KITS:
        gds = base / f"pair_ring_{kit}.gds"
        pair.build(CASES / f"pair_ring_{kit}" / "params.toml", gds)
        out[("pair_ring", kit)] = gds
        gds = base / f"quad_{kit}_min.gds"
        quad.build(CASES / f"quad_{kit}_min" / "params.toml", gds)
        out[("quad", kit)] = gds
    return out


def copy(built, which, kit, tmp_path):
    src = built[(which, kit)]
    gds = tmp_path / src.name
    shutil.copy(src, gds)
    shutil.copy(ring.manifest_path(src), ring.manifest_path(gds))
    return gds, ring.manifest_path(gds)


def check(capsys, gds, manifest):
    code = rings.main([str(gds), "--manifest", str(manifest)])
    cap = capsys.readouterr()
    return code, cap.out, cap.err


def edit_flat(gds, kit_name, change):
    """Flatten the top cell, let change(kit, layout, top) edit it, write the GDS back."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    top.flatten(True)
    change(kits.get(kit_name), layout, top)
    layout.write(str(gds))


def layer(kit, layout, role):
    return layout.layer(*kit.LAYERS[role])


def cut(roles, box):
    """An edit that takes `box` out of every shape of `roles`."""
    def change(kit, layout, top):
        for role in roles:
            li = layer(kit, layout, role)
            r = db.Region(top.shapes(li)) - db.Region(box)
            top.shapes(li).clear()
            top.shapes(li).insert(r)
    return change


def ring_box(gds, kit_name, kind):
    """The outer box of the closed ring of `kind` (its tap)."""
    layout = db.Layout()
    layout.read(str(gds))
    return rings.tap_region(kits.get(kit_name), layout, layout.top_cells()[0], kind).bbox()


def manifest_with(manifest, old, new):
    text = manifest.read_text()
    assert old in text
    manifest.write_text(text.replace(old, new))


# ---------------------------------------------------------------- drawing and manifest


@pytest.mark.parametrize("kit", KITS)
def test_double_ring_spacing_and_well_match_hand(built, kit):
    k = kits.get(kit)
    assert ring.gap(k, "ptap", "ntap") == GAP[kit]
    assert ring.well_reach(k) == REACH[kit]
    gds = built[("pair_ring", kit)]
    inner, outer = ring_box(gds, kit, "ptap"), ring_box(gds, kit, "ntap")
    assert inner.left - outer.left == ring.WIDTH + GAP[kit]
    assert outer.top - inner.top == ring.WIDTH + GAP[kit]
    layout = db.Layout()
    layout.read(str(gds))
    well = db.Region(layout.top_cells()[0].begin_shapes_rec(layer(k, layout, "nwell"))).merged()
    assert well.bbox() == outer.enlarged(REACH[kit])
    assert well.width_check(k.rule("nwell_w")).is_empty()


@pytest.mark.parametrize("kit", KITS)
def test_manifest_is_written_from_the_placed_devices(built, kit):
    m = rings.read_manifest(ring.manifest_path(built[("pair_ring", kit)]))
    assert m["kit"] == kit and m["cell"] == f"pair_ring_{kit}"
    (g,) = m["group"]
    assert g["name"] == "pair" and g["devices"] == "mos"
    assert g["count"] == 4 * 2 + 4  # xABx/xBAx, two fingers a unit, one finger a dummy
    assert g["rings"] == [{"kind": "ptap", "net": "VSS"}, {"kind": "ntap", "net": "VDD"}]
    q = rings.read_manifest(ring.manifest_path(built[("quad", kit)]))
    assert q["group"][0]["rings"] == [{"kind": "ptap", "net": "VSS"}]


def test_manifest_writer_refuses_what_the_check_cannot_read(tmp_path):
    with pytest.raises(ValueError, match="no group"):
        ring.write_manifest(tmp_path / "m.toml", "sky130", "c", [])
    box = db.Box(0, 0, 1000, 1000)
    with pytest.raises(ValueError, match="devices"):
        ring.write_manifest(tmp_path / "m.toml", "sky130", "c", [ring.Group("g", box, "cap", 1, [("ptap", "VSS")])])
    with pytest.raises(ValueError, match="count and a ring"):
        ring.write_manifest(tmp_path / "m.toml", "sky130", "c", [ring.Group("g", box, "res", 1, [])])
    p = ring.write_manifest(tmp_path / "m.toml", "sg13g2", "c", [ring.Group("g", box, "res", 3, [("ntap", "VDD")])])
    assert rings.read_manifest(p)["group"][0]["box_um"] == [0.0, 0.0, 1.0, 1.0]


def test_array_rings_are_checked_before_drawing(tmp_path):
    k = kits.get("sky130")
    with pytest.raises(place.PatternError, match="inner ring"):
        pair.make(k, 150, 2, 1000, 2, rings=[("ntap", "VDD"), ("ptap", "VSS")])
    with pytest.raises(place.PatternError, match="also a bus"):
        pair.make(k, 150, 2, 1000, 2, rings=[("ptap", "VSS"), ("ntap", "S")])
    p = tmp_path / "params.toml"
    text = (CASES / "pair_ring_sky130" / "params.toml").read_text()
    p.write_text(text.replace('{kind = "ntap", net = "VDD"}', '{kind = "ntap"}'))
    with pytest.raises(ValueError, match="rings"):
        pair.load_params(p)
    p.write_text(text.replace('rings = [', 'rings = 3 # ['))
    with pytest.raises(ValueError, match="rings"):
        pair.load_params(p)
    assert array.read_rings({}, p, "pair") == [("ptap", "VSS")]


# ---------------------------------------------------------------- clean instances pass


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("which", ["pair_ring", "quad"])
def test_clean_instance_passes(built, capsys, kit, which):
    code, out, _ = check(capsys, *(built[(which, kit)], ring.manifest_path(built[(which, kit)])))
    assert code == 0, out
    lines = out.splitlines()
    assert len(lines) == 2 and ": ok, " in lines[0] and lines[1] == "rings: 1 group checked, 0 failed"


def test_command_line(built):
    gds = built[("quad", "sky130")]
    r = subprocess.run([sys.executable, "-m", "sibrf.checks.rings", str(gds), "--manifest",
                        str(ring.manifest_path(gds))], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.splitlines()[0].startswith("quad_sky130_min group quad: ok, 12 gates inside ptap ring on VSS")


# ---------------------------------------------------------------- rings that are not there


@pytest.mark.parametrize("kit", KITS)
def test_outer_ring_deleted_with_its_label_fails(built, capsys, tmp_path, kit):
    gds, man = copy(built, "pair_ring", kit, tmp_path)
    delete_ring.delete_ring(gds, "ntap")
    code, out, _ = check(capsys, gds, man)
    assert code == 1
    assert "FAIL ring 2 of 2 (ntap on VDD): no closed ring found (inside out: ptap)" in out
    assert out.splitlines()[-1] == "rings: 1 group checked, 1 failed"


@pytest.mark.parametrize("kit", KITS)
def test_inner_ring_deleted_with_its_label_fails(built, capsys, tmp_path, kit):
    gds, man = copy(built, "pair_ring", kit, tmp_path)
    delete_ring.delete_ring(gds, "ptap")
    code, out, _ = check(capsys, gds, man)
    assert code == 1
    assert "ring 1 of 2 (ptap on VSS): the ring found there is ntap" in out
    assert "ring 2 of 2 (ntap on VDD): no closed ring found (inside out: ntap)" in out


@pytest.mark.parametrize("kit", KITS)
def test_quad_ring_deleted_with_its_label_fails(built, capsys, tmp_path, kit):
    gds, man = copy(built, "quad", kit, tmp_path)
    delete_ring.delete_ring(gds, "ptap")
    code, out, _ = check(capsys, gds, man)
    assert code == 1 and "ring 1 of 1 (ptap on VSS): no closed ring found (inside out: none)" in out


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_with_a_gap_one_rule_wide_fails(built, capsys, tmp_path, kit, kind):
    gds, man = copy(built, "pair_ring", kit, tmp_path)
    k = kits.get(kit)
    b = ring_box(gds, kit, kind)
    y = b.center().y // k.GRID * k.GRID
    edit_flat(gds, kit, cut(["tap"], db.Box(b.right - ring.WIDTH - 5, y, b.right + 5, y + k.rule("diff_s"))))
    code, out, _ = check(capsys, gds, man)
    assert code == 1
    if kind == "ptap":
        assert "ring 1 of 2 (ptap on VSS): the ring found there is ntap" in out
    else:
        assert "ring 2 of 2 (ntap on VDD): no closed ring found (inside out: ptap)" in out


@pytest.mark.parametrize("kit", KITS)
def test_manifest_rings_in_the_other_order_fail(built, capsys, tmp_path, kit):
    gds, man = copy(built, "pair_ring", kit, tmp_path)
    manifest_with(man, 'rings = [{kind = "ptap", net = "VSS"}, {kind = "ntap", net = "VDD"}]',
                  'rings = [{kind = "ntap", net = "VDD"}, {kind = "ptap", net = "VSS"}]')
    code, out, _ = check(capsys, gds, man)
    assert code == 1
    assert "ring 1 of 2 (ntap on VDD): the ring found there is ptap" in out
    assert "ring 2 of 2 (ptap on VSS): the ring found there is ntap" in out


def test_rings_are_sorted_inside_out_from_either_order():
    small = rings.Ring("ptap", db.Polygon(db.Box(0, 0, 10, 10)), 100)
    large = rings.Ring("ntap", db.Polygon(db.Box(0, 0, 20, 20)), 400)
    assert [r.kind for r in rings.inside_out([small, large])] == ["ptap", "ntap"]
    assert [r.kind for r in rings.inside_out([large, small])] == ["ptap", "ntap"]


def test_a_ring_that_touches_the_box_is_not_around_it():
    frame = db.Region(db.Box(0, 0, 100, 100)) - db.Region(db.Box(10, 10, 90, 90))
    taps = {"ptap": frame}
    assert [r.kind for r in rings.rings_around(taps, db.Box(20, 20, 80, 80))] == ["ptap"]
    assert rings.rings_around(taps, db.Box(10, 20, 80, 80)) == []  # touches the inner edge
    assert rings.rings_around(taps, db.Box(5, 20, 80, 80)) == []   # overlaps the ring
    assert rings.rings_around(taps, db.Box(120, 20, 180, 80)) == []  # outside


# ---------------------------------------------------------------- contacts and nets


def test_contact_gap_limit():
    strip = db.Region(db.Box(0, 0, 10000, 400))
    limit = round(rings.MAX_GAP_UM * 1000)  # dbu of 1 nm
    for gap, left in ((2 * limit - 10, False), (2 * limit + 10, True)):
        contacts = db.Region(db.Box(0, 0, 4000, 400)) + db.Region(db.Box(4000 + gap, 0, 10000, 400))
        assert rings.uncontacted(strip, contacts, limit).is_empty() != left


@pytest.mark.parametrize("kit", KITS)
def test_uncontacted_stretch_fails_and_one_missing_contact_passes(built, capsys, tmp_path, kit):
    k = kits.get(kit)
    cut_role = k.RING_CONTACT[0]
    gds, man = copy(built, "pair_ring", kit, tmp_path)
    b = ring_box(gds, kit, "ntap")
    y = b.center().y // k.GRID * k.GRID
    one = db.Box(b.right - ring.WIDTH, y - 100, b.right, y + 100)
    edit_flat(gds, kit, cut([cut_role], one))
    code, out, _ = check(capsys, gds, man)
    assert code == 0, out
    stretch = db.Box(b.right - ring.WIDTH, y - 1500, b.right, y + 1500)
    edit_flat(gds, kit, cut([cut_role], stretch))
    code, out, _ = check(capsys, gds, man)
    assert code == 1
    assert "ring 2 of 2 (ntap on VDD): no contact within 1 um at (" in out


def between_contacts(gds, kit_name, strip: "db.Box") -> "db.Box":
    """A band across `strip` that passes between two of its contacts near the middle, 20 nm clear of each."""
    k = kits.get(kit_name)
    layout = db.Layout()
    layout.read(str(gds))
    cuts = db.Region(layout.top_cells()[0].begin_shapes_rec(layer(k, layout, k.RING_CONTACT[0]))) & db.Region(strip)
    ys = sorted((c.bbox().bottom, c.bbox().top) for c in cuts.each())
    i = len(ys) // 2
    return db.Box(strip.left - 500, ys[i - 1][1] + 20, strip.right + 500, ys[i][0] - 20)


@pytest.mark.parametrize("kit", KITS)
def test_broken_strap_fails(built, capsys, tmp_path, kit):
    k = kits.get(kit)
    gds, man = copy(built, "pair_ring", kit, tmp_path)
    b = ring_box(gds, kit, "ntap")
    left = db.Box(b.left, b.bottom + 2 * ring.WIDTH, b.left + ring.WIDTH, b.top - 2 * ring.WIDTH)
    right = db.Box(b.right - ring.WIDTH, left.bottom, b.right, left.top)
    edit_flat(gds, kit, cut(k.TAP_METALS, between_contacts(gds, kit, left)))
    code, out, _ = check(capsys, gds, man)
    assert code == 0, out  # cut once, the strap still closes the other way round
    edit_flat(gds, kit, cut(k.TAP_METALS, between_contacts(gds, kit, right)))
    code, out, _ = check(capsys, gds, man)
    assert code == 1
    assert "ring 2 of 2 (ntap on VDD): its contacts lie on 2 nets (VDD, unlabelled): the strap is broken" in out


@pytest.mark.parametrize("kit", KITS)
def test_contact_without_metal_fails(built, capsys, tmp_path, kit):
    k = kits.get(kit)
    gds, man = copy(built, "pair_ring", kit, tmp_path)
    b = ring_box(gds, kit, "ntap")
    y = b.center().y // k.GRID * k.GRID
    edit_flat(gds, kit, cut([k.RING_CONTACT[1]], db.Box(b.left - 500, y, b.left + ring.WIDTH + 500, y + 500)))
    code, out, _ = check(capsys, gds, man)
    assert code == 1 and "ring 2 of 2 (ntap on VDD): its contacts lie on" in out and "the strap is broken" in out


def relabel(old, new):
    def change(kit, layout, top):
        seen = 0
        for li in layout.layer_indexes():
            for s in list(top.shapes(li).each()):
                if s.is_text() and s.text.string == old:
                    seen += 1
                    if new is None:
                        top.shapes(li).erase(s)
                    else:
                        t = s.text
                        t.string = new
                        s.text = t
        assert seen == 1
    return change


@pytest.mark.parametrize("kit", KITS)
def test_ring_on_the_wrong_net_fails(built, capsys, tmp_path, kit):
    gds, man = copy(built, "pair_ring", kit, tmp_path)
    edit_flat(gds, kit, relabel("VDD", "VSS"))
    code, out, _ = check(capsys, gds, man)
    assert code == 1 and "ring 2 of 2 (ntap on VDD): on net VSS, manifest says VDD" in out
    assert "ring 1 of 2" not in out


@pytest.mark.parametrize("kit", KITS)
def test_inner_ring_on_the_wrong_net_fails(built, capsys, tmp_path, kit):
    gds, man = copy(built, "quad", kit, tmp_path)
    edit_flat(gds, kit, relabel("VSS", "S1x"))
    code, out, _ = check(capsys, gds, man)
    assert code == 1 and "ring 1 of 1 (ptap on VSS): on net S1x, manifest says VSS" in out


@pytest.mark.parametrize("kit", KITS)
def test_ring_on_an_unlabelled_net_fails(built, capsys, tmp_path, kit):
    gds, man = copy(built, "pair_ring", kit, tmp_path)
    edit_flat(gds, kit, relabel("VDD", None))
    code, out, _ = check(capsys, gds, man)
    assert code == 1 and "ring 2 of 2 (ntap on VDD): on an unlabelled net, manifest says VDD" in out


# ---------------------------------------------------------------- the group itself


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("count", [11, 13])
def test_wrong_count_fails(built, capsys, tmp_path, kit, count):
    gds, man = copy(built, "pair_ring", kit, tmp_path)
    manifest_with(man, "count = 12", f"count = {count}")
    code, out, _ = check(capsys, gds, man)
    assert code == 1 and f"12 gates in box_um, the manifest says {count}: the group is not found" in out


@pytest.mark.parametrize("kit", KITS)
def test_box_that_misses_a_column_fails(built, capsys, tmp_path, kit):
    gds, man = copy(built, "pair_ring", kit, tmp_path)
    m = rings.read_manifest(man)
    x0, y0, x1, y1 = m["group"][0]["box_um"]
    manifest_with(man, f"box_um = [{x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f}]",
                  f"box_um = [{x0 + 1.0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f}]")
    code, out, _ = check(capsys, gds, man)
    assert code == 1 and "gates in box_um, the manifest says 12: the group is not found" in out


def test_two_groups_each_get_a_line(built, capsys, tmp_path):
    gds, man = copy(built, "pair_ring", "sky130", tmp_path)
    text = man.read_text()
    group = text[text.index("[[group]]"):]
    man.write_text(text + "\n" + group.replace('name = "pair"', 'name = "again"').replace("count = 12", "count = 9"))
    code, out, _ = check(capsys, gds, man)
    lines = out.splitlines()
    assert code == 1 and len(lines) == 3
    assert ": ok, " in lines[0] and "group again: FAIL 12 gates" in lines[1]
    assert lines[2] == "rings: 2 groups checked, 1 failed"


# ---------------------------------------------------------------- what cannot be read


BAD_MANIFESTS = [
    ("garbled", lambda t: t.replace("[[group]]", "[[group"), "is not TOML"),
    ("no group", lambda t: t[:t.index("[[group]]")] + "group = []\n", "lists no group"),
    ("missing key", lambda t: t.replace("count = 12\n", ""), "count is missing"),
    ("wrong type", lambda t: t.replace("count = 12", 'count = "12"'), "count = '12' is no int"),
    ("unknown key", lambda t: t.replace("count = 12", "count = 12\nring = 1"), "unknown keys"),
    ("short box", lambda t: t.replace("box_um = [", "box_um = [1.0, "), "box_um"),
    ("devices", lambda t: t.replace('devices = "mos"', 'devices = "cap"'), "devices"),
    ("ring kind", lambda t: t.replace('kind = "ntap"', 'kind = "dtap"'), "ring kind 'dtap'"),
    ("kit", lambda t: t.replace('kit = "sky130"', 'kit = "nokit"'), "unknown kit 'nokit'"),
    ("cell", lambda t: t.replace('cell = "pair_ring_sky130"', 'cell = "other"'), "the manifest names other"),
]


@pytest.mark.parametrize("name,edit,says", BAD_MANIFESTS, ids=[b[0] for b in BAD_MANIFESTS])
def test_garbled_manifest_fails(built, capsys, tmp_path, name, edit, says):
    gds, man = copy(built, "pair_ring", "sky130", tmp_path)
    man.write_text(edit(man.read_text()))
    code, out, err = check(capsys, gds, man)
    assert code == 2 and out == ""
    assert says in err and len(err.splitlines()) == 1


def test_missing_manifest_fails(built, capsys, tmp_path):
    gds, man = copy(built, "pair_ring", "sky130", tmp_path)
    man.unlink()
    code, _, err = check(capsys, gds, man)
    assert code == 2 and "is missing" in err


def test_missing_or_garbled_gds_fails(built, capsys, tmp_path):
    gds, man = copy(built, "pair_ring", "sky130", tmp_path)
    gds.write_bytes(b"not a layout\n" * 10)
    code, _, err = check(capsys, gds, man)
    assert code == 2 and "cannot be read" in err
    gds.unlink()
    code, _, err = check(capsys, gds, man)
    assert code == 2 and "is missing" in err


def test_resistor_bodies_are_poly_under_the_marker():
    from sibrf.kits.sky130 import Sky130

    class Marked(Sky130):
        LAYERS = dict(Sky130.LAYERS, res_marker=(66, 13))

    k = Marked()
    top = k.new_cell("r")
    for i in range(3):
        k.box(top, "poly", i * 1000, 0, i * 1000 + 350, 5000)
    k.box(top, "res_marker", -100, 1000, 1450, 4000)  # over the first two bodies only
    k.box(top, "diff", 2000, 2000, 3000, 3000)  # a gate on the third
    box = db.Box(-1000, -1000, 4000, 6000)
    assert rings.count_devices(k, k.layout, top, box, "res") == 2
    assert rings.count_devices(k, k.layout, top, box, "mos") == 1
    assert rings.count_devices(k, k.layout, top, db.Box(500, -1000, 4000, 6000), "res") == 1


@pytest.mark.parametrize("kit_name, cut, space", [("sky130", "mcon", 190), ("sky130", "licon", 170),
                                                  ("sg13g2", "cont", 180)])
def test_ring_corners_keep_the_cut_spacing_at_every_size(kit_name, cut, space):
    # res_50_sky130 at one height put the side strips' mcons 120 nm from the top strip's (ct.2)
    for h in range(3000, 3400, 5):
        kit = kits.get(kit_name)
        top = kit.new_cell("r")
        ring.draw(kit, top, "ptap", db.Box(0, 0, 4000, h))
        cuts = db.Region(top.begin_shapes_rec(kit.layer(cut)))
        assert cuts.space_check(space).is_empty(), f"{cut} closer than {space} nm at height {h}"
