"""The hand-written schematics of mirror_1to4_sky130 and mirror_1to4_sg13g2 agree with their params.toml
(unit counts, sizes, nets and port order), and params.toml keeps the unit of the up-mixer's mirror M3."""
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from sibrf.sizing import upmixer
from test_quad_schematic import edit_instance, parse_subckt, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PORTS = "REF OUT S VSS".split()
# drain, gate, source, body of the reference MA (diode-connected) and of the output MB
TERMINALS = {"A": ("REF", "REF", "S", "VSS"), "B": ("OUT", "REF", "S", "VSS")}
DUMMIES = 2
# model, the name of its finger count, um per unit of a plain number, kit
KITS = {
    "mirror_1to4_sky130": ("sky130_fd_pr__nfet_01v8", "nf", 1.0, "sky130"),
    "mirror_1to4_sg13g2": ("sg13_lv_nmos", "ng", 1e6, "sg13g2"),
}


def check(params_path, spice_path, cell):
    """The disagreements between params.toml and the schematic, as a list of strings."""
    model, fingers, scale, _ = KITS[cell]
    p = tomllib.loads(Path(params_path).read_text())
    ports, insts = parse_subckt(spice_path, cell)
    bad = []
    if ports != PORTS:
        bad.append(f"ports {ports} != {PORTS}")
    groups = {"A": [], "B": [], "D": []}
    for inst in insts:
        m = re.fullmatch(r"XM([AB])[a-z]?|X(D)\d+", inst[0], re.I)
        if not m:
            bad.append(f"{inst[0]}: neither a unit of MA or MB nor a dummy")
            continue
        groups[(m.group(1) or m.group(2)).upper()].append(inst)
    for g, n in (("A", p["ratio"][0]), ("B", p["ratio"][1]), ("D", DUMMIES)):
        if len(groups[g]) != n:
            bad.append(f"M{g}: {len(groups[g])} unit devices, params say {n}")
    w_unit = p["nf"] * p["wf_nm"] / 1000
    for g, items in groups.items():
        for name, nets, inst_model, prm in items:
            if inst_model != model:
                bad.append(f"{name}: model {inst_model}")
            want = TERMINALS.get(g, ("VSS",) * 4)
            if tuple(nets) != want:
                bad.append(f"{name}: terminals {nets} != {want}")
            l_um = spice_number(prm["l"]) * scale if "l" in prm else float("nan")
            if not abs(l_um - p["l_nm"] / 1000) <= 1e-9:
                bad.append(f"{name}: L = {prm.get('l')}, params say {p['l_nm'] / 1000} um")
            if int(prm.get(fingers, "1")) != p["nf"]:
                bad.append(f"{name}: {fingers} = {prm.get(fingers, '1')}, params say {p['nf']}")
            if "m" in prm:
                bad.append(f"{name}: m = {prm['m']}; each unit is its own instance")
            w_um = spice_number(prm["w"]) * scale if "w" in prm else float("nan")
            if not abs(w_um - w_unit) <= 1e-9:
                bad.append(f"{name}: W = {prm.get('w')}, params say {w_unit:g} um")
    return bad


def check_sizes(params_path, sizes_path):
    """The disagreements between params.toml and the sizing's mirror unit (mirror_l, mirror_wf, mirror_nf)."""
    p = tomllib.loads(Path(params_path).read_text())
    s = upmixer.read_sizes(sizes_path)
    bad = []
    if round(1000 * s["mirror_l"]) != p["l_nm"]:
        bad.append(f"l_nm = {p['l_nm']}, the sizing's mirror_l = {s['mirror_l']} um")
    if round(1000 * s["mirror_wf"]) != p["wf_nm"]:
        bad.append(f"wf_nm = {p['wf_nm']}, the sizing's mirror_wf = {s['mirror_wf']} um")
    if s["mirror_nf"] != p["nf"]:
        bad.append(f"nf = {p['nf']}, the sizing's mirror_nf = {s['mirror_nf']:g}")
    return bad


def files(cell, folder=CASES):
    return folder / cell / "params.toml", folder / cell / f"{cell}.spice"


def sizes(cell):
    return ROOT / "designs" / "upmixer" / KITS[cell][3] / "sizes.spice"


@pytest.mark.parametrize("cell", KITS)
def test_schematic_agrees_with_params(cell):
    assert check(*files(cell), cell) == []


@pytest.mark.parametrize("cell", KITS)
def test_params_hold_the_sizing_mirror_unit(cell):
    p = tomllib.loads(files(cell)[0].read_text())
    assert (p["kit"], p["cell"], p["ratio"]) == (KITS[cell][3], cell, [1, 4])
    assert check_sizes(files(cell)[0], sizes(cell)) == []


@pytest.fixture(params=list(KITS))
def copies(request, tmp_path):
    cell = request.param
    (tmp_path / cell).mkdir()
    for src in files(cell):
        shutil.copy(src, tmp_path / cell / src.name)
    return (*files(cell, tmp_path), cell)


def edit(sp, old, new):
    text = sp.read_text()
    assert old in text
    sp.write_text(text.replace(old, new, 1))



def test_changed_w_fails(copies):
    par, sp, cell = copies
    edit_instance(sp, "XMBc", "w", "9.91" if cell.endswith("sky130") else "17.84u")
    assert any(b.startswith("XMBc: W =") for b in check(par, sp, cell))


