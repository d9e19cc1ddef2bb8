import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from sibrf import kits, spiral_model as sm
from sibrf._db import db
from sibrf.checks import spiral as sc

ROOT = Path(__file__).resolve().parents[1]
SKY = sm.Record("sky130", "square", "met5", "met4", 4, 4.0, 2.0, 54.0)
SG = sm.Record("sg13g2", "octagon", "TopMetal2", "TopMetal1", 3, 4.0, 2.1, 101.0)


def rings_gds(path, record, marker=True, step_nm=0, top="spiral_t", extra_top=False):
    """n concentric square rings on the spiral metal of `record`'s kit, centred on (0, 0), the
    marker over them: a drawing whose rays read exactly w, s and d (the turns are closed, so its
    resistance is the winding's alone). `step_nm` widens every gap."""
    kit = kits.get(record.kit)
    metal, _, _, mark = sc.ROLES[record.kit]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    li = layout.layer(*kit.LAYERS[metal])
    half = round(record.d * 500)
    w, s = round(record.w * 1000), round(record.s * 1000) + step_nm
    for k in range(record.n):
        inner = half + k * (w + s)
        ring = db.Region(db.Box(-inner - w, -inner - w, inner + w, inner + w)) - db.Region(
            db.Box(-inner, -inner, inner, inner))
        cell.shapes(li).insert(ring)
    if marker:
        cell.shapes(layout.layer(*kit.LAYERS[mark])).insert(cell.bbox())
    if extra_top:
        layout.create_cell("other")
    layout.write(str(path))
    return path


def record_file(path, record):
    path.write_text(sm.record_toml(record.kit, record))
    return path


def ray(angle, strips):
    return sc.Ray(angle, strips, angle % 90 == 0)


def square_rays(record, w_nm=None, s_nm=None, d_nm=None, n=None, angles=(0, 180, 90, 270)):
    w = record.w * 1000 if w_nm is None else w_nm
    s = record.s * 1000 if s_nm is None else s_nm
    d = record.d * 1000 if d_nm is None else d_nm
    n = record.n if n is None else n
    strips = [(d / 2 + k * (w + s), d / 2 + k * (w + s) + w) for k in range(n)]
    return [ray(a, strips) for a in angles]


def r_model(record):
    return sm.model(record.kit, record)["r_dc"]


# ---- measurement

def test_a_ray_reads_a_box_edge_to_edge():
    region = db.Region(db.Box(1000, -500, 3000, 500))
    assert sc.cast(region, (0, 0), 0) == [pytest.approx((1000, 3000))]
    assert sc.cast(region, (0, 0), 180) == []


def test_a_ray_across_a_45_degree_strip_reads_its_width_across():
    # a strip of width 4 um at 45 degrees: its edges x + y = c and x + y = c + 4 um * sqrt(2)
    c, w = 10000, 4000
    dc = round(w * math.sqrt(2))
    poly = db.Polygon([db.Point(c, 0), db.Point(c + dc, 0), db.Point(0, c + dc), db.Point(0, c)])
    (a, b), = sc.cast(db.Region(poly), (0, 0), 45)
    assert a == pytest.approx(c / math.sqrt(2), abs=0.5)
    assert b - a == pytest.approx(dc / math.sqrt(2), abs=0.5)


def test_a_ray_reads_each_ring_of_a_drawing(tmp_path):
    layout, top = sc.read_gds(rings_gds(tmp_path / "t.gds", SKY), None)
    (sp,) = sc.find("sky130", layout, top)
    assert sp.centre == (0, 0)
    for angle in (0, 90, 180, 270):
        r = ray(angle, sc.cast(sp.metal, sp.centre, angle))
        assert r.widths == pytest.approx([4000] * 4)
        assert r.gaps == pytest.approx([2000] * 3)
        assert r.inner == pytest.approx(27000)


def test_a_strip_reads_as_sheet_times_squares():
    assert sc.strip_r(db.Polygon(db.Box(0, 0, 100000, 4000)), 0.03) == pytest.approx(0.03 * 25, rel=1e-9)


