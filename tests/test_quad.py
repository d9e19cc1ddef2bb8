"""The switching quad: its drawn centroid, per-switch widths, pins, and its parameter file."""
from collections import Counter
from pathlib import Path

import pytest

from sibrf import kits, place
from sibrf._db import db
from sibrf.primitives import quad
from helpers_metal import port_nets

CASE = Path(__file__).parent / "cases" / "quad_sky130"
WF = {"M11": 1000, "M12": 1000, "M13": 1000, "M14": 1000}


def draw(wf=WF, **kw):
    k = kits.get("sky130")
    top = quad.make(k, 150, 4, dict(wf), **kw)
    return k, top


def units(k, top):
    """(slot column, row, diff box in top coordinates, cell name) of every unit transistor."""
    diff = k.layer("diff")
    out = []
    for inst in top.each_inst():
        c = inst.cell
        if not c.name.startswith(f"sibrf_{k.NMOS}_"):
            continue
        b = c.bbox_per_layer(diff).transformed(inst.trans)
        out.append((b, c.name))
    xs = sorted({b.left for b, _ in out})
    ys = sorted({b.center().y for b, _ in out})
    ymid = (ys[0] + ys[-1]) / 2
    return [(xs.index(b.left), int(b.center().y > ymid), b, n) for b, n in out]


def switch_of(col, row, pattern=quad.PATTERN):
    ch = place.parse(pattern)[row][col]
    return quad.SYMBOLS.get(ch, "dummy")


def centroids(k, top):
    acc = {}
    for col, row, b, _ in units(k, top):
        sw = switch_of(col, row)
        a = b.area()
        sx, sy, sa = acc.get(sw, (0, 0, 0))
        acc[sw] = (sx + a * b.center().x, sy + a * b.center().y, sa + a)
    return {sw: (sx / sa, sy / sa) for sw, (sx, sy, sa) in acc.items()}


def test_twelve_units_eight_switch_units_four_dummies():
    k, top = draw()
    u = units(k, top)
    assert len(u) == 12
    assert Counter(switch_of(c, r) for c, r, _, _ in u) == {"M11": 2, "M12": 2, "M13": 2, "M14": 2, "dummy": 4}


@pytest.mark.parametrize("halved", [None, "M12", "M13"])
def test_drawn_switches_share_one_centroid(halved):
    wf = dict(WF)
    if halved:
        wf[halved] = 500
    k, top = draw(wf)
    cs = centroids(k, top)
    ref = cs["M11"]
    for sw in ("M12", "M13", "M14"):
        assert cs[sw][0] == pytest.approx(ref[0], abs=1.0)
        assert cs[sw][1] == pytest.approx(ref[1], abs=1.0)


def test_halving_one_switch_changes_that_switch_alone():
    k0, t0 = draw()
    wf = dict(WF, M12=500)
    k1, t1 = draw(wf)
    a = {(c, r): n for c, r, _, n in units(k0, t0)}
    b = {(c, r): n for c, r, _, n in units(k1, t1)}
    changed = {switch_of(c, r) for (c, r) in a if a[(c, r)] != b[(c, r)]}
    assert changed == {"M12"}
    n0 = quad.netlist("sky130", 150, 4, WF).splitlines()
    n1 = quad.netlist("sky130", 150, 4, wf).splitlines()
    diff = [line.split()[0] for line0, line in zip(n0, n1) if line0 != line]
    assert diff == ["XM12a", "XM12b"]


def test_every_port_is_labelled_once_on_metal():
    k, top = draw()
    seen = Counter()
    for role in ("met1", "met2", "met3"):
        for s in top.shapes(k.layer(role + ".label")).each():
            if s.is_text():
                seen[s.text.string] += 1
    assert seen == Counter({p: 1 for p in quad.PORTS})


