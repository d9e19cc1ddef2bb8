import math
import os
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from sibrf import spiral_model as sm

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
TONES = (3.52e9, 3.696e9, 4.048e9, 4.224e9, 4.576e9, 4.752e9)
R_L = 50.0
C_NODE = 150e-15
# The hand formula lumps the spiral's capacitance at RFP, the network has it behind R_L and the
# substrate. That moves |Z| by at most 2.0 % at 150 fF; doubling or halving L or the node
# capacitance moves it by 6.2 % or more.
TOLERANCE = 0.03


# GEOMETRY AND INDUCTANCE

def neumann_square(record: sm.Record) -> float:
    """Partial-inductance sum over the centre line of a drawn square spiral (Greenhouse's method):
    Neumann's integral between parallel straight segments, each strip's own term at the geometric
    mean distance of a thin strip from itself, w exp(-3/2)."""
    def primitive(u, dist):
        return u * math.asinh(u / dist) - math.sqrt(u * u + dist * dist)

    side, pitch = sm.outer(record) - record.w, record.w + record.s
    x = y = 0.0
    points = [(x, y)]
    for k in range(1, 4 * record.n + 1):
        length = side if k == 1 else side - ((k - 2) // 2) * pitch
        dx, dy = ((1, 0), (0, 1), (-1, 0), (0, -1))[(k - 1) % 4]
        x, y = x + dx * length, y + dy * length
        points.append((x, y))
    segments = [("x", a[1], a[0], b[0]) if a[1] == b[1] else ("y", a[0], a[1], b[1])
                for a, b in zip(points, points[1:])]
    total = 0.0
    for axis1, c1, a1, a2 in segments:
        for axis2, c2, b1, b2 in segments:
            if axis1 != axis2:
                continue
            sign = (1 if a2 > a1 else -1) * (1 if b2 > b1 else -1)
            (lo1, hi1), (lo2, hi2) = sorted((a1, a2)), sorted((b1, b2))
            dist = abs(c1 - c2) or record.w * math.exp(-1.5)
            total += sign * (primitive(hi1 - lo2, dist) - primitive(lo1 - lo2, dist)
                             - primitive(hi1 - hi2, dist) + primitive(lo1 - hi2, dist))
    return sm.MU0 / (4 * math.pi) * total * 1e-6


@pytest.mark.parametrize("n,w,s,d", [(4, 4.0, 2.0, 54.0), (2, 8.0, 2.0, 150.0), (3, 4.0, 2.0, 90.5),
                                     (5, 4.0, 2.0, 33.5), (6, 10.0, 4.0, 100.0)])
def test_wheeler_square_agrees_with_neumann_sum(n, w, s, d):
    record = sm.validate(sm.Record("sky130", "square", "met5", "met4", n, w, s, d))
    assert sm.l_wheeler(record) == pytest.approx(neumann_square(record), rel=0.05)


def test_wheeler_octagon_agrees_with_the_kits_estimate():
    # the SG13_dev inductor2 PCell states lEstim = 33.303 pH for its default (w 2u, s 2.1u, d 15.48u, one turn)
    record = sm.validate(sm.Record("sg13g2", "octagon", "TopMetal2", "TopMetal1", 1, 2.0, 2.1, 15.48))
    assert sm.l_wheeler(record) == pytest.approx(33.303e-12, rel=0.10)


@pytest.mark.parametrize("kit", KITS)
def test_design_point(kit):
    record = sm.design(kit)
    assert sm.l_wheeler(record) == pytest.approx(2e-9, rel=0.01)
    assert sm.l_current_sheet(record) == pytest.approx(sm.l_wheeler(record), rel=0.10)
    assert sm.fill(record) < 0.5


def test_design_refuses_turns_that_cannot_reach_the_target():
    with pytest.raises(sm.SpiralError, match="cannot reach"):
        sm.design("sky130", l_target=1e-3)


# RECORDS THAT CANNOT BE DRAWN

def sky(**change):
    return replace(sm.design("sky130"), **change)


def ihp(**change):
    return replace(sm.design("sg13g2"), **change)


@pytest.mark.parametrize("record,pattern", [
    (lambda: sky(w=0.0), "positive"),
    (lambda: sky(w=-4.0), "positive"),
    (lambda: sky(s=0.0), "positive"),
    (lambda: sky(d=float("nan")), "positive"),
    (lambda: sky(n=0), "whole number"),
    (lambda: sky(n=3.5), "whole number"),
    (lambda: sky(w=1.595), "least met5 width"),
    (lambda: sky(s=1.595), "least met5 spacing"),
    (lambda: sky(w=4.002), "grid"),
    (lambda: sky(d=2 * (2 * 4.0 + 2.0 + 2 * 1.6) - 0.01), "smaller than"),   # the primitive's jog room
    (lambda: ihp(w=1.99), "least TopMetal2 width"),
    (lambda: ihp(s=2.095), "least TopMetal2 spacing"),
    (lambda: ihp(d=71.66), "smaller than"),   # the PCell's least d is 71.675 um
    (lambda: sky(shape="octagon"), "square on met5"),
])
def test_record_that_cannot_be_drawn_raises(record, pattern):
    with pytest.raises(sm.SpiralError, match=pattern):
        sm.validate(record())


def test_records_at_the_limits_pass():
    sm.validate(sky(w=1.6, s=1.6, d=2 * (2 * 1.6 + 1.6 + 2 * 1.6)))
    sm.validate(ihp(d=71.68))
    sm.validate(ihp(w=2.0, s=2.1, d=45.53))


def test_inductor2_least_d_takes_the_greater_of_its_rule_and_dmin():
    assert sm.inductor2_min_d(2.0, 2.1, 1) == pytest.approx(15.48)      # rule 14.76 under DMIN
    assert sm.inductor2_min_d(4.0, 2.1, 3) == pytest.approx(71.675)     # rule over DMIN


def test_inductor2_via_cuts_follow_the_pcell():
    record = sm.design("sg13g2")
    assert sm.via_landings(replace(record, w=3.84)) == (6, 1)
    assert sm.via_landings(replace(record, w=3.88)) == (6, 4)


def test_nokit_raises():
    with pytest.raises(sm.SpiralError, match="unknown kit 'nokit'"):
        sm.design("nokit")
    with pytest.raises(sm.SpiralError, match="unknown kit 'nokit'"):
        sm.validate(replace(sm.design("sky130"), kit="nokit"))
    with pytest.raises(sm.SpiralError, match="record is for sky130"):
        sm.model("sg13g2", sm.design("sky130"))


# RESISTANCE AND CAPACITANCE

def test_skin_effect_limits():
    assert sm.skin(0.011, 3.0, 0.0) == 1.0
    assert sm.skin(0.011, 3.0, 1e3) == pytest.approx(1.0, abs=1e-3)
    delta = math.sqrt(0.011 * 3e-6 / (math.pi * 1e12 * sm.MU0)) * 1e6
    assert sm.skin(0.011, 3.0, 1e12) == pytest.approx(3.0 / delta, rel=1e-3)


def test_sg13g2_dielectric_stack_matches_the_kits_magic_capacitances():
    k = sm.KITS["sg13g2"]
    # ihp-sg13g2-extract.tech: defaultareacap allm7 3.233, allm6 5.649, defaultoverlap allm7 allm6 12.965
    assert k.c_area / sm.AF == pytest.approx(3.233, rel=0.005)
    assert k.c_area_under / sm.AF == pytest.approx(5.649, rel=0.005)
    assert k.c_overlap / sm.AF == pytest.approx(12.965, rel=0.005)


def test_self_resonance_of_a_lossless_model():
    plain = {"l": 2e-9, "r_rf": 0.0, "cs": 5e-15, "cox1": 20e-15, "csub1": 1e-18}
    shorted = {**plain, "rsub1": 1e-6}
    assert sm.self_resonance(shorted) == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * 25e-15)), rel=1e-6)
    opened = {**plain, "rsub1": 1e15, "csub1": 20e-15}
    assert sm.self_resonance(opened) == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * 15e-15)), rel=1e-6)


