"""The up-mixer sizing: its inputs, its own checks, its picks of a worst case, the committed files,
and its hand figures against a second calculation and a transistor-level run."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sibrf import spiral_model
from sibrf.sizing import gmid, upmixer

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")


@pytest.fixture(scope="module")
def designs():
    out = {}
    for kit in KITS:
        t = gmid.load(kit)
        d = upmixer.size(kit, t)
        out[kit] = (d, upmixer.hand_figures(d, t))
    return out


# INPUTS

def test_nokit_is_refused(capsys):
    with pytest.raises(upmixer.SizingError):
        upmixer.kit_design("nokit")
    with pytest.raises(upmixer.SizingError):
        upmixer.size("nokit")
    assert upmixer.main(["--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_missing_table_fails(monkeypatch, capsys):
    def missing(kit):
        return gmid.read_table(ROOT / "designs" / "upmixer" / kit / "no_such_table.csv")
    monkeypatch.setattr(gmid, "load", missing)
    assert upmixer.main(["--kit", "sky130"]) == 1
    assert "missing" in capsys.readouterr().err


def good_sizes(tmp_path):
    p = tmp_path / "sizes.spice"
    shutil.copy(ROOT / "designs" / "upmixer" / "sky130" / "sizes.spice", p)
    return p


def test_committed_sizes_read(tmp_path):
    values = upmixer.read_sizes(good_sizes(tmp_path))
    assert values["switch_l"] == pytest.approx(0.15)
    assert values["lo_cm_below_vdd"] == pytest.approx(0.4)


@pytest.mark.parametrize("mangle", [
    lambda s: s.split("\n", 1)[1],                                  # no generated line
    lambda s: s.replace("switch_l = 0.15", "switch_l = wide"),      # not a number
    lambda s: s.replace("switch_l = 0.15", "switch_l 0.15"),        # no equals sign
    lambda s: s.replace("vbb_cm = ", "vbb_cm = nan + ", 1).replace("nan + ", "nan ", 1),  # not finite
    lambda s: re.sub(r"\.param i_ref.*\n", "", s),                  # a parameter missing
])
def test_garbled_sizes_fail(tmp_path, mangle):
    p = good_sizes(tmp_path)
    p.write_text(mangle(p.read_text()))
    with pytest.raises(upmixer.SizingError):
        upmixer.read_sizes(p)


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        upmixer.read_sizes(tmp_path / "sizes.spice")


# CHECKS

def figures(idd=12.0, margins=((0.2, 0.3), (0.3, 0.2))):
    """Two corners, each with two devices' headroom margins."""
    out = {}
    for corner, pair in zip(("tt", "ss_hot"), margins):
        out[corner] = {"idd_ma": idd, "headroom_min_supply": [
            {"device": f"d{n}", "vds": m + 0.1, "vdsat": 0.1, "margin": m} for n, m in enumerate(pair)]}
    return out


def test_current_limit(designs):
    d = designs["sky130"][0]
    upmixer.check(d, figures(idd=upmixer.CURRENT_LIMIT_MA))
    with pytest.raises(upmixer.SizingError, match="supply current"):
        upmixer.check(d, figures(idd=upmixer.CURRENT_LIMIT_MA + 0.01))


def test_headroom_limit(designs):
    d = designs["sky130"][0]
    upmixer.check(d, figures(margins=((0.0501, 0.3), (0.3, 0.2))))
    with pytest.raises(upmixer.SizingError, match="headroom of d0 at tt"):
        upmixer.check(d, figures(margins=((0.0499, 0.3), (0.3, 0.2))))


def test_worst_headroom_in_both_orders():
    a = upmixer.worst_headroom(figures(margins=((0.20, 0.10), (0.30, 0.15))))
    b = upmixer.worst_headroom(figures(margins=((0.30, 0.15), (0.20, 0.10))))
    assert (a["corner"], a["device"], a["margin"]) == ("tt", "d1", 0.10)
    assert (b["corner"], b["device"], b["margin"]) == ("ss_hot", "d1", 0.10)


def test_worst_corner_in_both_orders():
    f = {"tt": {"g": 1.0}, "ss_hot": {"g": -1.0}, "ff_cold": {"g": 2.0}}
    assert upmixer.worst_corner(f, "g") == ("ss_hot", -1.0)
    assert upmixer.worst_corner(f, "g", max) == ("ff_cold", 2.0)
    f = {"tt": {"g": -1.0}, "ss_hot": {"g": 1.0}, "ff_cold": {"g": 0.0}}
    assert upmixer.worst_corner(f, "g") == ("tt", -1.0)
    assert upmixer.worst_corner(f, "g", max) == ("ss_hot", 1.0)
    with pytest.raises(upmixer.SizingError):
        upmixer.worst_corner({}, "g")
    with pytest.raises(upmixer.SizingError):
        upmixer.worst_headroom({})


def test_modulation_outside_its_range_fails():
    with pytest.raises(upmixer.SizingError):
        upmixer.size("sky130", choices=upmixer.Choices(modulation=1.0))


# THE DESIGN

@pytest.mark.parametrize("kit", KITS)
def test_committed_files_are_the_generators(kit, designs):
    d, f = designs[kit]
    folder = ROOT / "designs" / "upmixer" / kit
    assert (folder / "sizes.spice").read_text() == upmixer.sizes_spice(d)
    assert (folder / "hand.md").read_text() == upmixer.report(d, f)


@pytest.mark.parametrize("kit", KITS)
def test_design_passes_its_checks(kit, designs):
    d, f = designs[kit]
    upmixer.check(d, f)


