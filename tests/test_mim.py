from pathlib import Path

import pytest

from sibrf import kits
from sibrf._db import db
from sibrf.kits.base import KitError
from sibrf.primitives import mim
from test_quad_schematic import parse_subckt

CASE = Path(__file__).parent / "cases" / "cap_mim_sky130"
SIZE = 13960  # the up-mixer's tuning MIM, ctune_w = ctune_l


def region(kit, cell, role):
    return db.Region(cell.begin_shapes_rec(kit.layer(role))).merged()


def boxes(kit, cell, role):
    return [p.bbox() for p in db.Region(cell.begin_shapes_rec(kit.layer(role))).each()]


def enclosed(outer: "db.Region", inner: "db.Region", by: int) -> bool:
    return (inner.sized(by) - outer).is_empty()


# ---- kit
@pytest.mark.parametrize("w,l", [(SIZE, SIZE), (1000, 1000), (1000, 25000), (5005, 1000)])
def test_capm_box_is_w_by_l_over_its_plates(w, l):
    k = kits.get("sky130")
    d = k.mim(w, l)
    capm = region(k, d.cell, "capm")
    assert capm.count() == 1 and capm.bbox() == db.Box(0, 0, w, l)
    assert d.boxes("top", "met4") == [db.Box(0, 0, w, l)]
    assert d.boxes("bottom", "met3") == [db.Box(-140, -140, w + 140, l + 140)]
    assert region(k, d.cell, "met4").area() >= k.rule("m4_area")
    assert (d.params["keep"], d.params["gap"]) == (1340, 1480)  # capm.11 as Magic checks it; capm.2b + 2 capm.3


@pytest.mark.parametrize("w,l", [(SIZE, SIZE), (1000, 1000), (1000, 25000)])
def test_via3_over_the_capm_as_the_rules_ask(w, l):
    k = kits.get("sky130")
    d = k.mim(w, l)
    cuts = boxes(k, d.cell, "via3")
    assert cuts and {(c.width(), c.height()) for c in cuts} == {(200, 200)}
    via3 = db.Region(cuts)
    assert enclosed(region(k, d.cell, "capm"), via3, 140)     # capm.4
    assert enclosed(region(k, d.cell, "met4"), via3, 65)      # m4.3
    assert enclosed(region(k, d.cell, "met3"), via3, 90)      # via3.4, via3.5
    assert via3.space_check(200).count() == 0                 # via3.2
    assert enclosed(region(k, d.cell, "met3"), region(k, d.cell, "capm"), 140)  # capm.3
    assert len(cuts) == len({(c.left, c.bottom) for c in cuts})


def test_the_tuning_mim_is_filled_with_via3():
    k = kits.get("sky130")
    cuts = boxes(k, k.mim(SIZE, SIZE).cell, "via3")
    assert len(cuts) == 34 * 34


@pytest.mark.parametrize("w,l,rule", [
    (995, 1000, "capm.1"),
    (1000, 995, "capm.1"),
    (1002, 1000, "grid"),
    (1000, 13962, "grid"),
    (1000.5, 1000, "grid"),
])
def test_mim_refused_before_drawing(w, l, rule):
    k = kits.get("sky130")
    before = k.layout.cells()
    with pytest.raises(KitError, match=rule):
        k.mim(w, l)
    with pytest.raises(KitError, match=rule):
        k.spice_mim("C1", "TOP", "BOT", w, l)
    with pytest.raises(KitError, match=rule):
        k.mim_farad(w, l)
    assert k.layout.cells() == before


def test_mim_at_least_width_draws_once():
    k = kits.get("sky130")
    d = k.mim(1000, 1000)
    assert k.mim(1000, 1000) is d
    assert k.layout.cells() == 1


def test_spice_mim_line_as_xschem_writes_it():
    k = kits.get("sky130")
    assert (k.spice_mim("CTP", "RFP", "VSS", SIZE, SIZE)
            == "XCTP RFP VSS sky130_fd_pr__cap_mim_m3_1 W=13.96 L=13.96 MF=1 m=1")
    assert k.spice_mim("C1", "A", "B", 1000, 20005).endswith(" W=1 L=20.005 MF=1 m=1")


def test_another_kit_draws_no_mim():
    k = kits.get("sg13g2")
    with pytest.raises(KitError, match="draws no MIM"):
        k.mim(SIZE, SIZE)
    with pytest.raises(KitError, match="draws no MIM"):
        k.spice_mim("C1", "A", "B", SIZE, SIZE)


