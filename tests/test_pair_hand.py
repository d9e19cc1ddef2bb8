import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sibrf.sizing import gmid, pair, upmixer

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")


def prm(kit, **change):
    return {**pair.read_params(pair.params_path(kit)), **change}


# GAIN

@pytest.mark.parametrize("kit", KITS)
def test_gm_is_gm_over_id_times_the_current(kit):
    t = gmid.load(kit)
    op = pair.gm_hand(t, "tt", 0.5, 125.0, 1e-3)
    assert op["gm"] == pytest.approx(op["gm_id"] * 1e-3, rel=1e-9)
    assert t.point("tt", "nfet", 0.5, op["vgs"])["id"] * 125.0 == pytest.approx(1e-3, rel=1e-6)


def test_gm_of_the_sizing_current_at_tt():
    # the sizing chose W for gm/Id = 10 (sky130) and 16 (sg13g2) at I1 and tt
    for kit, gm_id in (("sky130", 10.0), ("sg13g2", 16.0)):
        f = pair.hand_figures(kit)
        assert f["corners"]["tt"]["gm_id"] == pytest.approx(gm_id, rel=2e-3)
        assert f["i1"] == upmixer.size(kit).i_1


# MISMATCH

def test_sky130_offset_sigma_is_vt_alone_in_both_views():
    # 3.356 mV um / sqrt(125 x 0.5) times the geometry factor of one instance: as extracted a finger
    # of w = 6.25 um, in the schematic a unit of W = 31.25 um (nf = 5)
    def geometry(w):
        return (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * 0.5) + 0.999)
    for view, w in (("extracted", 6.25), ("schematic", 31.25)):
        want = math.sqrt(2) * 3.356e-3 * geometry(w) / math.sqrt(125 * 0.5)
        s = pair.offset_sigma("sky130", prm("sky130"), 10.0, view)
        assert s["pair"] == pytest.approx(want, rel=1e-9)
        assert s["parts"]["beta"] == s["parts"]["w"] == s["parts"]["l"] == 0


def test_sg13g2_offset_sigma_parts():
    # 32 fingers of w = 9.72 um as extracted, 4 units of w = 77.76 um (ng = 8) in the schematic
    p = prm("sg13g2")
    assert pair.views(p) == {"extracted": (32, 9.72), "schematic": (4, 77.76)}
    for view, (n, wi) in pair.views(p).items():
        s = pair.offset_sigma("sg13g2", p, 16.0, view)["parts"]
        assert s["vt"] == pytest.approx(3.9e-3 / math.sqrt(311.04 * 0.5), rel=1e-9)
        assert s["beta"] == pytest.approx(0.995 * 0.005 / math.sqrt(311.04 * 0.5) / 16, rel=1e-9)
        assert s["w"] == pytest.approx(1.367 * 4e-3 / wi / math.sqrt(n) / 16, rel=1e-9)
        assert s["l"] == pytest.approx(0.072 * 2e-3 / 0.5 / math.sqrt(n) / 16, rel=1e-9)


def test_offset_sigma_needs_a_positive_gm_id():
    with pytest.raises(ValueError):
        pair.offset_sigma("sg13g2", prm("sg13g2"), 0.0, "schematic")


# WIRING

def test_node_voltages_of_a_divider():
    v = pair.node_voltages([("a", "b", 2.0), ("b", "g", 3.0), ("a", "g", 5.0)], {"a": 1.0}, "g")
    assert v["a"] == pytest.approx(2.5)
    assert v["b"] == pytest.approx(1.5)


@pytest.mark.parametrize("resistors, ground", [
    ([("a", "b", 1.0), ("c", "d", 1.0)], "a"),       # c and d float
    ([("a", "b", 0.0)], "a"),                        # no resistance
    ([("a", "b", 1.0)], "z"),                        # ground in no resistor
])
def test_node_voltages_of_a_broken_network_fail(resistors, ground):
    with pytest.raises(ValueError):
        pair.node_voltages(resistors, {"b": 1e-3}, ground)


@pytest.mark.parametrize("kit", KITS)
def test_strapped_source_cancels_and_the_row_ends_do_not(kit):
    p = prm(kit)
    straps = pair.wiring_offset(kit, p, 1e-3, 0.01, "straps")
    ends = pair.wiring_offset(kit, p, 1e-3, 0.01, "ends")
    assert abs(straps["source"]) < 1e-12
    assert ends["source"] < -1e-5


def test_row_end_feed_of_one_finger_units_by_hand():
    # lower row fed at the left, upper at the right: M1's taps come first in both, and sit 2 r i lower
    p = prm("sky130")
    _, pitch, _ = pair.unit_columns("sky130", p)
    r = 0.125 * pitch / 0.5
    w = pair.wiring_offset("sky130", p, 1e-3, 0.01, "ends")
    assert w["source"] == pytest.approx(-2 * r * 1e-3 / 4 * 1.01, rel=1e-6)


