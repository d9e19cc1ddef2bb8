"""The tuned load's layout: pattern, pins, MIMs and resistor units mirrored about the axis, and its ring."""
from pathlib import Path

import pytest

from sibrf import kits, place
from sibrf._db import db
from sibrf.blocks import load
from sibrf.sizing.upmixer import read_sizes

SIZES = Path(__file__).resolve().parents[1] / "designs" / "upmixer" / "sky130" / "sizes.spice"
MIRROR = db.Trans(db.Trans.M90, 0, 0)


@pytest.fixture(scope="module")
def built():
    kit = kits.get("sky130")
    sizes = read_sizes(SIZES)
    groups: list = []
    top = load.draw(kit, sizes, groups)
    return kit, sizes, top, groups


def region(kit, cell, role):
    return db.Region(cell.begin_shapes_rec(kit.layer(role))).merged()


def labels(kit, top):
    out = {}
    for role in ("met1", "met2", "met3", "met4"):
        for s in top.shapes(kit.layer(role + ".label")).each():
            out[s.text.string] = (role, s.text.trans.disp)
    return out


def track_bands(kit, top):
    """The y bands of the array's met2 tracks, below and above the row."""
    bands = []
    for p in region(kit, top, "met2").each():
        b = p.bbox()
        bands.append((b.bottom, b.top))
    lower = [t for t in bands if t[1] < 0]
    upper = [t for t in bands if t[0] > 0]
    return [(min(a for a, _ in side), max(b for _, b in side)) for side in (lower, upper)]


def test_pattern_mirrors_the_sides_about_one_centroid():
    row = load.pattern(4)
    inner = row.strip(place.DUMMY)
    assert inner[::-1].translate(str.maketrans("AB", "BA")) == inner
    assert place.common_centroid(row, "AB")
    assert place.counts(load.pattern(8)) == {"A": 8, "B": 8}
    for units in (2, 3, 6):
        with pytest.raises(place.PatternError, match="multiple of 4"):
            load.pattern(units)


def test_pins_on_metal_and_mirrored(built):
    kit, _, top, _ = built
    found = labels(kit, top)
    assert set(found) == set(load.PORTS)
    for a, b in (("RFP", "RFN"), ("LP", "LN")):
        (ra, pa), (rb, pb) = found[a], found[b]
        assert ra == rb == "met4" and pa.x < 0 and (pa.x, pa.y) == (-pb.x, pb.y)
    role, at = found["VSS"]
    assert role == "met1" and at.x == 0
    for name, (role, at) in found.items():
        spot = db.Region(db.Box(at, at).enlarged(1, 1))
        assert region(kit, top, role).interacting(spot).count() == 1, name
        assert region(kit, top, role + ".pin").interacting(spot).count() == 1, name


def test_mims_at_the_sizes_and_mirrored(built):
    kit, sizes, top, _ = built
    capm = region(kit, top, "capm")
    w, l = load.nm(sizes["ctune_w"]), load.nm(sizes["ctune_l"])
    assert sorted((p.bbox().width(), p.bbox().height()) for p in capm.each()) == [(w, l), (w, l)]
    assert (capm.transformed(MIRROR) ^ capm).is_empty()
    found = labels(kit, top)
    assert all(capm.interacting(db.Region(db.Box(found[n][1], found[n][1]).enlarged(1, 1))).count() == 1
               for n in ("RFP", "RFN"))


def test_resistor_units_at_the_sizes(built):
    kit, sizes, top, groups = built
    bodies = [p.bbox() for p in region(kit, top, "polyres").each()]
    units = int(sizes["rload_parallel"])
    assert len(bodies) == 2 * units + 2
    assert {(b.width(), b.height()) for b in bodies} == {(load.nm(sizes["rload_w"]), load.nm(sizes["rload_l"]))}
    assert [(g.devices, g.count, g.rings) for g in groups] == [("res", 2 * units + 2, [("ptap", "VSS")])]
    assert all(groups[0].box.contains(b.p1) and groups[0].box.contains(b.p2) for b in bodies)


@pytest.mark.parametrize("role", ["capm", "met4", "via3", "met3", "via2", "met2", "via", "met1", "poly",
                                  "polyres", "tap", "li"])
def test_shapes_mirror_about_the_axis_outside_the_track_bands(built, role):
    """RFP's track lies one level farther from the row than RFN's, which no interleaved row can avoid;
    everything else is the mirror image of the other side."""
    kit, _, top, _ = built
    keep = db.Region(top.bbox())
    for y0, y1 in track_bands(kit, top):
        keep -= db.Region(db.Box(top.bbox().left, y0, top.bbox().right, y1))
    shapes = region(kit, top, role) & keep
    assert not shapes.is_empty() or role in ("via2", "met2", "via")
    assert (shapes.transformed(MIRROR) ^ shapes).is_empty()


def test_tracks_of_a_side_are_one_level_apart(built):
    kit, _, top, _ = built
    m2 = [p.bbox() for p in region(kit, top, "met2").each() if p.bbox().width() > 20000]
    lower = sorted((b for b in m2 if b.top < 0), key=lambda b: b.bottom)
    assert len(lower) == 2
    far, near = lower
    assert far.transformed(MIRROR).moved(0, near.bottom - far.bottom) == near
    assert near.bottom - far.bottom == 800


def test_garbled_sizes_fail(built):
    kit, sizes, _, _ = built
    bad = dict(sizes, rload_parallel=6.0)
    with pytest.raises(place.PatternError):
        load.draw(kits.get("sky130"), bad, [])
    with pytest.raises(KeyError):
        load.draw(kits.get("sky130"), {k: v for k, v in sizes.items() if k != "ctune_w"}, [])


def test_ring_check_reads_the_mim_plates_apart(tmp_path, monkeypatch):
    from sibrf.blocks import upmixer
    from sibrf.checks import rings
    out = upmixer.build("sky130", "load", tmp_path / "load.gds", SIZES)
    manifest = out.with_name("load.rings.toml")
    code, lines = rings.run(out, manifest)
    assert code == 0, lines
    # read through the MIM, the top plate would join RFP and RFN to the ring's VSS
    monkeypatch.setattr(kits.get("sky130").__class__, "PLATE_CUTS", {})
    code, lines = rings.run(out, manifest)
    assert code == 1 and "RFN,RFP,VSS" in lines[0]