def test_gradient_sees_the_pairs_alike():
    p = quad.PATTERN
    for gx, gy in ((1.0, 0.0), (0.0, 1.0), (0.7, -0.4)):
        s = {sw: place.gradient_shift(p, ch, gx, gy) for ch, sw in quad.SYMBOLS.items()}
        assert s["M11"] - s["M12"] == pytest.approx(s["M14"] - s["M13"])
        assert s["M11"] - s["M12"] == pytest.approx(0.0)


@pytest.mark.parametrize("pattern,msg", [
    ("xABCDx/xDCBAx/xABCDx", "two rows"),
    ("ABCDxx/xDCBAx", "dummy"),
    ("xABCCx/xDCBAx", "units"),
])
def test_bad_patterns_raise(pattern, msg):
    k = kits.get("sky130")
    with pytest.raises(place.PatternError, match=msg):
        quad.make(k, 150, 4, dict(WF), pattern=pattern)


def test_undrawable_width_raises_before_drawing():
    k = kits.get("sky130")
    with pytest.raises(ValueError, match="difftap.2"):
        quad.make(k, 150, 4, dict(WF, M14=415))
    assert not any(c.name == "quad" for c in k.layout.each_cell())


# ---- parameter file
def write(tmp_path, text):
    p = tmp_path / "params.toml"
    p.write_text(text)
    return p


GOOD = (CASE / "params.toml").read_text()


def test_case_params_load():
    prm = quad.load_params(CASE / "params.toml")
    assert prm["cell"] == "quad_sky130" and set(prm["wf_nm"]) == set(quad.NETS)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        quad.load_params(tmp_path / "none.toml")


def test_garbled_params_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not TOML"):
        quad.load_params(write(tmp_path, GOOD.replace("nf = 4", "nf = = 4")))


@pytest.mark.parametrize("old,new,msg", [
    ("nf = 4", "", "nf is missing"),
    ("nf = 4", 'nf = "4"', "no int"),
    ("M13 = 1000", "", "wf_nm.M13"),
    ("M13 = 1000", "M13 = 1000\nM15 = 1000", "unknown switches"),
    ("M12 = 1000", "M12 = 1000.0", "wf_nm.M12"),
])
def test_incomplete_params_file_fails(tmp_path, old, new, msg):
    assert old in GOOD
    with pytest.raises(ValueError, match=msg):
        quad.load_params(write(tmp_path, GOOD.replace(old, new, 1)))


def test_cli_fails_on_missing_file(tmp_path, capsys):
    assert quad.main([str(tmp_path / "none.toml"), "--out", str(tmp_path / "x.gds")]) == 1
    assert "missing" in capsys.readouterr().err


# ---- the hand-written schematic agrees with the primitive's own netlist (switches; dummies aside)
def devices(text):
    out = Counter()
    for line in text.splitlines():
        t = line.split()
        if not t or not t[0].upper().startswith("X") or len(t) < 6:
            continue
        nets = tuple(t[1:5])
        if set(nets) == {"VSS"}:
            continue  # a dummy, shorted to VSS
        kv = {k.lower(): v.lower().removesuffix("u") for k, v in (x.split("=", 1) for x in t[6:] if "=" in x)}
        w_um = float(kv["w"])
        out[(nets, t[5], float(kv["l"]))] += w_um
    return out


@pytest.mark.parametrize("case", ["quad_sky130", "quad_sky130_min", "quad_sg13g2", "quad_sg13g2_min"])
def test_schematic_matches_generator_netlist(case):
    d = CASE.parent / case
    prm = quad.load_params(d / "params.toml")
    sch = (d / f"{case}.spice").read_text()
    gen = quad.netlist(prm["kit"], prm["l_nm"], prm["nf"], prm["wf_nm"], prm["units"], name=prm["cell"])
    a, b = devices(sch), devices(gen)
    assert set(a) == set(b)
    for key in a:
        assert a[key] == pytest.approx(b[key])


