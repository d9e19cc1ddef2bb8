"""The vi and vistep benches of vi_converter: their bodies, the figures of sibrf.bench.vi on
synthetic records, and gm against the hand figure in one run at tt."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sibrf.bench import vi

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "sky130"
BODIES = ROOT / "build" / "benches" / "sky130"
VIN = 0.15
T_EDGE = 10e-12


# SYNTHETIC RECORDS

def tone_block(multiple, gm, hd3, tail=2.2e-3, points=20000):
    """One vi block: the baseband at `multiple` x fbb, the output current -gm vin plus its HD3
    (hd3 of the fundamental, as a ratio), on a grid finer than the resampling's and not aligned
    with it."""
    period = 1 / vi.FBB
    t = np.concatenate([np.arange(0.0, vi.GUARD, 4e-12),
                        vi.GUARD + period * (np.arange(points + 2) + 0.37) / points])
    w = 2 * math.pi * multiple * vi.FBB
    vin = VIN * np.sin(w * t)
    iout = -gm * vin + hd3 * gm * VIN * np.sin(3 * w * t + 0.4)
    return {"time": t, "vin": vin, "iout": iout, "itail": tail + 1e-5 * np.sin(w * t)}


def write_record(path, blocks):
    lines = []
    for b in blocks:
        names = list(b)
        lines.append(" " + "  ".join(f"{n:<15}" for n in names))
        lines += [" " + "  ".join(f"{v:.10e}" for v in row) for row in zip(*(b[n] for n in names))]
    path.write_text("\n".join(lines) + "\n")
    return path


def vi_record(path, gm=(13e-3, 12e-3), hd3=(10 ** (-50 / 20), 10 ** (-44 / 20))):
    return write_record(path, [tone_block(m, g, h) for m, g, h in zip(vi.MULTIPLES, gm, hd3)])


def step_block(tau=0.15e-9, step=4e-3, t_step=1e-9, t_end=11e-9, bumps=(), drift=0.0):
    """A step record: vin from -VIN to VIN over a 10 ps edge at t_step, the output current settling
    exponentially from the input's midpoint, with Gaussian bumps (time, height as a share of the
    step) and a drift over the record's last tenth (as a share of the step)."""
    t = np.unique(np.concatenate([np.arange(0.0, t_end, 2e-12), t_step + np.linspace(0, T_EDGE, 11)]))
    vin = np.interp(t, [0, t_step, t_step + T_EDGE, t_end], [-VIN, -VIN, VIN, VIN])
    t_mid = t_step + T_EDGE / 2
    rise = np.where(t > t_mid, 1 - np.exp(-(t - t_mid) / tau), 0.0)
    iout = step * (rise - 0.5)
    for at, height in bumps:
        iout += height * step * np.exp(-((t - at) / 20e-12) ** 2)
    last = t[-1] - 0.1 * (t[-1] - t_mid)
    iout += drift * step * np.clip((t - last) / (t[-1] - last), 0, 1)
    return {"time": t, "vin": vin, "iout": iout}


# VI FIGURES

def test_vi_record_reads_gm_fall_and_hd3(tmp_path):
    out = vi.vi_figures(vi_record(tmp_path / "vi.dat"))
    assert out["gm_88_ms"] == pytest.approx(13.0, rel=1e-4)
    assert out["gm_264_ms"] == pytest.approx(12.0, rel=1e-4)
    assert out["gm_fall_264_db"] == pytest.approx(20 * math.log10(13 / 12), abs=1e-3)
    assert out["hd3_dbc"] == pytest.approx(-50, abs=0.01)
    assert out["hd3_264_dbc"] == pytest.approx(-44, abs=0.01)
    assert out["tail_ma"] == pytest.approx(2.2, rel=1e-4)


def test_vi_figures_follow_their_block_in_both_orders(tmp_path):
    out = vi.vi_figures(vi_record(tmp_path / "vi.dat", gm=(12e-3, 13e-3), hd3=(10 ** (-44 / 20), 10 ** (-50 / 20))))
    assert out["gm_fall_264_db"] == pytest.approx(-20 * math.log10(13 / 12), abs=1e-3)
    assert out["hd3_dbc"] == pytest.approx(-44, abs=0.01)
    assert out["hd3_264_dbc"] == pytest.approx(-50, abs=0.01)