@pytest.mark.parametrize("f,c,z", [(3.52e9, 0, 66.8), (4.576e9, 0, 76.2), (3.52e9, 150e-15, 76.7),
                                   (4.576e9, 150e-15, 97.0), (3.52e9, 300e-15, 85.5), (4.576e9, 300e-15, 115.0),
                                   (3.52e9, 200e-15, 80.0), (4.576e9, 200e-15, 104.6)])
def test_load_z_gives_the_plans_hand_figures(f, c, z):
    bare = {"l": 2e-9, "r_rf": 0.0, "c_lumped": 0.0}
    assert abs(sm.load_z(f, R_L, bare, c)) == pytest.approx(z, rel=0.005)


# RECORD FILES

@pytest.mark.parametrize("kit", KITS)
def test_committed_files_are_what_the_generator_writes(kit):
    spice, toml = sm.paths(kit)
    record = sm.design(kit)
    assert spice.read_text() == f"* {sm.GENERATED} --kit {kit}; do not edit\n" + sm.subckt(kit, record)
    assert toml.read_text() == sm.record_toml(kit, record)
    assert sm.read_record(toml) == record


def test_cli_writes_both_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sm, "ROOT", tmp_path)
    assert sm.main(["--kit", "sg13g2"]) == 0
    out = capsys.readouterr().out
    assert "L Wheeler = 2.0007 nH, current sheet = 1.9934 nH" in out
    assert (tmp_path / "designs/upmixer/sg13g2/spiral.spice").read_text().startswith(f"* {sm.GENERATED}")
    assert sm.read_record(tmp_path / "designs/upmixer/sg13g2/spiral.toml") == sm.design("sg13g2")
    assert sm.main(["--kit", "nokit"]) == 2


