"""What every kit layer must do alike: each size just past its limit raises before anything is drawn,
a size at its limit draws, and the fingers of a transistor alternate source and drain."""
import pytest

from sibrf import kits
from sibrf.kits.base import KitError

# kit: (nMOS kind, least finger width, least gate length, rule of each, least tie side, its rule)
LIMITS = {
    "sky130": ("nfet_01v8", 420, 150, "difftap.2", "poly.1a", 410, "licon.7"),
    "sg13g2": ("sg13_lv_nmos", 300, 130, "Cnt.a", "Gat.a1", 300, "Cnt.c"),
}
GRID = 5


def past_each_limit():
    for kit, (kind, w, l, w_rule, l_rule, _, _) in LIMITS.items():
        yield kit, kind, w - GRID, l, 1, w_rule
        yield kit, kind, w, l - GRID, 1, l_rule
        yield kit, kind, 1002, l, 1, "grid"
        yield kit, kind, w, l + 2, 1, "grid"
        yield kit, kind, w, l, 0, "nf"


@pytest.mark.parametrize("kit,kind,w,l,nf,rule", list(past_each_limit()))
def test_mos_just_past_limit_raises_before_drawing(kit, kind, w, l, nf, rule):
    k = kits.get(kit)
    before = k.layout.cells()
    with pytest.raises(KitError, match=rule):
        k.mos(kind, w, l, nf)
    assert k.layout.cells() == before


@pytest.mark.parametrize("kit", LIMITS)
def test_mos_at_limit_draws(kit):
    kind, w, l = LIMITS[kit][:3]
    d = kits.get(kit).mos(kind, w, l, 1)
    assert (d.params["w"], d.params["l"]) == (w, l)
    assert len(d.boxes("s")) == 1 and len(d.boxes("d")) == 1 and len(d.boxes("g")) == 1


@pytest.mark.parametrize("kit", LIMITS)
def test_mos_fingers_alternate_source_drain(kit):
    kind, _, l = LIMITS[kit][:3]
    d = kits.get(kit).mos(kind, 1000, l, 4)
    s = {b.center().x for b in d.boxes("s")}
    xs = sorted(s | {b.center().x for b in d.boxes("d")})
    assert [x in s for x in xs] == [True, False, True, False, True]


@pytest.mark.parametrize("kit", LIMITS)
def test_tap_short_side_just_under_its_limit_raises(kit):
    side, rule = LIMITS[kit][5:]
    k = kits.get(kit)
    before = k.layout.cells()
    with pytest.raises(KitError, match=rule):
        k.tap("ptap", 2000, side - GRID)
    assert k.layout.cells() == before
    k.tap("ptap", 2000, side)
    k.tap("ntap", side, 2000)


@pytest.mark.parametrize("kit", LIMITS)
def test_another_kits_transistor_is_refused(kit):
    other = next(v[0] for k, v in LIMITS.items() if k != kit)
    with pytest.raises(KitError, match="no transistor kind"):
        kits.get(kit).mos(other, 1000, 150, 1)


# kit: (least Metal2-Metal3 pad, the rule it fails by, lowest metal, a metal the kit does not have).
# SKY130: via2 200 nm enclosed 85 nm each side; SG13G2: Via2 190 nm with the 50 nm endcap each side.
VIA_PADS = {
    "sky130": (370, "via2", "li", None),
    "sg13g2": (290, "V2.c1|M3.c1", "met1", "li"),
}


@pytest.mark.parametrize("kit", VIA_PADS)
def test_via_stack_limits(kit):
    pad, rule, lowest, missing = VIA_PADS[kit]
    k = kits.get(kit)
    with pytest.raises(KitError, match=rule):
        k.via_stack("met2", "met3", pad - GRID, 500)
    k.via_stack("met2", "met3", pad, pad)
    with pytest.raises(KitError, match="not a climb"):
        k.via_stack("met3", "met1", 500, 500)
    if missing:
        with pytest.raises(KitError, match="not a climb"):
            k.via_stack(missing, "met2", 500, 500)
    with pytest.raises(KitError, match="grid"):
        k.via_stack(lowest, "met3", 502, 500)
