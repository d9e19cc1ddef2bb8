"""The hand-written schematics of quad_sky130 and quad_sg13g2 agree with their params.toml: each
switch's total W, its L, its unit count and fingers, and its terminals; dummies sit wholly on VSS."""
import re
import shutil
import tomllib
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
PORTS = "LOP LON S1 S2 OUTP OUTN VSS".split()
# drain, gate, source, body of each switch (doc/quad-sky130.md; architecture section 4.2)
TERMINALS = {
    "M11": ("OUTP", "LOP", "S1", "VSS"),
    "M12": ("OUTN", "LON", "S1", "VSS"),
    "M13": ("OUTP", "LON", "S2", "VSS"),
    "M14": ("OUTN", "LOP", "S2", "VSS"),
}
# model, the name of its finger count, and um per unit of a plain number (sky130's models take um)
KITS = {
    "quad_sky130": ("sky130_fd_pr__nfet_01v8", "nf", 1.0),
    "quad_sg13g2": ("sg13_lv_nmos", "ng", 1e6),
}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


def spice_number(text):
    """The value of a SPICE number with its scale suffix (4u, 0.15, 1meg); raises ValueError."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * SUFFIXES.get(m.group(2), 1.0)


def parse_subckt(path, name):
    """(ports, [(instance, nets, model, params)]) of subcircuit `name` in a SPICE file."""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        ln = raw.split("$")[0].rstrip()
        if not ln.strip() or ln.lstrip().startswith("*"):
            continue
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    ports, body, inside = None, [], False
    for ln in lines:
        tok = ln.split()
        if tok[0].lower() == ".subckt" and tok[1] == name:
            ports, inside = tok[2:], True
        elif tok[0].lower() == ".ends" and inside:
            inside = False
        elif inside and tok[0][0] in "xX":
            params = dict(t.lower().split("=", 1) for t in tok if "=" in t)
            pos = [t for t in tok[1:] if "=" not in t]
            body.append((tok[0], pos[:-1], pos[-1], params))
    if ports is None:
        raise ValueError(f"{path}: no .subckt {name}")
    return ports, body


def um(prm, key, scale):
    return spice_number(prm[key]) * scale if key in prm else float("nan")


def check(params_path, spice_path, cell="quad_sky130"):
    """The disagreements between params.toml and the schematic, as a list of strings."""
    model, fingers, scale = KITS[cell]
    with open(params_path, "rb") as f:
        p = tomllib.load(f)
    ports, insts = parse_subckt(spice_path, cell)
    bad = []
    if ports != PORTS:
        bad.append(f"ports {ports} != {PORTS}")
    l_um = p["l_nm"] / 1000
    for sw, wf_nm in p["wf_nm"].items():
        units = [i for i in insts if re.fullmatch(rf"X{sw}[a-z]?", i[0], re.I)]
        if len(units) != p["units"]:
            bad.append(f"{sw}: {len(units)} units, params say {p['units']}")
        w_total = 0.0
        for name, nets, inst_model, prm in units:
            if inst_model != model:
                bad.append(f"{name}: model {inst_model}")
            if tuple(nets) != TERMINALS[sw]:
                bad.append(f"{name}: terminals {nets} != {TERMINALS[sw]}")
            if not abs(um(prm, "l", scale) - l_um) <= 1e-9:
                bad.append(f"{name}: L = {prm.get('l')}, params say {l_um} um")
            if int(prm.get(fingers, "1")) != p["nf"]:
                bad.append(f"{name}: {fingers} = {prm.get(fingers, '1')}, params say {p['nf']}")
            w_total += um(prm, "w", scale) * float(prm.get("m", "1"))
        want = p["units"] * p["nf"] * wf_nm / 1000
        if not abs(w_total - want) <= 1e-9:
            bad.append(f"{sw}: total W = {w_total} um, params say {want} um")
    for name, nets, _, prm in insts:
        if not re.fullmatch(r"XM1[1-4][a-z]?", name, re.I) and set(nets) != {"VSS"}:
            bad.append(f"{name}: not a switch, yet not wholly on VSS ({nets})")
    return bad


def files(cell, folder=CASES):
    return folder / cell / "params.toml", folder / cell / f"{cell}.spice"


@pytest.mark.parametrize("cell", KITS)
def test_schematic_agrees_with_params(cell):
    assert check(*files(cell), cell) == []


@pytest.mark.parametrize("cell", KITS)
def test_schematic_has_every_switch_and_the_dummies(cell):
    ports, insts = parse_subckt(files(cell)[1], cell)
    names = {i[0] for i in insts}
    assert {f"XM{n}{s}" for n in (11, 12, 13, 14) for s in "ab"} <= names
    dummies = [i for i in insts if i[0].startswith("XD")]
    assert len(dummies) == 4 and all(set(i[1]) == {"VSS"} for i in dummies)


@pytest.fixture(params=list(KITS))
def copies(request, tmp_path):
    cell = request.param
    (tmp_path / cell).mkdir()
    for src in files(cell):
        shutil.copy(src, tmp_path / cell / src.name)
    return (*files(cell, tmp_path), cell)


def edit_instance(sp, name, key, value):
    """Set one parameter of one instance line in the schematic copy."""
    lines = sp.read_text().splitlines()
    n = next(i for i, ln in enumerate(lines) if ln.startswith(name + " "))
    lines[n] = re.sub(rf"\b{key}=\S+", f"{key}={value}", lines[n], flags=re.I)
    sp.write_text("\n".join(lines) + "\n")


def test_changed_w_in_schematic_fails(copies):
    par, sp, cell = copies
    w = "2" if cell == "quad_sky130" else "2u"
    edit_instance(sp, "XM13b", "w", w)
    assert any("M13: total W" in b for b in check(par, sp, cell))


def test_sg13g2_w_without_its_suffix_fails(tmp_path):
    (tmp_path / "quad_sg13g2").mkdir()
    for src in files("quad_sg13g2"):
        shutil.copy(src, tmp_path / "quad_sg13g2" / src.name)
    par, sp = files("quad_sg13g2", tmp_path)
    edit_instance(sp, "XM11a", "w", "4")  # 4 m, not 4 um
    assert any("M11: total W" in b for b in check(par, sp, "quad_sg13g2"))


def test_changed_w_in_params_fails(copies):
    par, sp, cell = copies
    par.write_text(par.read_text().replace("M12 = 1000", "M12 = 500"))
    assert any("M12: total W" in b for b in check(par, sp, cell))


def test_changed_fingers_fail(copies):
    par, sp, cell = copies
    edit_instance(sp, "XM12a", KITS[cell][1], "2")
    assert any(b.startswith("XM12a: " + KITS[cell][1]) for b in check(par, sp, cell))


def test_changed_l_and_swapped_terminals_fail(copies):
    par, sp, cell = copies
    text = par.read_text()
    l_nm = int(re.search(r"^l_nm = (\d+)", text, re.M).group(1))
    par.write_text(text.replace(f"l_nm = {l_nm}", f"l_nm = {l_nm + 30}"))
    sp.write_text(sp.read_text().replace("XM14a OUTN LOP S2 VSS", "XM14a OUTN LON S2 VSS"))
    bad = check(par, sp, cell)
    assert sum(f"params say {(l_nm + 30) / 1000} um" in b for b in bad) == 8
    assert any("XM14a: terminals" in b for b in bad)


def test_the_other_kits_model_fails(copies):
    par, sp, cell = copies
    other = next(m for c, (m, _, _) in KITS.items() if c != cell)
    sp.write_text(sp.read_text().replace(KITS[cell][0], other))
    assert sum("model " + other in b for b in check(par, sp, cell)) == 8


@pytest.mark.parametrize("text", ["x4", "u", "", "4..0u", "nan", "4 u"])
def test_garbled_number_fails(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_spice_numbers():
    assert spice_number("4u") == pytest.approx(4e-6)
    assert spice_number("0.13u") == pytest.approx(1.3e-7)
    assert spice_number("1meg") == 1e6
    assert spice_number("2m") == 2e-3
    assert spice_number("0.15") == 0.15
    assert spice_number("1e-6") == 1e-6
    assert spice_number("4um") == pytest.approx(4e-6)  # letters after the scale are a unit


@pytest.mark.parametrize("cell", KITS)
def test_missing_files_fail(tmp_path, cell):
    par, sp = files(cell)
    with pytest.raises(FileNotFoundError):
        check(tmp_path / "params.toml", sp, cell)
    with pytest.raises(FileNotFoundError):
        check(par, tmp_path / f"{cell}.spice", cell)


@pytest.mark.parametrize("cell", KITS)
def test_missing_subckt_fails(tmp_path, cell):
    sp = tmp_path / "other.spice"
    sp.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(ValueError):
        check(files(cell)[0], sp, cell)
