"""The expected extracted view of sibrf.sizing.expand on small netlists."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from sibrf.sizing import expand

ROOT = Path(__file__).resolve().parents[1]
N = "sky130_fd_pr__nfet_01v8"
PORTS = "INP INN LOP LON OUTP OUTN BIAS VDD VSS"

# a pair (two devices of two units, nf = 2) feeding a quad (four switches of two units, nf = 2),
# a tail of one unit (nf = 4) and a load array of two resistors per side
CELL = f"""* test cell
.subckt cell {PORTS}
XM1a S1 INP T VSS {N} L=0.15 W=4 nf=2
XM1b S1 INP T VSS {N} L=0.15 W=4 nf=2
XM2a S2 INN T VSS {N} L=0.15 W=4 nf=2
XM2b S2 INN T VSS {N} L=0.15 W=4 nf=2
XMT T BIAS VSS VSS {N} L=0.5 W=8 nf=4
XA1 OUTP LOP S1 VSS {N} L=0.15 W=2 nf=2
XA2 OUTP LOP S1 VSS {N} L=0.15 W=2 nf=2
XB1 OUTN LON S1 VSS {N} L=0.15 W=2 nf=2
XB2 OUTN LON S1 VSS {N} L=0.15 W=2 nf=2
XC1 OUTP LON S2 VSS {N} L=0.15 W=2 nf=2
XC2 OUTP LON S2 VSS {N} L=0.15 W=2 nf=2
XD1 OUTN LOP S2 VSS {N} L=0.15 W=2 nf=2
XD2 OUTN LOP S2 VSS {N} L=0.15 W=2 nf=2
XRP1 OUTP VDD VSS sky130_fd_pr__res_high_po_5p73 L=2
XRP2 OUTP VDD VSS sky130_fd_pr__res_high_po_5p73 L=2
.ends cell
"""
# fingers: pair 4 x 2, tail 4, quad 8 x 2
FINGERS = 8 + 4 + 16
# dummies, one finger at each row end: pair one row (2), tail one row (2), quad two rows (4)
DUMMY_FINGERS = 2 + 2 + 4


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_fingers_and_dummies_by_the_count_rule(tmp_path):
    x = expand.expand(write(tmp_path, CELL), "sky130", top="cell")
    assert x.transistors == FINGERS + DUMMY_FINGERS
    assert x.transistor_dummies == DUMMY_FINGERS
    assert x.resistors == 2 + 2 and x.resistor_dummies == 2
    mos = [d for d in devices(x.text) if N in d]
    assert len(mos) == x.transistors
    assert all(" nf=1 " in d for d in mos)
    assert sum("XM1a_f" in d for d in mos) == 2
    assert all(" W=2 " in d for d in mos if d.startswith("XM1a_f"))
    assert all(" W=1 " in d for d in mos if d.startswith("XA1_f"))
    assert all(" W=2 " in d for d in mos if d.startswith("XMT_f"))


def test_a_dummy_is_one_finger_of_its_rows_finger_width(tmp_path):
    x = expand.expand(write(tmp_path, CELL), "sky130", top="cell")
    dummies = [d for d in devices(x.text) if "dummy" in d and N in d]
    assert len(dummies) == DUMMY_FINGERS
    assert all(" nf=1 " in d for d in dummies)
    widths = sorted(re.search(r" W=(\S+)", d).group(1) for d in dummies)
    assert widths == ["1"] * 4 + ["2"] * 4  # quad rows 1 um; pair and tail rows 2 um


def test_dummies_sit_on_the_body_net(tmp_path):
    x = expand.expand(write(tmp_path, CELL), "sky130", top="cell")
    for d in devices(x.text):
        if "dummy" in d:
            assert d.split()[1:4] == ["VSS"] * 3 or d.split()[1:5] == ["VSS"] * 4


def test_finger_diffusion_areas(tmp_path):
    x = expand.expand(write(tmp_path, CELL), "sky130", top="cell")
    line = next(d for d in devices(x.text) if d.startswith("XM1a_f0"))
    assert "as=0.58 ad=0.58 ps=4.58 pd=4.58" in line


def test_sg13g2_gates_split(tmp_path):
    text = """.subckt cell A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4