def test_sg13g2_w_without_its_suffix_fails(tmp_path):
    cell = "mirror_1to4_sg13g2"
    (tmp_path / cell).mkdir()
    for src in files(cell):
        shutil.copy(src, tmp_path / cell / src.name)
    par, sp = files(cell, tmp_path)
    edit_instance(sp, "XMA", "w", "35.68")  # 35.68 m, not um
    assert any(b.startswith("XMA: W =") for b in check(par, sp, cell))


def test_a_missing_output_unit_fails(copies):
    par, sp, cell = copies
    sp.write_text("\n".join(ln for ln in sp.read_text().splitlines() if not ln.startswith("XMBd ")) + "\n")
    assert "MB: 3 unit devices, params say 4" in check(par, sp, cell)


def test_a_changed_ratio_in_params_fails(copies):
    par, sp, cell = copies
    edit(par, "ratio = [1, 4]", "ratio = [1, 3]")
    assert "MB: 4 unit devices, params say 3" in check(par, sp, cell)


def test_swapped_terminals_fail(copies):
    par, sp, cell = copies
    edit(sp, "XMBb OUT REF S VSS", "XMBb OUT OUT S VSS")
    edit(sp, "XMA REF REF S VSS", "XMA REF REF VSS VSS")
    bad = check(par, sp, cell)
    assert any(b.startswith("XMBb: terminals") for b in bad)
    assert any(b.startswith("XMA: terminals") for b in bad)


def test_a_dummy_off_vss_fails(copies):
    par, sp, cell = copies
    edit(sp, "XD2 VSS VSS VSS VSS", "XD2 OUT VSS VSS VSS")
    assert any(b.startswith("XD2: terminals") for b in check(par, sp, cell))


def test_port_order_fails(copies):
    par, sp, cell = copies
    edit(sp, f".subckt {cell} REF OUT S VSS", f".subckt {cell} OUT REF S VSS")
    assert any(b.startswith("ports") for b in check(par, sp, cell))


def test_changed_l_and_fingers_fail(copies):
    par, sp, cell = copies
    edit(par, "l_nm = 500", "l_nm = 530")
    edit(par, "nf = ", "nf = 1")  # nf = 1 -> 11, nf = 4 -> 14
    bad = check(par, sp, cell)
    assert sum("params say 0.53 um" in b for b in bad) == 7
    assert sum(f"{KITS[cell][1]} = " in b for b in bad) == 7


def test_the_other_kits_model_fails(copies):
    par, sp, cell = copies
    other = next(m for c, (m, *_) in KITS.items() if c != cell)
    sp.write_text(sp.read_text().replace(KITS[cell][0], other))
    assert sum("model " + other in b for b in check(par, sp, cell)) == 7


def test_an_instance_multiplier_fails(copies):
    par, sp, cell = copies
    text = sp.read_text().splitlines()
    n = next(i for i, ln in enumerate(text) if ln.startswith("XMBa "))
    text[n] += " m=1"
    sp.write_text("\n".join(text) + "\n")
    assert any(b.startswith("XMBa: m =") for b in check(par, sp, cell))


def test_a_stranger_instance_fails(copies):
    par, sp, cell = copies
    edit(sp, "XD1 ", "XMC ")
    bad = check(par, sp, cell)
    assert any(b.startswith("XMC: neither") for b in bad) and "MD: 1 unit devices, params say 2" in bad


def test_garbled_number_fails(copies):
    par, sp, cell = copies
    edit_instance(sp, "XMBa", "l", "x0.5")
    with pytest.raises(ValueError):
        check(par, sp, cell)


def test_garbled_params_fail(copies):
    par, sp, cell = copies
    par.write_text(par.read_text().replace("ratio = [1, 4]", "ratio = [1, 4"))
    with pytest.raises(tomllib.TOMLDecodeError):
        check(par, sp, cell)


@pytest.mark.parametrize("cell", KITS)
def test_missing_files_fail(tmp_path, cell):
    par, sp = files(cell)
    with pytest.raises(FileNotFoundError):
        check(tmp_path / "params.toml", sp, cell)
    with pytest.raises(FileNotFoundError):
        check(par, tmp_path / f"{cell}.spice", cell)
    with pytest.raises(FileNotFoundError):
        check_sizes(par, tmp_path / "sizes.spice")


@pytest.mark.parametrize("cell", KITS)
def test_missing_subckt_fails(tmp_path, cell):
    sp = tmp_path / "other.spice"
    sp.write_text(".subckt other REF OUT S VSS\n.ends other\n")
    with pytest.raises(ValueError):
        check(files(cell)[0], sp, cell)


@pytest.mark.parametrize("cell", KITS)
@pytest.mark.parametrize("key, value", [("mirror_l", "0.51"), ("mirror_wf", "19.83"), ("mirror_nf", "2")])
def test_params_away_from_the_sizing_fail(tmp_path, cell, key, value):
    text = sizes(cell).read_text()
    text = re.sub(rf"\b{key} = \S+", f"{key} = {value}", text)
    (tmp_path / "sizes.spice").write_text(text)
    assert any(b.split(" =")[0] in ("l_nm", "wf_nm", "nf") for b in check_sizes(files(cell)[0], tmp_path / "sizes.spice"))
