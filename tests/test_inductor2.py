import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from sibrf import kits, spiral_model
from sibrf._db import db
from sibrf.primitives import inductor2

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "spiral_2n_sg13g2"
PARAMS = CASE / "params.toml"
DESIGN = ROOT / "designs" / "upmixer" / "sg13g2" / "spiral.toml"
A2, P2 = inductor2.MAGIC_CAP["topmetal2"]
A1, P1 = inductor2.MAGIC_CAP["topmetal1"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds = tmp_path_factory.mktemp("inductor2") / "spiral_2n_sg13g2.gds"
    inductor2.build(PARAMS, gds)
    return gds, spiral_model.drawn_record_path(gds)


def params_file(tmp_path, **change):
    values = {"kit": '"sg13g2"', "cell": '"spiral_x"', "n": "3", "w": "4.0", "s": "2.1", "d": "101.0"}
    values.update(change)
    p = tmp_path / "params.toml"
    p.write_text("".join(f"{k} = {v}\n" for k, v in values.items()))
    return p


def instance_line(text):
    lines = [line for line in text.splitlines() if line.startswith("X1 ")]
    assert len(lines) == 1
    m = re.fullmatch(r"X1 P1 P2 SUB inductor2 w=(\S+)u s=(\S+)u d=(\S+)u nr_r=(\d+)", lines[0])
    assert m, lines[0]
    return float(m[1]), float(m[2]), float(m[3]), int(m[4])


# SIZES

def test_least_inner_size_is_drawn_and_one_grid_step_under_it_refused():
    least = round(spiral_model.inductor2_min_d(4.0, 2.1, 3) * 1000)
    least = -(-least // 10) * 10
    assert inductor2.record(3, 4000, 2100, least).d == least / 1000
    with pytest.raises(spiral_model.SpiralError, match="smaller"):
        inductor2.record(3, 4000, 2100, least - 10)


@pytest.mark.parametrize("w, s, d, says", [
    (1990, 2100, 101000, "under the kit's least TopMetal2 width"),
    (4000, 2090, 101000, "under the kit's least TopMetal2 spacing"),
    (4005, 2100, 101000, "off the 0.01 um grid"),
    (4000, 2105, 101000, "off the 0.01 um grid"),
    (4000, 2100, 101005, "off the 0.01 um grid"),
    (4000.5, 2100, 101000, "whole number of nm"),
    (math.inf, 2100, 101000, "whole number of nm"),
])
def test_sizes_the_pcell_would_change_are_refused(w, s, d, says):
    with pytest.raises(spiral_model.SpiralError, match=says):
        inductor2.record(3, w, s, d)


def test_one_turn_is_refused_two_pass():
    with pytest.raises(spiral_model.SpiralError, match="one turn"):
        inductor2.record(1, 4000, 2100, 30000)
    assert inductor2.record(2, 4000, 2100, 50000).n == 2


def test_least_width_and_spacing_pass():
    d = -(-round(spiral_model.inductor2_min_d(2.0, 2.1, 2) * 1000) // 10) * 10
    assert inductor2.record(2, 2000, 2100, d).w == 2.0


def test_make_refuses_sizes_before_it_draws():
    kit = kits.get("sg13g2")
    with pytest.raises(spiral_model.SpiralError):
        inductor2.make(kit, 3, 4000, 2100, 20000, "bad")
    assert kit.layout.cells() == 0


def test_make_outside_klayout_names_the_missing_library_and_draws_nothing():
    kit = kits.get("sg13g2")
    with pytest.raises(inductor2.Inductor2Error, match="SG13_dev library is not loaded"):
        inductor2.make(kit, 3, 4000, 2100, 101000, "spiral_x")
    assert kit.layout.cells() == 0


def test_make_refuses_another_kit():
    with pytest.raises(inductor2.Inductor2Error, match="sg13g2"):
        inductor2.make(kits.get("sky130"), 3, 4000, 2100, 101000, "spiral_x")


# WHAT THE PCELL DREW

def drawn_cell(width, pins):
    kit = kits.get("sg13g2")
    cell = kit.new_cell("drawn")
    if width:
        kit.box(cell, "topmetal2", -(width // 2), 0, width - width // 2, 4000)
    for x in pins:
        kit.box(cell, "topmetal1.pin", x - 2000, -1000, x + 2000, 1000)
    return kit, cell


def test_check_drawn_takes_the_outer_size_to_the_grid():
    expected = inductor2.outer_size(3, 4000, 2100, 101000)
    assert expected == 133440
    for width in (expected - 5, expected + 5):
        kit, cell = drawn_cell(width, (-12865, 12865))
        inductor2.check_drawn(kit, cell, 3, 4000, 2100, 101000)
    for width in (expected - 10, expected + 10):
        kit, cell = drawn_cell(width, (-12865, 12865))
        with pytest.raises(inductor2.Inductor2Error, match="changed the sizes"):
            inductor2.check_drawn(kit, cell, 3, 4000, 2100, 101000)


def test_check_drawn_orders_the_feeds_from_the_left_in_either_order():
    for pins in ((-12865, 12865), (12865, -12865)):
        kit, cell = drawn_cell(133440, pins)
        feeds = inductor2.check_drawn(kit, cell, 3, 4000, 2100, 101000)
        assert [f.center().x for f in feeds] == [-12865, 12865]


def test_check_drawn_fails_on_nothing_drawn_and_on_other_pins():
    kit, cell = drawn_cell(0, (-12865, 12865))
    with pytest.raises(inductor2.Inductor2Error, match="no TopMetal2"):
        inductor2.check_drawn(kit, cell, 3, 4000, 2100, 101000)
    for pins in ((-12865,), (-12865, 0, 12865)):
        kit, cell = drawn_cell(133440, pins)
        with pytest.raises(inductor2.Inductor2Error, match="TopMetal1 pins"):
            inductor2.check_drawn(kit, cell, 3, 4000, 2100, 101000)


# PARAMETERS AND SCHEMATIC

def test_params_equal_the_design_point():
    p = inductor2.load_params(PARAMS)
    design = spiral_model.read_record(DESIGN)
    assert inductor2.record_of(p) == design
    assert p["cell"] == "spiral_2n_sg13g2"


def test_schematic_is_the_netlist_of_the_params():
    p = inductor2.load_params(PARAMS)
    nm = p["nm"]
    want = inductor2.netlist("sg13g2", p["n"], nm["w"], nm["s"], nm["d"], p["cell"])
    schematic = (CASE / "spiral_2n_sg13g2.spice").read_text()
    assert instance_line(schematic) == instance_line(want) == (4.0, 2.1, 101.0, 3)
    assert ".subckt spiral_2n_sg13g2 P1 P2 SUB" in schematic


@pytest.mark.parametrize("change, says", [
    ({"kit": '"nokit"'}, "inductor2 is a cell of sg13g2"),
    ({"d": "101.005"}, "off the 0.01 um grid"),
    ({"w": "4.0000001"}, "no whole number of nm"),
    ({"d": "20.0"}, "smaller"),
    ({"n": "3.0"}, "n = 3.0 is no int"),
])
def test_bad_params_are_refused(tmp_path, change, says):
    with pytest.raises(ValueError, match=says):
        inductor2.load_params(params_file(tmp_path, **change))


def test_missing_and_garbled_params_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        inductor2.load_params(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("n = [\n")
    with pytest.raises(ValueError, match="not TOML"):
        inductor2.load_params(bad)


# BUILD

def test_record_equals_the_params(built):
    gds, rec = built
    assert gds.is_file()
    assert rec.read_text().startswith(f"# {spiral_model.GENERATORS[1]} {PARAMS};")
    assert spiral_model.read_record(rec) == inductor2.record_of(inductor2.load_params(PARAMS))


def test_built_cell_has_its_ports_and_the_pcell_sizes(built):
    gds, _ = built
    layout = db.Layout()
    layout.read(str(gds))
    assert [c.name for c in layout.top_cells()] == ["spiral_2n_sg13g2"]
    kit = kits.get("sg13g2", layout)
    top = layout.top_cells()[0]
    ports = inductor2.port_points(top, kit)
    assert ports["P1"].x < 0 < ports["P2"].x
    turns = db.Region(top.shapes(kit.layer("topmetal2")))
    assert turns.bbox().width() == inductor2.outer_size(3, 4000, 2100, 101000)


def test_build_fails_when_the_library_is_missing(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    out = tmp_path / "spiral.gds"
    out.write_text("stale")
    monkeypatch.setenv("KLAYOUT_PATH", str(empty))
    with pytest.raises(inductor2.Inductor2Error, match="SG13_dev library is not loaded"):
        inductor2.build(PARAMS, out)
    assert not out.exists()
    assert not spiral_model.drawn_record_path(out).exists()


def test_build_fails_without_klayout_and_checks_sizes_first(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(inductor2.Inductor2Error, match="klayout is not on PATH"):
        inductor2.build(PARAMS, tmp_path / "spiral.gds")
    with pytest.raises(spiral_model.SpiralError, match="smaller"):
        inductor2.build(params_file(tmp_path, d="20.0"), tmp_path / "spiral.gds")


# EXTRACTED NETLIST

def test_extracted_sizes_equal_the_record(built):
    gds, rec = built
    text = inductor2.extracted(gds, rec)
    assert text.startswith(f"* {inductor2.GENERATED} --extracted ")
    r = spiral_model.read_record(rec)
    assert instance_line(text) == (r.w, r.s, r.d, r.n)
    assert ".subckt spiral_2n_sg13g2 P1 P2 SUB" in text


def test_extracted_capacitance_near_the_hand_figure_of_the_record(built):
    # By hand from the record: the centre line times w on TopMetal2, the outline of the outer and the
    # inner turn as free edge, two feeds of spiral_model.leads on TopMetal1 with both sides free.
    # 47.9 fF; the drawing holds the crossings, which the hand figure leaves out.
    gds, rec = built
    r = spiral_model.read_record(rec)
    feed, _ = spiral_model.leads(r)
    outline = spiral_model.PERIMETER["octagon"] * (r.d + spiral_model.outer(r))
    hand = (spiral_model.winding_length(r) * r.w * A2 + outline * P2 + feed * r.w * A1 + 2 * feed * P1) * 1e-18
    assert hand == pytest.approx(47.9e-15, rel=0.01)
    c = inductor2.wiring(gds)["c"]
    assert c["P1"] + c["P2"] == pytest.approx(hand, rel=0.15)
    assert c["P1"] == pytest.approx(c["P2"], rel=0.01)


def synthetic(tmp_path, p1_x=-50000, p2_x=50000, name="syn"):
    """TopMetal2 symmetric about x = 0: an isolated strip on the left, two strips 2.1 um apart on the
    right, the right's lower strip over a TopMetal1 square, and a square bridge across x = 0."""
    kit = kits.get("sg13g2")
    top = kit.new_cell(name)
    kit.box(top, "topmetal2", -60000, 0, -20000, 4000)
    kit.box(top, "topmetal2", 20000, 0, 60000, 4000)
    kit.box(top, "topmetal2", 20000, 6100, 60000, 10100)
    kit.box(top, "topmetal1", 30000, 0, 34000, 4000)
    kit.box(top, "topmetal2", -2000, 30000, 2000, 34000)
    for text, x in (("P1", p1_x), ("P2", p2_x)):
        top.shapes(kit.layer("topmetal1.label")).insert(db.Text(text, db.Trans(x, 2000)))
    top.shapes(kit.layer("met1.label")).insert(db.Text("SUB", db.Trans(0, -20000)))
    gds = tmp_path / f"{name}.gds"
    kit.layout.write(str(gds))
    return gds


def test_wiring_equals_the_hand_figure(tmp_path):
    # left: strip 40 x 4 um, 160 um2 and 88 um of free edge, plus half the bridge, 8 um2 and 8 um
    # right: strips of 320 um2 less 16 um2 over TopMetal1, 96 um free (the facing sides are not),
    # TopMetal1 16 um2 and 16 um, plus half the bridge
    c = inductor2.wiring(synthetic(tmp_path))
    left = (168 * A2 + 96 * P2) * 1e-18
    right = (312 * A2 + 104 * P2 + 16 * A1 + 16 * P1) * 1e-18
    assert left == pytest.approx(3.5359e-15, rel=1e-4)
    assert c["c"]["P1"] == pytest.approx(left, rel=1e-9)
    assert c["c"]["P2"] == pytest.approx(right, rel=1e-9)
    assert c["halves"]["P2"]["topmetal1"] == pytest.approx((16.0, 16.0))


def test_wiring_gives_each_port_its_own_half_in_either_order(tmp_path):
    c = inductor2.wiring(synthetic(tmp_path, p1_x=50000, p2_x=-50000))
    assert c["c"]["P2"] < c["c"]["P1"]
    assert c["halves"]["P1"]["topmetal1"] == pytest.approx((16.0, 16.0))


def test_wiring_refuses_ports_on_one_side(tmp_path):
    with pytest.raises(inductor2.Inductor2Error, match="either side"):
        inductor2.wiring(synthetic(tmp_path, p1_x=40000, p2_x=50000))


def test_free_edges_end_at_magics_halo():
    dbu = 0.001
    for gap, free in ((7990, 96000), (8000, 176000)):
        region = db.Region(db.Box(0, 0, 40000, 4000)) + db.Region(db.Box(0, 4000 + gap, 40000, 8000 + gap))
        assert inductor2.free_edges(region, inductor2.MAGIC_HALO, dbu).length() == free


def test_missing_or_garbled_inputs_fail(built, tmp_path):
    gds, rec = built
    with pytest.raises(inductor2.Inductor2Error, match="missing"):
        inductor2.extracted(tmp_path / "none.gds", rec)
    with pytest.raises(spiral_model.SpiralError, match="cannot read"):
        inductor2.extracted(gds, tmp_path / "none.toml")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("no GDS\n")
    with pytest.raises(inductor2.Inductor2Error, match="cannot be read"):
        inductor2.extracted(garbled, rec)
    other = tmp_path / "other.spiral.toml"
    record = replace(spiral_model.read_record(rec), d=99.0)
    other.write_text(spiral_model.record_toml("sg13g2", record, f"{spiral_model.GENERATORS[1]} test"))
    with pytest.raises(inductor2.Inductor2Error, match="not of this drawing"):
        inductor2.extracted(gds, other)


def test_cli_writes_nothing_on_a_failure(built, tmp_path):
    gds, rec = built
    out = tmp_path / "own" / "x.spice"
    assert inductor2.main(["--extracted", str(tmp_path / "none.gds"), "--model", str(rec), "--out", str(out)]) == 1
    assert not out.exists()
    assert inductor2.main(["--extracted", str(gds), "--model", str(rec), "--out", str(out)]) == 0
    assert out.read_text() == inductor2.extracted(gds, rec)