.ends cell
"""
    x = expand.expand(write(tmp_path, text), "sg13g2", top="cell")
    mos = devices(x.text)
    assert len([d for d in mos if "dummy" not in d]) == 4
    assert all("w=5e-07" in d and "ng=1" in d for d in mos)
    assert x.transistors == 4 + 2 * 1
    assert "as=" not in x.text


def test_group_with_its_own_dummies_gets_none(tmp_path):
    text = CELL.replace(".ends cell", f"XDUM1 VSS VSS VSS VSS {N} L=0.15 W=2 nf=2\n"
                                      f"XDUM2 VSS VSS VSS VSS {N} L=0.15 W=2 nf=2\n.ends cell")
    x = expand.expand(write(tmp_path, text), "sky130", top="cell")
    assert x.transistors == FINGERS + 4 + DUMMY_FINGERS - 4


def test_two_paths_are_two_groups(tmp_path):
    second = "\n".join(re.sub(r"^(X\w+) (\w+) (\w+) (\w+)", lambda m: " ".join(
        [m.group(1) + "q"] + [n if n in PORTS.split() else n + "q" for n in m.group(2, 3, 4)]), line)
        for line in CELL.splitlines() if line.startswith("XM") or line.startswith(("XA", "XB", "XC", "XD")))
    text = CELL.replace(".ends cell", second + "\n.ends cell")
    x = expand.expand(write(tmp_path, text), "sky130", top="cell")
    one = FINGERS + DUMMY_FINGERS
    assert x.transistors == 2 * one


def test_hierarchy_is_flattened(tmp_path):
    text = f"""* two instances of a pair
.subckt pair D1 D2 G1 G2 S VSS
XM1a D1 G1 S VSS {N} L=0.15 W=4 nf=2
XM2a D2 G2 S VSS {N} L=0.15 W=4 nf=2
.ends pair
.subckt top A B C D VSS
XP1 A B C D T1 VSS pair
XP2 A B D C T2 VSS pair
.ends top
"""
    x = expand.expand(write(tmp_path, text), "sky130", top="top")
    names = [d.split()[0] for d in devices(x.text)]
    assert "XP1_XM1a_f0" in names and "XP2_XM2a_f1" in names
    line = next(d for d in devices(x.text) if d.startswith("XP2_XM1a_f0"))
    assert line.split()[3].startswith("T2__")
    assert x.transistors == 2 * (4 + 2 * 1)
    assert ".subckt pair" not in x.text


def test_multiplier_repeats_units(tmp_path):
    text = f""".subckt cell A B VSS
XM1 A B VSS VSS {N} L=0.15 W=4 nf=2 mult=3
.ends cell
"""
    x = expand.expand(write(tmp_path, text), "sky130", top="cell")
    assert x.transistors == 3 * 2 + 2 * 1
    assert "mult" not in x.text


def test_wire_rc_per_unit_terminal(tmp_path):
    x = expand.expand(write(tmp_path, CELL), "sky130", top="cell")
    # 13 transistor units of 3 terminals and 2 resistors of 2; dummies and bodies have none
    assert x.wire_r == 13 * 3 + 2 * 2
    r = [line for line in x.text.splitlines() if line.startswith("Rw")]
    assert all(line.split()[3] == "5" for line in r)  # 0.125 ohm/sq x 20 um / 0.5 um
    c = next(line for line in x.text.splitlines() if line.startswith("Cw0 "))
    assert float(c.split()[3]) == pytest.approx(0.5 * 20 * (17.5 * 0.5 + 2 * 37.76) * 1e-18)
    first = next(d for d in devices(x.text) if d.startswith("XM1a_f0")).split()
    assert all("__" in n for n in first[1:4]) and first[4] == "VSS"


def test_ports_keep_their_names_and_other_subckts_stay(tmp_path):
    text = CELL + ".subckt rated_load RF\nCC RF 0 1p\n.ends rated_load\n"
    x = expand.expand(write(tmp_path, text), "sky130", top="cell")
    assert f".subckt cell {PORTS}" in x.text
    assert ".subckt rated_load RF" in x.text
    assert x.text.splitlines()[0].startswith("* generated by python -m sibrf.sizing.expand")


def test_parameters_from_the_sizes(tmp_path):
    sizes = write(tmp_path, ".param sw_w = 2 sw_nf = 2\n.param sw_total = {sw_w * sw_nf}\n", "s.spice")
    text = f""".subckt cell A B VSS