@pytest.mark.parametrize("kit", KITS)
def test_drain_offset_follows_the_farther_bus(kit):
    # D1 nearer the row in both rows: D2's longer columns and outer strap drop more; the generator's
    # order, D1 nearer in one row and farther in the other, cancels the columns and leaves the strap
    p = prm(kit)
    d1_near = pair.wiring_offset(kit, p, 1e-3, 0.01, bus_order=(("S", "D1", "D2"),) * 2)["drain"]
    d2_near = pair.wiring_offset(kit, p, 1e-3, 0.01, bus_order=(("S", "D2", "D1"),) * 2)["drain"]
    assert d1_near < 0 < d2_near
    assert d2_near == pytest.approx(-d1_near, rel=1e-6)
    assert d1_near < pair.wiring_offset(kit, p, 1e-3, 0.01)["drain"] < 0


def test_bus_order_needs_every_net_in_both_rows():
    p = prm("sky130")
    for order in ((("S", "D1", "D2"),), (("S", "D1", "D2"), ("S", "D1", "D1"))):
        with pytest.raises(ValueError):
            pair.wiring_offset("sky130", p, 1e-3, 0.01, bus_order=order)


def test_unknown_feed_and_pattern_fail():
    p = prm("sky130")
    with pytest.raises(ValueError):
        pair.wiring_offset("sky130", p, 1e-3, 0.01, "middle")
    with pytest.raises(ValueError):
        pair.wiring_offset("sky130", p, 1e-3, 0.01, pattern="xABABx")
    with pytest.raises(ValueError):
        pair.wiring_offset("sky130", p, 1e-3, 0.01, pattern="xABACx/xCABAx")


# PARAMETERS

@pytest.mark.parametrize("key, value, ok", [
    ("units", "2", True), ("units", "3", False), ("units", "0", False), ("nf", "0", False),
    ("wf_nm", "1.5", False), ("units", "true", False), ("units", None, False),
])
def test_params_limits(tmp_path, key, value, ok):
    fields = {"kit": '"sky130"', "cell": '"pair_1_sky130"', "l_nm": "500", "nf": "1", "wf_nm": "31250",
              "units": "4", key: value}
    path = tmp_path / "params.toml"
    path.write_text("".join(f"{k} = {v}\n" for k, v in fields.items() if v is not None))
    if ok:
        assert pair.read_params(path)[key] == int(value)
    else:
        with pytest.raises(ValueError):
            pair.read_params(path)


def test_missing_or_garbled_params_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        pair.read_params(tmp_path / "params.toml")
    (tmp_path / "params.toml").write_text("kit = = 1\n")
    with pytest.raises(ValueError):
        pair.read_params(tmp_path / "params.toml")


def test_wrong_kit_fails(capsys):
    with pytest.raises(ValueError):
        pair.hand_figures("sg13g2", prm("sky130"))
    assert pair.main(["--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


# BENCH

def deck_params(kit):
    deck = (ROOT / "benches" / kit / "pair.sp").read_text()
    return {k: v for k, v in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", deck, re.M)}


@pytest.mark.parametrize("kit", KITS)
def test_bench_parameters_are_the_hand_conditions(kit):
    from test_quad_schematic import spice_number
    p = deck_params(kit)
    sizes = upmixer.read_sizes(ROOT / "designs" / "upmixer" / kit / "sizes.spice")
    assert spice_number(p["vbb_cm"]) == sizes["vbb_cm"]
    assert spice_number(p["i1"]) == pytest.approx(upmixer.size(kit).i_1, rel=1e-5)
    assert spice_number(p["vds"]) == pytest.approx(gmid.corners(kit)[1] / 2, abs=1e-12)


@pytest.mark.parametrize("kit", KITS)
def test_bench_at_tt_agrees_with_the_hand_figure(tmp_path, kit):
    """ngspice runs benches/KIT/pair.sp standalone at tt (its own .lib and .include). The
    schematic has no wiring, so gm must lie within 5% of the table's, the drain current at balance
    is I1 and the offset is nil."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the bench cannot run")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the bench cannot find the models")
    spinit = Path(root) / gmid.KITS[kit].spiceinit
    if not spinit.is_file():
        pytest.fail(f"the kit's ngspice init {spinit} is missing")
    shutil.copy(spinit, tmp_path / ".spiceinit")
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=gmid.KITS[kit].pdk)
    r = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / kit / "pair.sp")], cwd=tmp_path,
                       capture_output=True, text=True, env=env, timeout=300)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    figures = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)\s*$", r.stdout, re.M)}
    for name in ("vos_mv", "gm_ms", "id_ua"):
        assert name in figures, f"{name} not printed:\n{r.stdout[-2000:]}"
    f = pair.hand_figures(kit)
    assert figures["gm_ms"] == pytest.approx(1e3 * f["corners"]["tt"]["gm"], rel=0.05)
    assert figures["id_ua"] == pytest.approx(1e6 * f["i1"], rel=1e-4)
    assert abs(figures["vos_mv"]) < 1e-3
