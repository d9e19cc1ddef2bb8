import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sibrf.sizing import gmid, mirror, upmixer
from test_quad_schematic import spice_number

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")


def synthetic(k=10.0, lam=0.2, l_um=0.5, corner="tt"):
    """A table whose Id grows as exp(k Vgs), so gm/Id = k, with gds/Id = lam everywhere. The table
    interpolates gm and gds linearly between rows, so the rows are 1 mV apart."""
    vgs = np.arange(0.0, 1.2001, 0.001)
    ln_id = np.log(1e-6) + k * (vgs - 0.5)
    values = {q: np.zeros_like(vgs) for q in gmid.QUANTITIES}
    values["id"] = ln_id
    values["gm"] = k * np.exp(ln_id)
    values["gds"] = lam * np.exp(ln_id)
    return gmid.Table(Path("synthetic"), {(corner, "nfet", l_um): {0.0: gmid.Curve(vgs, values)}},
                      {corner: ("tt", 27.0)})


def test_reference_and_output_on_a_synthetic_table():
    t = synthetic()
    op = mirror.unit_currents(t, "tt", 0.5, 10.0, 10e-6, 0.9, vout=0.9)
    # the reference at Vds = Vgs: Id_table(Vgs) (1 + 0.2 (Vgs - 0.9)) = 1 uA/um
    assert math.exp(10 * (op["vgs"] - 0.5)) * (1 + 0.2 * (op["vgs"] - 0.9)) == pytest.approx(1.0, rel=1e-6)
    assert op["err"] == pytest.approx(1 / (1 + 0.2 * (op["vgs"] - 0.9)) - 1, rel=1e-4)
    assert op["err"] > 0  # the output sits at the higher Vds
    assert (op["gm_id"], op["gds_id"]) == (pytest.approx(10.0, rel=1e-4), pytest.approx(0.2, rel=1e-4))


def test_output_at_vref_copies_exactly():
    t = synthetic()
    op = mirror.unit_currents(t, "tt", 0.5, 10.0, 10e-6, 0.9, vout=None, r_s=50.0, r_d=80.0)
    assert op["err"] == pytest.approx(0.0, abs=1e-9)
    assert op["vref"] == pytest.approx(op["vgs"] + 10e-6 * 50.0)


def test_source_bus_drop_lowers_the_output():
    t = synthetic()
    op = mirror.unit_currents(t, "tt", 0.5, 10.0, 10e-6, 0.9, vout=None, v_a=0.1e-3, v_b=0.4e-3)
    want = (1 - 10 * 0.3e-3) * (1 + 0.2 * (op["vgs"] - 0.3e-3 - 0.9)) / (1 + 0.2 * (op["vgs"] - 0.9)) - 1
    assert op["err"] == pytest.approx(want, rel=1e-4)
    assert op["err"] < 0
    swapped = mirror.unit_currents(t, "tt", 0.5, 10.0, 10e-6, 0.9, vout=None, v_a=0.4e-3, v_b=0.1e-3)
    assert swapped["err"] > 0


def test_series_resistance_narrows_and_degenerates_the_error():
    t = synthetic(lam=0.02)
    plain = mirror.unit_currents(t, "tt", 0.5, 10.0, 10e-6, 0.9, vout=0.9)
    r = 1000.0
    op = mirror.unit_currents(t, "tt", 0.5, 10.0, 10e-6, 0.9, vout=0.9, r_s=r, r_d=r)
    # first order: gds/Id (Vout - V(REF)) / (1 + (gm/Id + 2 gds/Id) I r)
    want = 0.02 * (0.9 - op["vref"]) / (1 + (10 + 0.04) * 10e-6 * r)
    assert op["err"] == pytest.approx(want, rel=0.02)
    assert 0 < op["err"] < plain["err"]


def test_unit_currents_refuse_nonsense():
    t = synthetic()
    with pytest.raises(mirror.MirrorError):
        mirror.unit_currents(t, "tt", 0.5, 0.0, 10e-6, 0.9)
    with pytest.raises(mirror.MirrorError):
        mirror.unit_currents(t, "tt", 0.5, 10.0, 10e-6, 0.9, r_s=-1.0)
    with pytest.raises(gmid.TableError):
        mirror.unit_currents(t, "ss_hot", 0.5, 10.0, 10e-6, 0.9)  # a corner the table has not
    with pytest.raises(gmid.TableError):
        mirror.unit_currents(t, "tt", 0.5, 10.0, 1.0, 0.9)  # off the top of the table