def test_a_closed_ring_reads_its_centre_line():
    ring = (db.Region(db.Box(0, 0, 60000, 60000)) - db.Region(db.Box(4000, 4000, 56000, 56000)))[0]
    # centre line 4 x 56 um at 4 um: 56 squares
    assert sc.strip_r(ring, 1.0) == pytest.approx(56, rel=1e-9)


def test_a_piece_that_is_no_strip_fails():
    class Blob:  # (P/2)^2 = 225 under 4 A = 400: no strip has this area and perimeter
        def area(self):
            return 100

        def perimeter(self):
            return 30

        def holes(self):
            return 0

        def bbox(self):
            return db.Box(0, 0, 10, 10)
    with pytest.raises(sc.InputError, match="no strip"):
        sc.strip_r(Blob(), 1.0)


# ---- judging: each limit just inside and just past

def test_the_record_itself_passes():
    assert sc.judge(SKY, square_rays(SKY), 1, r_model(SKY)) == []


@pytest.mark.parametrize("delta", [1, -1])
def test_a_width_one_dbu_off_on_a_flat_fails(delta):
    fails = sc.judge(SKY, square_rays(SKY, w_nm=4000 + delta), 1, r_model(SKY))
    assert any("wide" in f for f in fails)


@pytest.mark.parametrize("delta", [1, -1])
def test_a_gap_one_dbu_off_on_a_flat_fails(delta):
    fails = sc.judge(SKY, square_rays(SKY, s_nm=2000 + delta), 1, r_model(SKY))
    assert any("gap" in f for f in fails)


@pytest.mark.parametrize("delta", [1, -1])
def test_an_inner_size_one_dbu_off_fails(delta):
    fails = sc.judge(SKY, square_rays(SKY, d_nm=54000 + 2 * delta), 1, r_model(SKY))
    assert any("inner size" in f for f in fails)


@pytest.mark.parametrize("n", [3, 5])
def test_a_turn_short_or_over_fails(n):
    fails = sc.judge(SKY, square_rays(SKY, n=n), 1, r_model(SKY))
    assert any(f"{n} strips, the record has 4 turns" in f for f in fails)
    assert any("inner size not measured" in f for f in fails)


def test_diagonals_hold_to_sqrt2_grid_steps():
    tol = sc.DIAGONAL_TOL_GRIDS * 10  # the inductor2 PCell's 10 nm grid
    base = [ray(a, square_rays(SG, s_nm=2110, angles=(a,))[0].strips) for a in (0, 180)]

    def diag(dw):
        strips = [(50500 + k * 6110, 50500 + k * 6110 + 4000 + dw) for k in range(3)]
        return base + [ray(a, strips) for a in (45, 225)]
    assert sc.judge(SG, diag(tol - 0.1), 3, r_model(SG)) == []
    assert sc.judge(SG, diag(-(tol - 0.1)), 3, r_model(SG)) == []
    assert any("45 deg" in f and "wide" in f for f in sc.judge(SG, diag(tol + 0.1), 3, r_model(SG)))
    assert any("225 deg" in f for f in sc.judge(SG, diag(-(tol + 0.1)), 3, r_model(SG)))


def test_inductor2_gaps_are_the_pcells_step_wider():
    # the PCell draws s + 10 nm across the flats; the record's s itself is 10 nm off
    assert sc.judge(SG, square_rays(SG, s_nm=2110, angles=(0, 180)), 3, r_model(SG)) == []
    assert any("gap" in f for f in sc.judge(SG, square_rays(SG, s_nm=2100, angles=(0, 180)), 3, r_model(SG)))


@pytest.mark.parametrize("pieces", [2, 4])
def test_an_inductor2_in_other_than_n_pieces_fails(pieces):
    fails = sc.judge(SG, square_rays(SG, s_nm=2110, angles=(0, 180)), pieces, r_model(SG))
    assert any(f"{pieces} pieces of TopMetal2" in f for f in fails)


@pytest.mark.parametrize("error, fails", [(0.049, False), (0.051, True), (-0.049, False), (-0.051, True)])
def test_resistance_holds_to_five_percent(error, fails):
    found = sc.judge(SKY, square_rays(SKY), 1, r_model(SKY) * (1 + error))
    assert any("DC resistance" in f for f in found) == fails


