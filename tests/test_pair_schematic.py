"""The hand-written schematics of pair_1_sky130 and pair_1_sg13g2 agree with their params.toml, and
params.toml with the up-mixer's input pair in the sizing."""
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from sibrf.sizing import upmixer
from test_quad_schematic import edit_instance, parse_subckt, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PORTS = "G1 G2 D1 D2 S VSS".split()
TERMINALS = {"M1": ("D1", "G1", "S", "VSS"), "M2": ("D2", "G2", "S", "VSS")}  # drain, gate, source, body
DUMMIES = 4
# model, the name of its finger count, and um per unit of a plain number (sky130's models take um)
KITS = {
    "sky130": ("sky130_fd_pr__nfet_01v8", "nf", 1.0),
    "sg13g2": ("sg13_lv_nmos", "ng", 1e6),
}


def cell(kit):
    return f"pair_1_{kit}"


def files(kit, folder=CASES):
    return folder / cell(kit) / "params.toml", folder / cell(kit) / f"{cell(kit)}.spice"


def check(params_path, spice_path, kit):
    """The disagreements between params.toml and the schematic, as a list of strings."""
    model, fingers, scale = KITS[kit]
    with open(params_path, "rb") as f:
        p = tomllib.load(f)
    ports, insts = parse_subckt(spice_path, cell(kit))
    bad = []
    if ports != PORTS:
        bad.append(f"ports {ports} != {PORTS}")
    l_um = p["l_nm"] / 1000
    unit_w = p["nf"] * p["wf_nm"] / 1000

    def size(name, inst_model, prm):
        if inst_model != model:
            bad.append(f"{name}: model {inst_model}")
        if "m" in prm:
            bad.append(f"{name}: m = {prm['m']}; repeat the instance instead")
        l_inst = spice_number(prm["l"]) * scale if "l" in prm else None
        w_inst = spice_number(prm["w"]) * scale if "w" in prm else None
        if l_inst is None or not abs(l_inst - l_um) <= 1e-9:
            bad.append(f"{name}: L = {prm.get('l')}, params say {l_um} um")
        if w_inst is None or not abs(w_inst - unit_w) <= 1e-9:
            bad.append(f"{name}: W = {prm.get('w')}, params say {unit_w} um")
        if int(prm.get(fingers, "1")) != p["nf"]:
            bad.append(f"{name}: {fingers} = {prm.get(fingers, '1')}, params say {p['nf']}")

    known = set()
    for dev, nets in TERMINALS.items():
        units = [i for i in insts if re.fullmatch(rf"X{dev}[a-z]", i[0])]
        known |= {i[0] for i in units}
        if len(units) != p["units"]:
            bad.append(f"{dev}: {len(units)} units, params say {p['units']}")
        for name, inst_nets, inst_model, prm in units:
            if tuple(inst_nets) != nets:
                bad.append(f"{name}: terminals {inst_nets} != {nets}")
            size(name, inst_model, prm)
    dummies = [i for i in insts if re.fullmatch(r"XD\d+", i[0])]
    known |= {i[0] for i in dummies}
    if len(dummies) != DUMMIES:
        bad.append(f"{len(dummies)} dummies, the pattern has {DUMMIES}")
    for name, inst_nets, inst_model, prm in dummies:
        if set(inst_nets) != {"VSS"}:
            bad.append(f"{name}: a dummy not wholly on VSS ({inst_nets})")
        size(name, inst_model, prm)
    bad += [f"{i[0]}: neither a unit of M1 or M2 nor a dummy" for i in insts if i[0] not in known]
    return bad


def check_sizing(params_path, sizes_path):
    """The disagreements between params.toml and the sizing's input pair."""
    with open(params_path, "rb") as f:
        p = tomllib.load(f)
    s = upmixer.read_sizes(sizes_path)
    bad = []
    for key, want in (("l_nm", 1000 * s["input_l"]), ("units", s["input_units"])):
        if not abs(p[key] - want) <= 1e-6:
            bad.append(f"{key} = {p[key]}, the sizing says {want:g}")
    # the unit's W, in fingers of the test instance's own width
    want = 1000 * s["input_wf"] * s["input_nf"]
    if not abs(p["nf"] * p["wf_nm"] - want) <= 1e-6:
        bad.append(f"nf * wf_nm = {p['nf'] * p['wf_nm']} nm, the sizing's unit W is {want:g} nm")
    return bad


def sizes(kit):
    return ROOT / "designs" / "upmixer" / kit / "sizes.spice"


@pytest.mark.parametrize("kit", KITS)
def test_schematic_agrees_with_params(kit):
    assert check(*files(kit), kit) == []


@pytest.mark.parametrize("kit", KITS)
def test_params_are_the_sizings_input_pair(kit):
    assert check_sizing(files(kit)[0], sizes(kit)) == []


@pytest.mark.parametrize("kit", KITS)
def test_params_name_their_kit_and_cell(kit):
    with open(files(kit)[0], "rb") as f:
        p = tomllib.load(f)
    assert (p["kit"], p["cell"]) == (kit, cell(kit))


@pytest.fixture(params=list(KITS))
def copies(request, tmp_path):
    kit = request.param
    (tmp_path / cell(kit)).mkdir()
    for src in files(kit):
        shutil.copy(src, tmp_path / cell(kit) / src.name)
    return (*files(kit, tmp_path), kit)