def test_bus_potentials():
    r = 0.25  # ohm/um
    # one tap 2 um left of the pin
    assert mirror.bus_potentials([(0.0, 1e-3)], 2.0, r) == [pytest.approx(0.5e-3)]
    # the outer tap also sees the inner tap's current; a tap on the other side does not add
    v = mirror.bus_potentials([(0.0, 1e-3), (1.0, 1e-3), (3.0, 1e-3)], 2.0, r)
    assert v == [pytest.approx(r * (2e-3 + 1e-3)), pytest.approx(r * 2e-3), pytest.approx(r * 1e-3)]
    # mirror image about the pin
    a = mirror.bus_potentials([(1.0, 1e-3), (5.0, 2e-3)], 3.0, r)
    b = mirror.bus_potentials([(5.0, 1e-3), (1.0, 2e-3)], 3.0, r)
    assert a == pytest.approx(b)


@pytest.mark.parametrize("kit, sources, drains", [("sky130", 1, 1), ("sg13g2", 3, 2)])
def test_unit_geometry_and_bus(kit, sources, drains):
    prm = mirror.read_params(mirror.params_path(kit))
    g = mirror.unit_geometry(kit, prm)
    assert (g["source_columns"], g["drain_columns"]) == (sources, drains)
    # by hand: sky130 185/56 + 9.3/54 + 4.5 + 0.125 (19.37/0.26)/3 = 11.1; sg13g2 17/26 + 9 + 0.11 (8.76/0.26)/3 = 10.9
    assert g["column_ohm"] == pytest.approx(11.0, abs=0.3)
    bus = mirror.source_bus(kit, prm, g, mirror.unit_current(kit))
    assert bus["pattern"] == "xBBABBx"
    assert 0 < bus["v_a"] < bus["v_b"] < 1e-3


def test_ratio_sigma_by_pelgrom():
    prm = {"nf": 4, "wf_nm": 8920, "l_nm": 500, "ratio": [1, 4]}
    # sg13g2: 3.9 mV um / sqrt(35.68 x 0.5) times gm/Id, with 0.5% um / sqrt(35.68 x 0.5) of beta
    unit = math.hypot(12 * 3.9e-3, 0.005) / math.sqrt(35.68 * 0.5)
    assert mirror.ratio_sigma("sg13g2", prm, 12.0, "schematic") == pytest.approx(unit * math.sqrt(1.25), rel=1e-9)
    assert mirror.ratio_sigma("sg13g2", prm, 12.0, "extracted") == pytest.approx(unit * math.sqrt(1.25), rel=1e-9)
    assert mirror.ratio_sigma("sg13g2", prm, 12.0, "extracted", 0.25) == pytest.approx(unit * math.sqrt(1.25) / 1.25)
    # sky130: one instance of 19.82 um per unit in both views, geometry factor 1.12 x 0.977 x 1.0047
    prm = {"nf": 1, "wf_nm": 19820, "l_nm": 500, "ratio": [1, 4]}
    geometry = (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 19.82 + 0.965) * (0.001 * 56 / (19.82 * 0.5) + 0.999)
    want = 8 * 3.356e-3 * geometry / math.sqrt(19.82 * 0.5) * math.sqrt(1.25)
    assert mirror.ratio_sigma("sky130", prm, 8.0, "extracted") == pytest.approx(want, rel=1e-9)
    assert mirror.ratio_sigma("sky130", dict(prm, ratio=[2, 2]), 8.0, "schematic") == pytest.approx(
        want / math.sqrt(1.25), rel=1e-9)


