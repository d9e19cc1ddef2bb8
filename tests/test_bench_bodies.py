import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "sky130"
BODIES = ROOT / "build" / "benches" / "sky130"
TOPS = {"conv": "conv_body", "conv264": "conv_body", "ac": "ac_body"}
MULTIPLE = {"conv": "1", "conv264": "3"}


def instances(text: str) -> list[list[str]]:
    """Element lines of a flat SPICE text, continuation lines joined, comments and dot lines out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith(("*", ".")):
            lines.append(line)
    return [line.split() for line in lines]


def rated_loads(text: str) -> dict[str, int]:
    """How many rated_load instances hang on RFP and on RFN."""
    count = {"RFP": 0, "RFN": 0}
    for words in instances(text):
        if words[0][0] in "xX" and words[-1] == "rated_load":
            for node in words[1:-1]:
                if node.upper() in count:
                    count[node.upper()] += 1
    return count


def check_rated_load(text: str) -> None:
    count = rated_loads(text)
    wrong = [f"{node} has {n}" for node, n in count.items() if n != 1]
    if wrong:
        raise ValueError("rated_load: " + ", ".join(wrong) + " (need one on each side)")


def included(top: Path) -> list[str]:
    return [Path(m.group(1)).name for m in
            re.finditer(r"^\.include\s+(\S+)", top.read_text(), re.M | re.I)]


def param(top: Path, name: str) -> str | None:
    m = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", top.read_text(), re.M | re.I)
    return m.group(1) if m else None


@pytest.mark.parametrize("body", ["conv_body", "ac_body"])
def test_every_body_loads_both_outputs(body):
    check_rated_load((BODIES / f"{body}.spice").read_text())


@pytest.mark.parametrize("body", ["conv_body", "ac_body"])
def test_bodies_hold_no_copy_of_a_cell(body):
    text = (BODIES / f"{body}.spice").read_text()
    assert not re.search(r"^\.subckt", text, re.M | re.I)
    assert re.search(r"^xdut( \S+){15} upmixer_core$", text, re.M)


@pytest.mark.parametrize("node", ["RFP", "RFN"])
def test_a_body_without_one_load_fails(node):
    text = (BODIES / "conv_body.spice").read_text()
    cut = "\n".join(line for line in text.splitlines()
                    if not (line.split()[-1:] == ["rated_load"] and node in line.split()))
    with pytest.raises(ValueError, match=f"{node} has 0"):
        check_rated_load(cut)


def test_a_body_with_a_second_load_on_one_side_fails():
    text = (BODIES / "ac_body.spice").read_text() + "xloadq RFN rated_load\n"
    with pytest.raises(ValueError, match="RFN has 2"):
        check_rated_load(text)


def test_a_load_on_another_node_is_not_counted():
    assert rated_loads("xa RFP rated_load\nxb LP rated_load\n") == {"RFP": 1, "RFN": 0}


@pytest.mark.parametrize("bench", sorted(TOPS))
def test_signoff_and_cace_tops_include_the_same_body(bench):
    signoff_top, cace_top = BENCHES / f"{bench}.sp", BENCHES / f"{bench}_cace.spice"
    body = f"{TOPS[bench]}.spice"
    assert included(signoff_top) == [body]
    assert body in included(cace_top)
    assert param(signoff_top, "bb_multiple") == param(cace_top, "bb_multiple") == MULTIPLE.get(bench)


def test_cace_tops_take_every_condition_from_cace():
    for bench in TOPS:
        text = (BENCHES / f"{bench}_cace.spice").read_text()
        for name in ("vdd", "fbb", "flo1", "flo2", "flo3", "vbb_pp", "vlo_pk"):
            assert re.search(rf"\b{name} = CACE\{{{name}\}}", text), (bench, name)


def test_signoff_tops_set_no_condition_of_the_corners():
    for bench in TOPS:
        text = (BENCHES / f"{bench}.sp").read_text()
        for name in ("vdd", "fbb", "flo1", "flo2", "flo3", "vbb_pp", "vlo_pk", "seed"):
            assert not re.search(rf"^\.(param|option)\b.*\b{name}\s*=", text, re.M), (bench, name)


def test_conv_body_changes_tones_by_alter_only():
    text = (BODIES / "conv_body.spice").read_text().lower()
    control = text[text.index(".control"):text.index(".endc")]
    assert not re.search(r"^\s*(reset|alterparam)\b", control, re.M)
    assert len(re.findall(r"^\s*tran\b", control, re.M)) == 3
    altered = re.findall(r"^\s*alter\s+@(\w+)\[sin\]", control, re.M)
    assert sorted(set(altered)) == ["vloin", "vloip", "vloqn", "vloqp"] and len(altered) == 8


def test_upmixer_configuration_is_valid():
    r = subprocess.run(["signoff", "validate", "signoff/upmixer-sky130.toml"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