XM1 A B VSS VSS {N} L=0.15 W={{sw_total}} nf={{sw_nf}}
.ends cell
"""
    x = expand.expand(write(tmp_path, text), "sky130", top="cell", sizes=sizes)
    assert sum(d.startswith("XM1_f") for d in devices(x.text)) == 2
    assert all(" W=2 " in d for d in devices(x.text))


@pytest.mark.parametrize("text, message", [
    (CELL.replace(".ends cell", ""), "no .ends"),
    (CELL.replace("nf=4", "nf=2.5"), "no whole count"),
    (CELL.replace("W=8", "W={wide}"), "unknown parameter"),
    (CELL.replace("W=8", "W=eight"), "not a number"),
    (CELL.replace("XMT T BIAS VSS VSS", "XMT T BIAS VSS"), "4 nodes"),
    (CELL.replace("XRP1", "E1 OUTP 0 VDD 0 2\nXRP1"), "not expanded"),
    (CELL.replace(".subckt cell", ".subckt other"), "no subcircuit cell"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(expand.ExpandError, match=message):
        expand.expand(write(tmp_path, text), "sky130", top="cell")


def test_nokit_and_missing_file_fail(tmp_path):
    with pytest.raises(expand.ExpandError, match="nokit"):
        expand.expand(write(tmp_path, CELL), "nokit", top="cell")
    with pytest.raises(expand.ExpandError, match="cannot read"):
        expand.expand(tmp_path / "none.spice", "sky130", top="cell")


def test_command_writes_the_view_and_prints_counts(tmp_path):
    out = tmp_path / "x" / "cell_x.spice"
    r = subprocess.run([sys.executable, "-m", "sibrf.sizing.expand", str(write(tmp_path, CELL)),
                        "--kit", "sky130", "--top", "cell", "--out", str(out)],
                       capture_output=True, text=True, timeout=60,
                       env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert r.returncode == 0, r.stderr
    assert f"N = {FINGERS + DUMMY_FINGERS}" in r.stdout and out.exists()
    bad = subprocess.run([sys.executable, "-m", "sibrf.sizing.expand", str(tmp_path / "none"),
                          "--kit", "sky130", "--out", str(out)], capture_output=True, text=True,
                         timeout=60, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert bad.returncode == 1 and bad.stdout == ""


# two paths whose current sources share a bias line made inside the cell, and an output pair
# driven from the converter's two nets
PATHS = f"""* two paths
.subckt paths INIP ININ INQP INQN OUTP OUTN REF VDD VSS
XMB REF REF VSS VSS {N} L=1 W=4 nf=2
XMBP VB REF VSS VSS {N} L=1 W=4 nf=2
XPB VB VB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=2
"""
for p in "IQ":
    PATHS += f"""XP1{p} X{p}P VB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=2
XP2{p} X{p}N VB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=2
XM1{p} X{p}P IN{p}P A{p} VSS {N} L=0.5 W=4 nf=2
XM2{p} X{p}N IN{p}N A{p} VSS {N} L=0.5 W=4 nf=2
XMT{p} A{p} REF VSS VSS {N} L=1 W=4 nf=2
XM7{p} OUTP X{p}P VSS VSS {N} L=0.5 W=2 nf=2
XM8{p} OUTN X{p}N VSS VSS {N} L=0.5 W=2 nf=2
"""
PATHS += ".ends paths\n"


def test_paths_on_one_bias_line_stay_apart_and_a_driven_pair_is_one_row(tmp_path):
    x = expand.expand(write(tmp_path, PATHS), "sky130", top="paths")
    dummies = {d.split()[0].rsplit("_f", 1)[0].split("_dummy")[0] for d in devices(x.text) if "dummy" in d}
    # per path one row each: sources, input pair, tail, output pair; the bias devices one row each
    assert dummies == {f"{u}{p}" for u in ("XP1", "XM1", "XMT", "XM7") for p in "IQ"} | {"XMB", "XMBP", "XPB"}
    assert x.transistor_dummies == (2 * 4 + 3) * 2  # one finger at each end of each row