@pytest.mark.parametrize("edit,pattern", [
    (lambda t: t.split("\n", 1)[1], "first line"),
    (lambda t: t.replace("n = 4\n", "n = [4\n"), "line"),
    (lambda t: t.replace("d = 54.0\n", ""), "no d"),
    (lambda t: t.replace("n = 4\n", "n = 4.0\n"), "n = 4.0 must be of type int"),
    (lambda t: t.replace("w = 4.0\n", 'w = "4"\n'), "must be of type float"),
    (lambda t: t.replace("d = 54.0\n", "d = 5.0\n"), "smaller than"),
    (lambda t: t.replace('kit = "sky130"', 'kit = "nokit"'), "unknown kit 'nokit'"),
])
def test_garbled_record_fails_to_read(tmp_path, edit, pattern):
    path = tmp_path / "spiral.toml"
    path.write_text(edit(sm.record_toml("sky130", sm.design("sky130"))))
    with pytest.raises(sm.SpiralError, match=pattern):
        sm.read_record(path)


def test_missing_record_fails_to_read(tmp_path):
    with pytest.raises(sm.SpiralError, match="cannot read the record"):
        sm.read_record(tmp_path / "spiral.toml")


# AC BENCH AGAINST THE HAND FORMULA

def read_magnitudes(path: Path) -> dict[float, float]:
    if not path.exists():
        raise AssertionError(f"{path.name}: ngspice wrote no output")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 8 or any(len(row) != 2 for row in rows):
        raise AssertionError(f"{path.name}: want 8 rows of frequency and |Z|, got {rows!r}")
    table = {float(f): float(z) for f, z in rows}
    out = {}
    for tone in TONES:
        near = min(table, key=lambda f: abs(f - tone))
        if abs(near - tone) > 1.0:
            raise AssertionError(f"{path.name}: no point at {tone:g} Hz")
        out[tone] = table[near]
    return out