def test_changed_w_in_schematic_fails(copies):
    par, sp, kit = copies
    edit_instance(sp, "XM2c", "w", "31.2" if kit == "sky130" else "77.7u")
    assert any(b.startswith("XM2c: W") for b in check(par, sp, kit))


def test_w_without_its_suffix_fails(tmp_path):
    (tmp_path / cell("sg13g2")).mkdir()
    for src in files("sg13g2"):
        shutil.copy(src, tmp_path / cell("sg13g2") / src.name)
    par, sp = files("sg13g2", tmp_path)
    edit_instance(sp, "XM1a", "w", "77.76")  # 77.76 m, not um
    assert any(b.startswith("XM1a: W") for b in check(par, sp, "sg13g2"))


def test_changed_params_fail(copies):
    par, sp, kit = copies
    text = par.read_text()
    wf = int(re.search(r"^wf_nm = (\d+)", text, re.M).group(1))
    par.write_text(text.replace(f"wf_nm = {wf}", f"wf_nm = {wf + 10}"))
    assert sum(": W = " in b for b in check(par, sp, kit)) == 8 + DUMMIES


def test_changed_l_and_fingers_fail(copies):
    par, sp, kit = copies
    fingers = KITS[kit][1]
    edit_instance(sp, "XM1b", "l", "0.51" if kit == "sky130" else "0.51u")
    edit_instance(sp, "XD3", fingers, "2")
    bad = check(par, sp, kit)
    assert any(b.startswith("XM1b: L") for b in bad)
    assert any(b.startswith(f"XD3: {fingers}") for b in bad)


def test_swapped_terminals_fail(copies):
    par, sp, kit = copies
    sp.write_text(sp.read_text().replace("XM2d D2 G2 S VSS", "XM2d D2 G1 S VSS"))
    assert any(b.startswith("XM2d: terminals") for b in check(par, sp, kit))


def test_port_order_fails(copies):
    par, sp, kit = copies
    sp.write_text(sp.read_text().replace(f".subckt {cell(kit)} G1 G2 D1 D2 S VSS",
                                         f".subckt {cell(kit)} G1 G2 D2 D1 S VSS"))
    assert any(b.startswith("ports") for b in check(par, sp, kit))


def test_a_missing_unit_and_a_missing_dummy_fail(copies):
    par, sp, kit = copies
    sp.write_text("".join(ln for ln in sp.read_text().splitlines(keepends=True)
                          if not ln.startswith(("XM1d ", "XD4 "))))
    bad = check(par, sp, kit)
    assert "M1: 3 units, params say 4" in bad
    assert f"3 dummies, the pattern has {DUMMIES}" in bad


def test_a_dummy_off_vss_and_a_stray_instance_fail(copies):
    par, sp, kit = copies
    text = sp.read_text().replace("XD2 VSS VSS VSS VSS", "XD2 VSS VSS S VSS")
    text = text.replace(f".ends {cell(kit)}", f"XM3a D1 G1 S VSS {KITS[kit][0]}\n.ends {cell(kit)}")
    sp.write_text(text)
    bad = check(par, sp, kit)
    assert any(b.startswith("XD2: a dummy not wholly on VSS") for b in bad)
    assert "XM3a: neither a unit of M1 or M2 nor a dummy" in bad


def test_multiplier_fails(copies):
    par, sp, kit = copies
    lines = sp.read_text().splitlines()
    n = next(i for i, ln in enumerate(lines) if ln.startswith("XM1a "))
    lines[n] += " m=2"
    sp.write_text("\n".join(lines) + "\n")
    assert any(b.startswith("XM1a: m = 2") for b in check(par, sp, kit))


def test_the_other_kits_model_fails(copies):
    par, sp, kit = copies
    other = next(m for k, (m, _, _) in KITS.items() if k != kit)
    sp.write_text(sp.read_text().replace(KITS[kit][0], other))
    assert sum("model " + other in b for b in check(par, sp, kit)) == 8 + DUMMIES


@pytest.mark.parametrize("kit", KITS)
def test_a_sizing_change_shows(tmp_path, kit):
    for key, factor in (("input_wf", 1.01), ("input_units", 2), ("input_l", 1.02), ("input_nf", 2)):
        text = sizes(kit).read_text()
        value = re.search(rf"\b{key} = (\S+)", text).group(1)
        (tmp_path / "sizes.spice").write_text(text.replace(f"{key} = {value}", f"{key} = {float(value) * factor:g}", 1))
        assert check_sizing(files(kit)[0], tmp_path / "sizes.spice") != [], key


@pytest.mark.parametrize("kit", KITS)
def test_garbled_or_missing_files_fail(tmp_path, kit):
    par, sp = files(kit)
    with pytest.raises(FileNotFoundError):
        check(tmp_path / "params.toml", sp, kit)
    with pytest.raises(FileNotFoundError):
        check(par, tmp_path / "none.spice", kit)
    with pytest.raises(FileNotFoundError):
        check_sizing(par, tmp_path / "sizes.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(ValueError):
        check(par, other, kit)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(sp.read_text().replace("L=0.5 ", "L=0..5 ").replace("l=0.5u ", "l=0..5u "))
    with pytest.raises(ValueError):
        check(par, garbled, kit)
    bad_toml = tmp_path / "params.toml"
    bad_toml.write_text("l_nm = = 500\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        check(bad_toml, sp, kit)