def test_core_netlist_has_no_multiplier_and_both_paths(designs):
    for kit in KITS:
        text = upmixer.core_netlist(designs[kit][0])
        assert not re.search(r"\bm\s*=", text, re.I)
        assert ".subckt upmixer_core " + upmixer.PORTS in text
        for node in ("SI1", "SI2", "SQ1", "SQ2", "LOIP", "LOQN", "BBQN"):
            assert node in text


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_ron_bench_follows_the_sizing(kit):
    """The quad's Ron bench puts the on-gate at the LO's high level and the sources at the quad's
    common source, as the kit's sizing sets them (within 50 mV at tt)."""
    from sibrf.sizing import switch
    t = gmid.load(kit)
    d = upmixer.size(kit, t)
    vdd = upmixer.conditions(kit)["vdd_nom"]
    params = upmixer.conditions(kit)["params"]
    nodes = upmixer.headroom(d, t, "tt", vdd, 0.0)[0]["nodes"]
    k = switch.kit_sweep(kit)
    assert k.lo_high_below_vdd == pytest.approx(d.lo_cm_below_vdd - params["vlo_pk"])
    assert vdd - k.s_below_vdd == pytest.approx(nodes["S"], abs=0.05)


# HAND FIGURES AGAINST A SECOND CALCULATION

def test_switch_efficiency_limits():
    assert upmixer.switch_efficiency(0.8, 1e-4) == pytest.approx(1.0, abs=1e-3)
    assert upmixer.switch_efficiency(0.8, 0.2) < upmixer.switch_efficiency(0.8, 0.1) < 1.0


def test_pair_transfer_ends():
    x = np.array([-2.0, -math.sqrt(2), 0.0, math.sqrt(2), 2.0])
    assert list(upmixer.pair_transfer(x)) == pytest.approx([-1, -1, 0, 1, 1])


@pytest.mark.parametrize("kit", KITS)
def test_load_impedance_against_ngspice(kit, tmp_path):
    """The load's |Z| (R_L, the spiral's pi model, node C) against an .ac run of the same network,
    at the six wanted tones; a factor of 2 in L or C, or the spiral turned round, fails."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    m = spiral_model.model(kit, spiral_model.read_record(ROOT / "designs" / "upmixer" / kit / "spiral.toml"))
    r_l, c_node = 50.0, 500e-15
    params = upmixer.conditions(kit)["params"]
    tones = upmixer.wanted_tones(params) + upmixer.wanted_tones(params, 3)
    sub = spiral_model.subckt(kit, spiral_model.read_record(ROOT / "designs" / "upmixer" / kit / "spiral.toml"))
    deck = tmp_path / "load.sp"
    deck.write_text("load of the up-mixer\n" + sub + f"""
I1 0 rfp dc 0 ac 1
C1 rfp 0 {c_node}
R1 rfp lp {r_l}
X1 lp 0 0 spiral_{kit}
.control
set num_threads=1
""" + "".join(f"ac lin 1 {f} {f}\nprint mag(v(rfp))\n" for f in tones) + ".endc\n.end\n")
    r = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    sim = [float(x) for x in re.findall(r"^mag\(v\(rfp\)\)\s*=\s*(\S+)", r.stdout, re.M)]
    assert r.returncode == 0 and len(sim) == 6, r.stdout[-2000:]
    hand = np.abs(upmixer.load_z(tones, r_l, m, c_node))
    assert hand == pytest.approx(sim, rel=1e-3)
    flipped = dict(m, cox1=m["cox2"] * 2, csub1=m["csub2"] * 2)
    assert not np.abs(upmixer.load_z(tones, r_l, flipped, 2 * c_node)) == pytest.approx(sim, rel=0.02)


def test_gain_against_a_transistor_level_run(designs, tmp_path):
    """The hand gain at Channel 1, tt, against the three-tone conv deck on the netlist written from
    sizes.spice (sources and the rated load the only ideal elements): within 2 dB, so a factor of 2
    or the wrong sideband (about -30 dB) fails."""
    from sibrf.sizing import conv
    d, f = designs["sky130"]
    core = tmp_path / "upmixer_core.spice"
    core.write_text(upmixer.core_netlist(d))
    sizes = tmp_path / "sizes.spice"
    sizes.write_text(upmixer.sizes_spice(d))
    figures_sim, _ = conv.run("sky130", core, sizes, ROOT / "designs" / "upmixer" / "sky130" / "spiral.spice",
                              "tt", folder=tmp_path / "run")
    for k in (1, 2, 3):
        assert figures_sim[f"gain_ch{k}_db"] == pytest.approx(f["tt"][f"gain_ch{k}"], abs=2.0)
    assert figures_sim["idd_ma"] == pytest.approx(f["tt"]["idd_ma"], rel=0.05)
    assert figures_sim["sbr_dbc"] > 20


def test_sizing_note_quotes_the_generator(designs):
    """The rows table of doc/upmixer-sizing.md holds today's hand figures (a stale note fails)."""
    text = (ROOT / "doc" / "upmixer-sizing.md").read_text()
    keys = {"gain_ch1 (dB)": ("gain_ch1", "{:.2f}"), "flatness (dB)": ("flatness", "{:.2f}"),
            "gain_264 (dB)": ("gain_min_264", "{:.2f}"), "supply_current (mA)": ("idd_ma", "{:.2f}")}
    for label, (key, fmt) in keys.items():
        line = next(ln for ln in text.splitlines() if ln.startswith(f"| {label} |"))
        quoted = [c.strip() for c in line.strip("|").split("|")][2:]
        now = [fmt.format(designs[k][1][c][key]) for k in KITS for c in ("tt", "ss_hot", "ff_cold")]
        assert quoted == now, label