def test_vi_record_with_one_block_fails(tmp_path):
    path = write_record(tmp_path / "vi.dat", [tone_block(1, 13e-3, 1e-3)])
    with pytest.raises(vi.RecordError, match="1 blocks for 2"):
        vi.vi_figures(path)


def test_second_block_left_at_fbb_fails(tmp_path):
    path = write_record(tmp_path / "vi.dat", [tone_block(1, 13e-3, 1e-3), tone_block(1, 13e-3, 1e-3)])
    with pytest.raises(vi.RecordError, match="input tone on bin 1, expected bin 3"):
        vi.vi_figures(path)


def test_vi_record_without_the_output_fails(tmp_path):
    blocks = [tone_block(m, 13e-3, 1e-3) for m in vi.MULTIPLES]
    for b in blocks:
        del b["iout"]
    with pytest.raises(vi.RecordError, match="no iout"):
        vi.vi_figures(write_record(tmp_path / "vi.dat", blocks))


# SETTLING

def test_step_reads_settling_of_an_exponential(tmp_path):
    tau = 0.15e-9
    out = vi.settling(write_record(tmp_path / "s.dat", [step_block(tau)]))
    assert out["settle_1pct"] == pytest.approx(tau * math.log(100), rel=0.01)
    assert out["settle_01pct"] == pytest.approx(tau * math.log(1000), rel=0.01)
    assert out["step_gm_ms"] == pytest.approx(4e-3 / (2 * VIN) * 1e3, rel=1e-3)


@pytest.mark.parametrize("heights", [(0.05, 0.02), (0.02, 0.05)])
def test_step_takes_the_last_excursion_in_both_orders(tmp_path, heights):
    bumps = ((3e-9, heights[0]), (5e-9, heights[1]))
    out = vi.settling(write_record(tmp_path / "s.dat", [step_block(bumps=bumps)]))
    assert 5e-9 - 1.005e-9 < out["settle_1pct"] < 5.1e-9 - 1.005e-9


@pytest.mark.parametrize("drift, settles", [(0.00098, True), (0.00102, False)])
def test_step_record_must_be_flat_at_its_end(tmp_path, drift, settles):
    path = write_record(tmp_path / "s.dat", [step_block(drift=drift)])
    if settles:
        vi.settling(path)
    else:
        with pytest.raises(vi.RecordError, match="not settled"):
            vi.settling(path)


def test_slow_step_fails(tmp_path):
    with pytest.raises(vi.RecordError, match="not settled"):
        vi.settling(write_record(tmp_path / "s.dat", [step_block(tau=3e-9)]))


def test_step_without_an_input_step_fails(tmp_path):
    b = step_block()
    b["vin"] = np.full_like(b["vin"], VIN)
    with pytest.raises(vi.RecordError, match="does not step across"):
        vi.settling(write_record(tmp_path / "s.dat", [b]))


@pytest.mark.parametrize("step, steps", [(3e-9, True), (1e-9, False)])
def test_a_step_under_a_millionth_of_the_current_is_none(tmp_path, step, steps):
    b = step_block(step=step)
    b["iout"] += 2e-3
    path = write_record(tmp_path / "s.dat", [b])
    if steps:
        assert vi.settling(path)["settle_1pct"] == pytest.approx(0.15e-9 * math.log(100), rel=0.01)
    else:
        with pytest.raises(vi.RecordError, match="does not step"):
            vi.settling(path)


def test_step_without_an_output_step_fails(tmp_path):
    b = step_block()
    b["iout"] = np.full_like(b["iout"], 2e-3)
    with pytest.raises(vi.RecordError, match="does not step"):
        vi.settling(write_record(tmp_path / "s.dat", [b]))


# COMMAND LINE

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "sibrf.bench.vi", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})


