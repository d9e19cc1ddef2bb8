"""The issue-8 probes that compute or compare figures (doc/probes): they pass on good input and fail
on missing, garbled or just-off input."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

PROBES = Path(__file__).resolve().parents[1] / "doc" / "probes"


def run(script, *args):
    return subprocess.run([sys.executable, str(PROBES / script), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def formula_values():
    r = run("case2_formula.py")
    assert r.returncode == 0, r.stderr
    return r


def test_case1_bins_checks_pass():
    r = run("case1_bins.py")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "FAIL" not in r.stdout


def good_log():
    """A log in the form ngspice prints (name = value) holding the formula's own values."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("c2", PROBES / "case2_formula.py")
    m = importlib.util.module_from_spec(spec)
    argv, sys.argv = sys.argv, [str(PROBES / "case2_formula.py")]
    try:
        spec.loader.exec_module(m)
    finally:
        sys.argv = argv
    return {k: v for k, v in m.calc.items()}


def write(tmp_path, vals):
    p = tmp_path / "case2_load.log"
    p.write_text("".join(f"{k:<20}=  {v:.9e}\n" for k, v in vals.items()))
    return p


def test_case2_formula_agrees_with_an_exact_log(tmp_path):
    r = run("case2_formula.py", write(tmp_path, good_log()))
    assert r.returncode == 0, r.stdout


def test_case2_formula_fails_just_past_its_tolerance(tmp_path):
    vals = good_log()
    vals["z100_3520"] *= 1 + 1.2e-4   # just past the 1e-4 it allows
    r = run("case2_formula.py", write(tmp_path, vals))
    assert r.returncode == 1 and "FAIL z100_3520" in r.stdout


def test_case2_formula_fails_on_a_missing_value(tmp_path):
    vals = good_log()
    del vals["z0_4576"]
    r = run("case2_formula.py", write(tmp_path, vals))
    assert r.returncode == 1 and re.search(r"FAIL z0_4576: not in", r.stdout)


def test_case2_formula_fails_on_a_missing_or_garbled_log(tmp_path):
    assert run("case2_formula.py", tmp_path / "none.log").returncode != 0
    g = tmp_path / "garbled.log"
    g.write_text("z0_3520 = not-a-number\n")
    assert run("case2_formula.py", g).returncode != 0


def choices_probe():
    import importlib.util
    spec = importlib.util.spec_from_file_location("sky130_choices", PROBES / "sky130_choices.py")
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def test_choices_probe_takes_choices_and_refuses_unknown_or_garbled_ones():
    import pytest
    m = choices_probe()
    c = m.choices(["modulation=0.4", "l_input=1"])
    assert (c.modulation, c.l_input) == (0.4, 1.0)
    for bad in (["modulus=0.4"], ["modulation="], ["modulation=half"]):
        with pytest.raises(ValueError):
            m.choices(bad)
    r = run("sky130_choices.py", "conv264", "ff_cold", "modulus=0.4")
    assert r.returncode == 1 and "no choice=value" in r.stderr


def sweep_probe():
    import importlib.util
    spec = importlib.util.spec_from_file_location("sweep_probe", PROBES / "sweep.py")
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


SIM_LOG = """Extracted netlists
pair_sky130_nf1 tt: vos_mv=-0.0012091, gm_ms=8.3616, id_ua=1111.1
mirror_sky130_nf1 tt: vref_v=0.87773, ratio_err_pct=0.051831
"""


def test_sweep_reads_a_sim_printout(tmp_path):
    p = tmp_path / "sim.log"
    p.write_text(SIM_LOG)
    f = sweep_probe().sim_figures(p)
    assert f["pair_sky130_nf1"]["gm_ms"] == 8.3616 and f["mirror_sky130_nf1"]["ratio_err_pct"] == 0.051831



@pytest.mark.parametrize("text, says", [
    (None, "missing"),
    (SIM_LOG.replace("Extracted netlists", "Schematic netlists"), "no printout"),
    (SIM_LOG.replace("gm_ms=8.3616", "gm_ms=8.36x"), "could not convert"),
    (SIM_LOG.replace("gm_ms=8.3616", "gm_ms 8.3616"), "values to unpack"),
])
def test_sweep_refuses_a_missing_or_garbled_printout(tmp_path, text, says):
    p = tmp_path / "sim.log"
    if text is not None:
        p.write_text(text)
    with pytest.raises(ValueError, match=says):
        sweep_probe().sim_figures(p)


def test_sweep_status_of_a_check_that_did_not_run_is_no_pass():
    report = {"checks": {"drc": {"items": [{"name": "a", "status": "pass"}]},
                         "lvs": {"items": [{"name": "a", "status": "fail"}]}}}
    assert sweep_probe().check_status(report, "a") == ["pass", "fail", "not run"]
    assert sweep_probe().check_status(report, "b") == ["not run"] * 3