def test_via_stack_climbs_to_met4():
    k = kits.get("sky130")
    d = k.via_stack("met2", "met4", 1000, 500)
    via3 = db.Region(boxes(k, d.cell, "via3"))
    assert via3.count() == 2
    assert enclosed(region(k, d.cell, "met3"), via3, 90) and enclosed(region(k, d.cell, "met4"), via3, 90)
    assert len(boxes(k, k.via_stack("met3", "met4", 380, 380).cell, "via3")) == 1
    with pytest.raises(KitError, match="holds no via3"):
        k.via_stack("met3", "met4", 375, 500)


# ngspice ac at 10 MHz of the kit's continuous model (.lib tt, hh, ll of the combined library), from
#   cd /work/main/build/helper_mim && python3 mim_ac.py
NGSPICE_FARAD = {
    "typical": {(13960, 13960): 3.981842e-13, (1000, 1000): 2.645000e-15, (5000, 20000): 2.075450e-13},
    "high": {(13960, 13960): 4.499739e-13, (1000, 1000): 3.456556e-15, (5000, 20000): 2.367926e-13},
    "low": {(13960, 13960): 3.496280e-13, (1000, 1000): 1.981185e-15, (5000, 20000): 1.804529e-13},
}


@pytest.mark.parametrize("corner", list(NGSPICE_FARAD))
def test_mim_farad_against_ngspice(corner):
    k = kits.get("sky130")
    for (w, l), sim in NGSPICE_FARAD[corner].items():
        assert k.mim_farad(w, l, corner) == pytest.approx(sim, rel=1e-6), (w, l)


def test_mim_farad_orders_the_corners_and_refuses_an_unknown_one():
    k = kits.get("sky130")
    low, typical, high = (k.mim_farad(SIZE, SIZE, c) for c in ("low", "typical", "high"))
    assert low < typical < high
    assert k.mim_farad(2000, 1000) == pytest.approx(k.mim_farad(1000, 2000))
    with pytest.raises(KitError, match="no capacitor corner 'wcs'"):
        k.mim_farad(SIZE, SIZE, "wcs")


# ---- test instance
def test_instance_pins_on_their_plates():
    k = kits.get("sky130")
    top = mim.make(k, SIZE, SIZE, name="cap_mim_sky130")
    texts = {}
    for role in ("met3", "met4"):
        for s in top.shapes(k.layer(role + ".label")).each():
            texts[s.text.string] = (role, s.text.trans.disp)
    assert set(texts) == {"TOP", "BOT"}
    role, at = texts["TOP"]
    assert role == "met4" and region(k, top, "met4").interacting(db.Region(db.Box(at, at).enlarged(1, 1))).count()
    role, at = texts["BOT"]
    assert role == "met3" and not region(k, top, "capm").interacting(db.Region(db.Box(at, at).enlarged(1, 1))).count()
    assert region(k, top, "met3").count() == 1


def test_params_and_netlist_agree_with_the_hand_schematic():
    p = mim.load_params(CASE / "params.toml")
    assert (p["w_nm"], p["l_nm"]) == (SIZE, SIZE)
    ports, insts = parse_subckt(CASE / "cap_mim_sky130.spice", p["cell"])
    assert ports == mim.PORTS
    assert [(nets, model, prm) for _, nets, model, prm in insts] == [
        (["TOP", "BOT"], "sky130_fd_pr__cap_mim_m3_1", {"w": "13.96", "l": "13.96", "mf": "1", "m": "1"})]
    assert mim.netlist(p["kit"], p["w_nm"], p["l_nm"], p["cell"]).splitlines()[1] == \
        "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=13.96 L=13.96 MF=1 m=1"


@pytest.mark.parametrize("text,says", [
    ('kit = "sky130"\ncell = "c"\nw_nm = 13960\n', "l_nm is missing"),
    ('kit = "sky130"\ncell = "c"\nw_nm = 13.96\nl_nm = 13960\n', "no int"),
    ('kit = "sky130"\ncell = "c"\nw_nm = 13960\nl_nm = \n', "not TOML"),
])
def test_garbled_params_are_refused(tmp_path, text, says):
    p = tmp_path / "params.toml"
    p.write_text(text)
    with pytest.raises(ValueError, match=says):
        mim.load_params(p)
    with pytest.raises(FileNotFoundError):
        mim.load_params(tmp_path / "none.toml")


def test_build_writes_the_gds_and_fails_plainly(tmp_path):
    out = tmp_path / "cap.gds"
    assert mim.main([str(CASE / "params.toml"), "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == "cap_mim_sky130"
    bad = tmp_path / "bad.toml"
    bad.write_text('kit = "sky130"\ncell = "c"\nw_nm = 995\nl_nm = 13960\n')
    assert mim.main([str(bad), "--out", str(tmp_path / "bad.gds")]) == 1
    assert not (tmp_path / "bad.gds").exists()