def test_cli_prints_name_equals_number(tmp_path):
    r = run_cli(vi_record(tmp_path / "vi.dat"), "--bench", "vi")
    assert r.returncode == 0, r.stderr
    names = re.findall(r"^(\w+) = -?\d+\.\d+$", r.stdout, re.M)
    assert names == ["gm_88_ms", "gm_264_ms", "gm_fall_264_db", "hd3_dbc", "hd3_264_dbc", "tail_ma"]
    r = run_cli(write_record(tmp_path / "s.dat", [step_block()]), "--bench", "vistep")
    assert r.returncode == 0, r.stderr
    assert re.search(r"^settle_1pct = \d\.\d{4}e-10$", r.stdout, re.M)


@pytest.mark.parametrize("bench", ["vi", "vistep"])
def test_cli_fails_on_a_missing_record(tmp_path, bench):
    r = run_cli(tmp_path / "none.dat", "--bench", bench)
    assert r.returncode == 1 and "cannot read record" in r.stderr


@pytest.mark.parametrize("bench", ["vi", "vistep"])
def test_cli_fails_on_a_garbled_record(tmp_path, bench):
    path = vi_record(tmp_path / "vi.dat")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    r = run_cli(path, "--bench", bench)
    assert r.returncode == 1 and "not a number" in r.stderr


# BODIES

@pytest.mark.parametrize("body", ["vi_body", "vistep_body"])
def test_bodies_hold_the_converter_and_no_copy_of_a_cell(body):
    text = (BODIES / f"{body}.spice").read_text()
    assert not re.search(r"^\.subckt", text, re.M | re.I)
    assert re.search(r"^xdut BBP BBN S1 S2 VBP VDD VSS vi_converter$", text, re.M)
    assert re.search(r"^ES1 S1 VSS SREP VSS 1$", text, re.M)
    assert re.search(r"^ES2 S2 VSS SREP VSS 1$", text, re.M)


@pytest.mark.parametrize("bench", ["vi", "vistep"])
def test_tops_include_their_body_and_set_no_condition(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    assert re.findall(r"^\.include\s+(\S+)", text, re.M) == [f"../../build/benches/sky130/{bench}_body.spice"]
    for name in ("vdd", "fbb", "vbb_pp", "seed"):
        assert not re.search(rf"^\.(param|option)\b.*\b{name}\s*=", text, re.M), name


# AGAINST THE HAND FIGURES

def test_gm_and_common_source_against_the_sizing(tmp_path):
    """gm at 88 MHz on the schematic at tt against the hand 2k/R (within 15 %, so a factor of 2 in
    k, R or the differential definition fails), and the replica's S level against the sizing's
    (within 50 mV)."""
    from sibrf.sizing import conv, gmid, upmixer
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    root = conv.pdk_root()
    c = conv.corner("sky130", "tt")
    deck = tmp_path / "vi.sp"
    deck.write_text("\n".join([
        "vi at tt", *conv.models("sky130", c, root), f".temp {c['temp']}",
        f".param vdd = {c['vdd']} fbb = {c['params']['fbb']} vbb_pp = {c['params']['vbb_pp']}",
        f".include {ROOT / 'designs' / 'upmixer' / 'sky130' / 'sizes.spice'}",
        f".include {ROOT / 'build' / 'schematic' / 'sky130' / 'vi_converter.spice'}",
        f".include {BODIES / 'vi_body.spice'}", ".end", ""]))
    shutil.copy(root / conv.kit_deck("sky130").spinit, tmp_path / ".spiceinit")
    r = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                       env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=300)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    s_level = float(re.search(r"^s_level_v = (\S+)", r.stdout, re.M).group(1))
    out = vi.vi_figures(tmp_path / "vi.dat")

    t = gmid.load("sky130")
    d = upmixer.size("sky130", t)
    f = upmixer.hand_figures(d, t)["tt"]
    hand = 2 * d.choices.k / f["r_deg"] * abs(upmixer.converter_response(f["pole"], c["params"]["fbb"]))
    assert out["gm_88_ms"] == pytest.approx(1e3 * hand, rel=0.15)
    assert out["gm_88_ms"] != pytest.approx(2e3 * hand, rel=0.15)
    assert out["gm_88_ms"] != pytest.approx(0.5e3 * hand, rel=0.15)
    nodes = upmixer.headroom(d, t, "tt", c["vdd"], 0.0)[0]["nodes"]
    assert s_level == pytest.approx(nodes["S"], abs=0.05)