# ---- sibrf also runs inside KLayout (`klayout -zz`, KLayout's own Python), as SG13G2 builds will
def test_klayout_zz_draws_the_same_quad(tmp_path):
    import shutil
    import subprocess
    exe = shutil.which("klayout")
    assert exe, "klayout is not installed"
    root = Path(__file__).resolve().parents[1]
    out_k = tmp_path / "k.gds"
    script = tmp_path / "draw.py"
    script.write_text(
        "import sys\n"
        f"sys.path.insert(0, {str(root)!r})\n"
        "from sibrf.primitives import quad\n"
        f"quad.build({str(CASE / 'params.toml')!r}, {str(out_k)!r})\n")
    r = subprocess.run([exe, "-zz", "-r", str(script)], capture_output=True, text=True, timeout=120)
    assert r.returncode == 0 and out_k.is_file(), r.stdout + r.stderr
    out_p = tmp_path / "p.gds"
    quad.build(CASE / "params.toml", out_p)
    a, b = db.Layout(), db.Layout()
    a.read(str(out_k))
    b.read(str(out_p))
    assert db.LayoutDiff().compare(a, b)


def test_narrow_gate_strip_passes_crossing_stubs_beside_it():
    # column 1: M12 (LON, upper bus) below, M11 (LOP, lower bus) above: with one finger their stubs
    # leave the strip, each on its own side, and the LO nets stay apart
    k = kits.get("sky130")
    top = quad.make(k, 150, 1, dict(WF), pattern="xBADCx/xABCDx")
    assert port_nets(k, top) == sorted(quad.PORTS)
    k = kits.get("sg13g2")
    top = quad.make(k, 130, 1, dict(WF), pattern="xBADCx/xABCDx")
    assert port_nets(k, top) == sorted(quad.PORTS)


# ---- one generator, two kits
def topology(kit_name, l_nm):
    k = kits.get(kit_name)
    top = quad.make(k, l_nm, 4, dict(WF))
    slots = Counter((c, r, switch_of(c, r)) for c, r, _, _ in units(k, top))
    labels = Counter()
    for role in ("met1", "met2", "met3"):
        for s in top.shapes(k.layer(role + ".label")).each():
            if s.is_text():
                labels[(s.text.string, role)] += 1
    nets = [tuple(line.split()[:5]) for line in quad.netlist(kit_name, l_nm, 4, WF).splitlines()]
    return slots, labels, nets


def test_both_kits_draw_the_same_topology():
    a = topology("sky130", 150)
    b = topology("sg13g2", 130)
    assert a[0] == b[0] and sum(a[0].values()) == 12
    assert a[1] == b[1] and {n for n, _ in b[1]} == set(quad.PORTS)
    assert a[2] == b[2] and len(b[2]) == 10


def test_sg13g2_switches_share_one_centroid_and_ports_are_labelled():
    k = kits.get("sg13g2")
    top = quad.make(k, 130, 4, dict(WF, M13=500))
    cs = centroids(k, top)
    for sw in ("M12", "M13", "M14"):
        assert cs[sw] == (pytest.approx(cs["M11"][0], abs=1.0), pytest.approx(cs["M11"][1], abs=1.0))
    assert {c.name for c in k.layout.each_cell()} >= {"sibrf_sg13_lv_nmos_w500_l130_nf4"}


def test_sg13g2_netlist_lines():
    n = quad.netlist("sg13g2", 130, 4, dict(WF, M12=500), name="q").splitlines()
    assert n[0] == ".subckt q LOP LON S1 S2 OUTP OUTN VSS"
    assert n[1] == "XM11a OUTP LOP S1 VSS sg13_lv_nmos w=4u l=0.13u ng=4"
    assert n[3] == "XM12a OUTN LON S1 VSS sg13_lv_nmos w=2u l=0.13u ng=4"


def test_undrawable_sg13g2_width_raises_before_drawing():
    k = kits.get("sg13g2")
    with pytest.raises(ValueError, match="Cnt.a"):
        quad.make(k, 130, 4, dict(WF, M14=295))
    assert not any(c.name == "quad" for c in k.layout.each_cell())


def test_netlist_of_nokit_fails():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        quad.netlist("nokit", 130, 4, WF)