def test_a_resistance_that_is_not_a_number_fails():
    assert any("DC resistance" in f for f in sc.judge(SKY, square_rays(SKY), 1, math.nan))


# ---- the command

def check(*args):
    return subprocess.run([sys.executable, "-m", "sibrf.checks.spiral", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_rings_drawn_as_recorded_pass_in_geometry_and_fail_on_resistance(tmp_path):
    # closed rings have no underpass or via: about 5 % under the model's R_dc, which counts both
    r = check(rings_gds(tmp_path / "t.gds", SKY), "--model", record_file(tmp_path / "r.toml", SKY))
    assert r.returncode == 1, r.stdout + r.stderr
    assert "turns 4/4/4/4 (n 4)" in r.stdout
    lines = r.stdout.splitlines()
    assert [line for line in lines[1:]] and all("DC resistance" in line for line in lines[1:])


def test_rings_with_a_wider_gap_fail(tmp_path):
    r = check(rings_gds(tmp_path / "t.gds", SKY, step_nm=5), "--model", record_file(tmp_path / "r.toml", SKY))
    assert r.returncode == 1
    assert "gap 1 is 2.0050 um, the record gives 2.0000 um" in r.stdout


def test_a_missing_gds_fails(tmp_path):
    r = check(tmp_path / "none.gds", "--model", record_file(tmp_path / "r.toml", SKY))
    assert r.returncode == 2 and "is missing" in r.stderr


def test_a_garbled_gds_fails(tmp_path):
    (tmp_path / "bad.gds").write_text("not a GDS\n")
    r = check(tmp_path / "bad.gds", "--model", record_file(tmp_path / "r.toml", SKY))
    assert r.returncode == 2 and "cannot be read" in r.stderr


def test_a_missing_record_fails(tmp_path):
    r = check(rings_gds(tmp_path / "t.gds", SKY), "--model", tmp_path / "none.toml")
    assert r.returncode == 2 and "cannot read the record" in r.stderr


@pytest.mark.parametrize("text, says", [
    ("kit = 'sky130'\n", "first line"),
    (f"# {sm.GENERATED}\nkit = 'sky130'\nn = 4\n", "no shape"),
    (f"# {sm.GENERATED}\nkit = [\n", "Invalid value"),
])
def test_a_garbled_record_fails(tmp_path, text, says):
    (tmp_path / "r.toml").write_text(text)
    r = check(rings_gds(tmp_path / "t.gds", SKY), "--model", tmp_path / "r.toml")
    assert r.returncode == 2 and says in r.stderr, r.stderr


def test_a_gds_without_a_spiral_fails(tmp_path):
    r = check(rings_gds(tmp_path / "t.gds", SKY, marker=False), "--model", record_file(tmp_path / "r.toml", SKY))
    assert r.returncode == 2 and "no spiral to check" in r.stderr


def test_a_gds_of_two_top_cells_needs_a_cell(tmp_path):
    gds = rings_gds(tmp_path / "t.gds", SKY, extra_top=True)
    rec = record_file(tmp_path / "r.toml", SKY)
    r = check(gds, "--model", rec)
    assert r.returncode == 2 and "name one with --cell" in r.stderr
    assert check(gds, "--model", rec, "--cell", "spiral_t").returncode == 1  # the rings' resistance
    r = check(gds, "--model", rec, "--cell", "nocell")
    assert r.returncode == 2 and "has no cell nocell" in r.stderr


def test_a_record_for_another_kits_spiral_is_refused():
    with pytest.raises(sm.SpiralError):
        sm.validate(replace(SKY, kit="nokit"))


# ---- the drawn spirals of both kits: as recorded, and drawn unlike their records

PARAMS = {"sky130": ROOT / "tests/cases/spiral_2n_sky130/params.toml",
          "sg13g2": ROOT / "tests/cases/spiral_2n_sg13g2/params.toml"}


def drawn(tmp, kit, **change):
    """Build the test instance of `kit` with some sizes changed (um, or n), and return its GDS and the
    record of the unchanged instance: a spiral drawn unlike its record."""
    from sibrf.primitives import spiral
    text = PARAMS[kit].read_text()
    for key, value in change.items():
        text = "\n".join(f"{key} = {value}" if line.startswith(f"{key} =") else line for line in text.splitlines())
    params = tmp / f"{kit}.params.toml"
    params.write_text(text + "\n")
    gds = spiral.build(params, tmp / f"{kit}.gds")
    record = sm.read_record(sm.drawn_record_path(gds))
    nominal = spiral.record(kit, {**sm.tomllib.loads(PARAMS[kit].read_text())})
    assert record == replace(nominal, **change)
    return gds, record_file(tmp / f"{kit}.nominal.toml", nominal)


def moved(gds, record, dbu_shift, out):
    """The GDS with the spiral metal right of the first gap on +x moved by `dbu_shift`: the first gap
    on +x is that much wider, and nothing else on the rays changes."""
    layout, top = sc.read_gds(gds, None)
    (sp,) = sc.find(record.kit, layout, top)
    metal = sc.ROLES[record.kit][0]
    li = layout.find_layer(*kits.get(record.kit).LAYERS[metal])
    cut_x = round(sp.centre[0] + record.d * 500 + record.w * 1000 + record.s * 500)
    top.flatten(True)
    shapes = db.Region(top.shapes(li)).merged()
    right = shapes & db.Region(db.Box(cut_x, -10 ** 8, 10 ** 8, 10 ** 8))
    top.shapes(li).clear()
    top.shapes(li).insert((shapes - right) + right.moved(dbu_shift, 0))
    layout.write(str(out))
    return out


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def nominal(request, tmp_path_factory):
    tmp = tmp_path_factory.mktemp(request.param)
    return request.param, tmp, drawn(tmp, request.param)


def test_each_kits_spiral_passes_against_its_record(nominal):
    kit, _, (gds, rec) = nominal
    r = check(gds, "--model", rec)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.startswith("spiral 1 of 1 at ") and ": pass;" in r.stdout


@pytest.mark.parametrize("shift", [1, -1])
def test_a_spiral_one_dbu_off_in_spacing_fails(nominal, shift):
    kit, tmp, (gds, rec) = nominal
    bad = moved(gds, sm.read_record(rec), shift, tmp / f"moved{shift}.gds")
    r = check(bad, "--model", rec)
    assert r.returncode == 1
    assert "ray +x: gap 1 is" in r.stdout and "ray -x: gap" not in r.stdout


def test_a_spiral_one_turn_short_fails(nominal):
    kit, tmp, (_, nominal_record) = nominal
    n = sm.read_record(nominal_record).n
    (tmp / "short").mkdir()
    gds, rec = drawn(tmp / "short", kit, n=n - 1)
    r = check(gds, "--model", rec)
    assert r.returncode == 1
    assert f"ray +x: {n - 1} strips, the record has {n} turns" in r.stdout


def test_a_spiral_one_grid_step_narrower_fails_on_width(nominal):
    kit, tmp, _ = nominal
    step = {"sky130": 0.005, "sg13g2": 0.01}[kit]
    (tmp / "narrow").mkdir()
    gds, rec = drawn(tmp / "narrow", kit, w=round(4.0 - step, 3))
    r = check(gds, "--model", rec)
    assert r.returncode == 1
    assert "ray +x: strip 1 is" in r.stdout and "DC resistance" not in r.stdout


def test_a_spiral_a_tenth_narrower_fails_on_resistance(nominal):
    # design review R8: the resistance comes from the drawing, so a narrower spiral reads higher
    kit, tmp, _ = nominal
    (tmp / "tenth").mkdir()
    gds, rec = drawn(tmp / "tenth", kit, w=3.6)
    r = check(gds, "--model", rec)
    assert r.returncode == 1
    assert "DC resistance" in r.stdout and "% from the model's" in r.stdout


def test_a_drawn_spiral_without_its_record_fails(nominal):
    kit, tmp, (gds, _) = nominal
    r = check(gds, "--model", tmp / "no.spiral.toml")
    assert r.returncode == 2 and "cannot read the record" in r.stderr