def ac_magnitudes(tmp_path: Path, kit: str, c_node: float = C_NODE, pins: str = "LP VDD 0",
                  spiral: str | None = None) -> dict[float, float]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "spiral.spice").write_text(spiral or sm.subckt(kit, sm.design(kit)))
    (tmp_path / "load.sp").write_text(
        "spiral load impedance\n"
        ".include spiral.spice\n"
        "IIN 0 RFP AC 1\n"
        f"CN RFP 0 {c_node:g}\n"
        f"RL RFP LP {R_L:g}\n"
        f"X1 {pins} spiral_{kit}\n"
        "VDD VDD 0 DC 1 AC 0\n"
        ".control\n"
        "ac lin 8 3.52e9 4.752e9\n"
        "wrdata z.txt mag(v(RFP))\n"
        ".endc\n"
        ".end\n")
    run = subprocess.run(["ngspice", "-b", "load.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    return read_magnitudes(tmp_path / "z.txt")


def deviation(magnitudes: dict[float, float], m: dict) -> float:
    return max(abs(z / abs(sm.load_z(f, R_L, m, C_NODE)) - 1) for f, z in magnitudes.items())


def network(f: float, m: dict, c_node: float) -> complex:
    return 1 / (2j * math.pi * f * c_node + 1 / (R_L + sm.port_impedance(m, f)))


@pytest.mark.parametrize("kit", KITS)
def test_ac_bench_agrees_with_the_hand_formula(tmp_path, kit):
    m = sm.model(kit, sm.design(kit))
    magnitudes = ac_magnitudes(tmp_path, kit)
    for f, z in magnitudes.items():
        print(f"{kit} {f / 1e9:.3f} GHz: ngspice {z:.2f} ohm, load_z {abs(sm.load_z(f, R_L, m, C_NODE)):.2f} ohm")
        assert z == pytest.approx(abs(network(f, m, C_NODE)), rel=1e-4)
    assert deviation(magnitudes, m) <= TOLERANCE


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("case", ["l_doubled", "l_halved", "c_doubled", "c_halved", "port_on_sub"])
def test_ac_bench_catches_a_wrong_load(tmp_path, kit, case):
    record = sm.design(kit)
    m = sm.model(kit, record)
    text = sm.subckt(kit, record)
    line = next(x for x in text.splitlines() if x.startswith("L1 "))
    scaled = {"l_doubled": 2.0, "l_halved": 0.5}.get(case)
    if scaled:
        text = text.replace(line, f"L1 P1 mid {m['l'] * scaled:.6g}")
    c_node = {"c_doubled": 2 * C_NODE, "c_halved": C_NODE / 2}.get(case, C_NODE)
    pins = "0 VDD LP" if case == "port_on_sub" else "LP VDD 0"
    assert deviation(ac_magnitudes(tmp_path, kit, c_node, pins, text), m) > TOLERANCE


def test_sg13g2_model_is_symmetric_so_its_ports_may_swap():
    m = sm.model("sg13g2", sm.design("sg13g2"))
    assert (m["cox1"], m["csub1"], m["rsub1"]) == (m["cox2"], m["csub2"], m["rsub2"])


@pytest.mark.parametrize("text,pattern", [(None, "no output"), ("1 2\n", "8 rows"),
                                          ("x y\n" * 8, "could not convert"), ("1 2 3\n" * 8, "8 rows")])
def test_garbled_ngspice_output_fails(tmp_path, text, pattern):
    path = tmp_path / "z.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises((AssertionError, ValueError), match=pattern):
        read_magnitudes(path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        ac_magnitudes(tmp_path, "sky130")


# A DRAWN SPIRAL'S MODEL UNDER THE KIT'S DEVICE NAME

def test_a_drawn_record_gives_its_model_as_inductor2(tmp_path):
    record = sm.design("sg13g2")
    gds = tmp_path / "spiral_2n_sg13g2.gds"
    path = sm.write_drawn_record(gds, "sg13g2", record, "tests/cases/spiral_2n_sg13g2/params.toml")
    assert path == tmp_path / "spiral_2n_sg13g2.spiral.toml"
    assert path.read_text().startswith("# generated by python -m sibrf.primitives.spiral tests/cases/")
    assert sm.read_record(path) == record
    out = sm.write_named(path, "inductor2", tmp_path / "inductor2.spice")
    text = out.read_text()
    assert text.splitlines()[0].startswith(f"* {sm.GENERATED} --record ")
    assert text.split("\n", 1)[1] == sm.subckt("sg13g2", record, "inductor2")
    assert ".subckt inductor2 P1 P2 SUB" in text


def test_a_record_header_of_no_generator_is_refused():
    with pytest.raises(sm.SpiralError, match="names none of"):
        sm.record_toml("sky130", sm.design("sky130"), "written by hand")


def test_the_cli_wants_a_kit_or_a_record(tmp_path):
    with pytest.raises(SystemExit):
        sm.main([])
    with pytest.raises(SystemExit):
        sm.main(["--record", str(tmp_path / "r.toml")])
    assert sm.main(["--record", str(tmp_path / "none.toml"), "--name", "inductor2",
                    "--out", str(tmp_path / "x.spice")]) == 2


def test_the_models_least_sky130_d_is_the_primitives():
    from sibrf import kits
    from sibrf.kits.base import KitError
    from sibrf.primitives import spiral
    kit = kits.get("sky130")
    least = round(sm.min_inner(sky(w=4.0, s=2.0)) * 1000)
    spiral.check(kit, 4, 4000, 2000, least)
    with pytest.raises(KitError, match="m5.2"):
        spiral.check(kit, 4, 4000, 2000, least - 10)