def corners(values):
    """Hand figures of a few corners, each with one view, from (vref, ratio_err, matched, sigma)."""
    return {name: {"schematic": {"vref": v, "ratio_err_pct": e, "matched_pct": m, "sigma_pct": s}}
            for name, (v, e, m, s) in values.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_row_limits_take_the_least_and_greatest(order):
    items = list({"tt": (0.85, 0.4, -0.1, 1.0), "ss_hot": (0.87, 0.2, -0.3, 2.0),
                  "ff_cold": (0.84, 0.6, 0.05, 3.0)}.items())[::order]
    lim = mirror.row_limits("sky130", corners(dict(items)))
    spread = mirror.RATIO_MARGIN["sky130"] * 0.6
    assert lim["ratio_err"] == (pytest.approx(0.2 - spread), pytest.approx(0.6 + spread))
    assert lim["vref"] == (pytest.approx(0.84 - mirror.VREF_MARGIN_V), pytest.approx(0.87 + mirror.VREF_MARGIN_V))
    assert lim["matched"] == (pytest.approx(-0.6 - mirror.MATCHED_FLOOR_PCT), pytest.approx(0.1 + mirror.MATCHED_FLOOR_PCT))
    assert lim["sigma"] == pytest.approx(mirror.SIGMA_MARGIN * 1.0)  # tt only


def test_row_limits_widen_by_the_greatest_magnitude():
    lim = mirror.row_limits("sg13g2", corners({"tt": (0.4, -12.0, 0.0, 1.0), "ss_hot": (0.4, 8.0, 0.0, 1.0)}))
    assert lim["ratio_err"] == (pytest.approx(-12.0 - 0.3 * 12), pytest.approx(8.0 + 0.3 * 12))


def test_row_limits_need_tt():
    with pytest.raises(mirror.MirrorError):
        mirror.row_limits("sky130", corners({"ss_hot": (0.85, 0.4, -0.1, 1.0)}))


def write_params(path, **change):
    text = mirror.params_path("sky130").read_text()
    for key, value in change.items():
        text = re.sub(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
    path.write_text(text)
    return path


def test_params_at_the_least_fingers_read(tmp_path):
    assert mirror.read_params(write_params(tmp_path / "p.toml", nf=1))["nf"] == 1


@pytest.mark.parametrize("change", [{"nf": 0}, {"l_nm": 0}, {"wf_nm": -1}, {"ratio": "[1, 4, 2]"},
                                    {"ratio": "[0, 4]"}, {"ratio": "[true, 4]"}, {"nf": '"1"'},
                                    {"ratio": "[1, 4"}])
def test_garbled_params_fail(tmp_path, change):
    with pytest.raises(mirror.MirrorError):
        mirror.read_params(write_params(tmp_path / "p.toml", **change))


def test_missing_params_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        mirror.read_params(tmp_path / "none.toml")
    (tmp_path / "p.toml").write_text('kit = "sky130"\n')
    with pytest.raises(mirror.MirrorError):
        mirror.read_params(tmp_path / "p.toml")


def test_params_of_another_kit_fail():
    prm = mirror.read_params(mirror.params_path("sky130"))
    with pytest.raises(mirror.MirrorError):
        mirror.hand_figures("sg13g2", prm)


def test_unknown_kit_fails():
    assert mirror.main(["--kit", "nokit"]) == 1


@pytest.mark.parametrize("kit", KITS)
def test_bench_parameters_are_the_hand_conditions(kit):
    deck = (ROOT / "benches" / kit / "mirror.sp").read_text()
    params = {k: spice_number(v) for k, v in re.findall(r"^\.param\s+(\w+)\s*=\s*([^{\s]+)\s*$", deck, re.M)}
    prm = mirror.read_params(mirror.params_path(kit))
    assert params["i1"] == pytest.approx(upmixer.size(kit).i_1, rel=1e-6)
    assert params["i1"] / 4 == pytest.approx(mirror.unit_current(kit), rel=1e-6)
    assert params["vout_table"] == mirror.table_vds(kit)
    assert float(re.search(r"^let ratio = (\S+)$", deck, re.M).group(1)) == prm["ratio"][1] / prm["ratio"][0]
    assert re.search(rf"^Xdut REF OUT S VSS {prm['cell']}$", deck, re.M)


SPINIT = {"sky130": ("sky130A/libs.tech/ngspice/spinit", {}),
          "sg13g2": ("ihp-sg13g2/libs.tech/ngspice/.spiceinit", {"PDK": "ihp-sg13g2"})}


@pytest.mark.parametrize("kit", KITS)
def test_bench_at_tt_agrees_with_the_hand_figures(tmp_path, kit):
    """ngspice runs benches/KIT/mirror.sp standalone (its own .lib at tt and .include of the schematic).
    The hand figures come from the gm/Id table's 5 um finger, which runs 6 to 18% less current per um
    than the unit: the ratio error must lie within 0.8 to 1.4 times the hand figure, V(REF) within
    20 mV, and the matched error within 0.001%."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed: the bench cannot run")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the bench cannot find the models")
    spinit, env = SPINIT[kit]
    source = Path(os.environ["PDK_ROOT"]) / spinit
    if not source.is_file():
        pytest.fail(f"the kit's ngspice init {source} is missing")
    shutil.copy(source, tmp_path / ".spiceinit")
    r = subprocess.run([ngspice, "-b", str(ROOT / "benches" / kit / "mirror.sp")], cwd=tmp_path,
                       capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1", **env), timeout=300)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*(\S+)\s*$", r.stdout, re.M)}
    for name in ("vref_v", "ratio_err_pct", "ratio_err_matched_pct"):
        assert name in figures, f"{name} not printed:\n{r.stdout[-2000:]}"
    hand = mirror.hand_figures(kit, mirror.read_params(mirror.params_path(kit)))["corners"]["tt"]["schematic"]
    assert 0.8 <= figures["ratio_err_pct"] / hand["ratio_err_pct"] <= 1.4
    assert figures["vref_v"] == pytest.approx(hand["vref"], abs=0.02)
    assert abs(figures["ratio_err_matched_pct"]) < 1e-3
