import math
import os
import re
import shutil
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from sibrf.sizing import gmid, upmixer

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "designs" / "upmixer" / "sky130"
CORE_PORTS = "BBIP BBIN BBQP BBQN LOIP LOIN LOQP LOQN RFP RFN LP LN IBIAS VDD VSS".split()
TOP_PORTS = "BBIP BBIN BBQP BBQN LOIP LOIN LOQP LOQN RFP RFN IBIAS VDD VSS".split()
KIT_PREFIX = "sky130_fd_pr__"
SIZE_KEYS = ("w", "l", "nf")
COUNT_KEYS = ("m", "mult", "mf")
# the kit symbols add drain and source geometry, which the sizing's netlist leaves to the model's defaults
GEOMETRY_KEYS = ("ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd")


# NETLIST READING

def read_netlist(text: str) -> dict:
    """{subckt: (ports, [(instance, nets, model, params)])} of a SPICE text holding X and R lines only."""
    lines = []
    for raw in text.splitlines():
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)

    cells, body = {}, None
    for ln in lines:
        tok = re.findall(r"\S+?='[^']*'|\S+", ln)
        head = tok[0].lower()
        if head == ".subckt":
            if body is not None or len(tok) < 3:
                raise ValueError(f"bad .subckt line: {ln!r}")
            body = []
            cells[tok[1]] = (tok[2:], body)
        elif head == ".ends":
            if body is None:
                raise ValueError(".ends outside a subcircuit")
            body = None
        elif head == ".end":
            continue
        elif head[0] in "xr" and body is not None:
            params = {}
            for t in tok[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    params[k.lower()] = v
            pos = [t for t in tok[1:] if "=" not in t]
            if len(pos) < 2:
                raise ValueError(f"no nets or no model: {ln!r}")
            body.append((tok[0], pos[:-1], pos[-1], params))
        else:
            raise ValueError(f"not a subcircuit, an X or an R line: {ln!r}")
    if body is not None:
        raise ValueError("a .subckt without .ends")
    return cells


def flatten(cells: dict, top: str) -> tuple[list, list]:
    """(ports, [(path, model, nets, params)]) of `top` with every subcircuit expanded."""
    if top not in cells:
        raise ValueError(f"no .subckt {top}")
    devices = []

    def walk(cell, path, netmap, depth):
        if depth > 20:
            raise ValueError(f"{cell}: hierarchy deeper than 20")
        for name, nets, model, params in cells[cell][1]:
            mapped = [netmap[n] if n in netmap else f"{path}{n}" for n in nets]
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(nets):
                    raise ValueError(f"{path}{name}: {len(nets)} nets on {model}'s {len(ports)} ports")
                walk(model, f"{path}{name}.", dict(zip(ports, mapped)), depth + 1)
            elif model.startswith(KIT_PREFIX):
                devices.append((f"{path}{name}", model, mapped, params))
            else:
                raise ValueError(f"{path}{name}: {model} is neither a subcircuit here nor a kit device")

    ports = cells[top][0]
    walk(top, "", {p: p for p in ports}, 0)
    return ports, devices


def signature(model: str, params: dict) -> tuple:
    """Model, sizes and unit count of a device: what must agree besides its nets."""
    sizes, count = [], []
    for k, v in sorted(params.items()):
        if k in GEOMETRY_KEYS:
            continue
        try:
            value = float(v)
        except ValueError:
            raise ValueError(f"{model}: {k} = {v!r} is not a number") from None
        if k in SIZE_KEYS:
            sizes.append((k, float(f"{value:.9g}")))
        elif k in COUNT_KEYS:
            if value != 1:
                count.append((k, value))
        else:
            raise ValueError(f"{model}: unknown parameter {k}")
    return model, tuple(sizes), tuple(count)


def is_resistor(model: str) -> bool:
    return model.startswith(f"{KIT_PREFIX}res_")


def terminals(model: str, nets) -> tuple:
    """A resistor's two ends are one kind of terminal; every other terminal keeps its place."""
    if is_resistor(model):
        return tuple(sorted(nets[:2], key=str)) + tuple(nets[2:])
    return tuple(nets)


def initial(graph: tuple[list, list]) -> dict:
    """Ports coloured by name, every other net alike."""
    ports, devices = graph
    nets = {n for _, _, ns, _ in devices for n in ns} | set(ports)
    return {n: ("port", n) if n in ports else ("net",) for n in nets}


def refine(graphs: list, colours: list[dict]) -> list[list[dict]]:
    """Colour every net by its own colour and its devices', the same way in all graphs, until stable;
    the colours of every round."""
    history = [colours]
    classes = len({c for col in colours for c in col.values()})
    while True:
        table = {}
        new = []
        for (_, devices), col in zip(graphs, colours):
            seen = {n: [] for n in col}
            for _, model, nets, params in devices:
                kind = signature(model, params)
                ends = terminals(model, [col[n] for n in nets])
                resistor = is_resistor(model)
                for i, n in enumerate(nets):
                    seen[n].append((kind, ends, "end" if resistor and i < 2 else i))
            new.append({n: table.setdefault((col[n], tuple(sorted(seen[n], key=repr))), len(table)) for n in col})
        colours = new
        history.append(colours)
        if len(table) == classes:
            return history
        classes = len(table)


def groups(colours: list[dict]) -> list[tuple[list, list]]:
    out = {}
    for side, col in enumerate(colours):
        for n, c in col.items():
            out.setdefault(c, ([], []))[side].append(n)
    return [(sorted(x), sorted(y)) for x, y in out.values()]


def compare(a: tuple[list, list], b: tuple[list, list]) -> list[str]:
    """The differences between two flat netlists, nets matched through their devices; [] when equal."""
    if list(a[0]) != list(b[0]):
        return [f"ports {a[0]} != {b[0]}"]
    history = refine([a, b], [initial(a), initial(b)])
    while True:
        tied = [(x, y) for x, y in groups(history[-1]) if len(x) == len(y) > 1]
        if not tied:
            break
        # Pin together one pair of nets that nothing tells apart, as in parallel series chains, and colour again.
        (x, *_), (y, *_) = tied[0]
        ca, cb = (dict(col) for col in history[-1])
        ca[x] = cb[y] = ("pinned", x)
        history += refine([a, b], [ca, cb])

    # each net of the first named after its one match in the second, in the last round that has one
    name, taken = {}, set()
    for colours in reversed(history):
        for x, y in groups(colours):
            if len(x) == len(y) == 1 and x[0] not in name and y[0] not in taken:
                name[x[0]] = y[0]
                taken.add(y[0])

    def bag(devices, rename):
        return Counter((signature(m, p), terminals(m, [rename(n) for n in nets])) for _, m, nets, p in devices)

    got = bag(a[1], lambda n: name.get(n, f"?{n}"))
    want = bag(b[1], lambda n: n)
    return sorted([f"only in the first: {sig[0]} {sig[1]} on {' '.join(nets)} x{k}" for (sig, nets), k in (got - want).items()]
                  + [f"only in the second: {sig[0]} {sig[1]} on {' '.join(nets)} x{k}" for (sig, nets), k in (want - got).items()])


# SCHEMATIC READING

def mos(role: str) -> dict:
    return {"L": f"l {role}", "W": f"w {role}", "nf": f"nf {role}"}


# what each device's sizes read, per cell and instance
BOUND = {
    "vi_converter": {"MP1": mos("source"), "MP2": mos("source"), "M1": mos("input"), "M2": mos("input"),
                     "M3": mos("mirror"), "M4": mos("mirror"), "M7": mos("output"), "M8": mos("output"),
                     "RDEG": {"L": "size rdeg_l"}},
    "quad": {f"M1{k}": mos("switch") for k in range(1, 5)},
    "load": {"RLP": {"L": "size rload_l"}, "RLN": {"L": "size rload_l"},
             "CTP": {"W": "size ctune_w", "L": "size ctune_l"}, "CTN": {"W": "size ctune_w", "L": "size ctune_l"}},
    "upmixer_core": {"MNB": mos("bias_n"), "MNP": mos("bias_n"), "MPB": mos("bias_p")},
    "upmixer": {"RSPIRAL_P": {"W": "spiral w", "L": "spiral model.length"},
                "RSPIRAL_N": {"W": "spiral w", "L": "spiral model.length"}},
}
# the sizes.spice names whose product is each instance's unit count
UNITS = {
    "vi_converter": {"MP1": ["source_units"], "MP2": ["source_units"], "M1": ["input_units"],
                     "M2": ["input_units"], "M3": ["mirror_units"], "M4": ["mirror_units"],
                     "M7": ["output_units"], "M8": ["output_units"], "RDEG": ["rdeg_parallel", "rdeg_series"]},
    "quad": {f"M1{k}": ["switch_units"] for k in range(1, 5)},
    "load": {"RLP": ["rload_parallel"], "RLN": ["rload_parallel"], "CTP": [], "CTN": []},
    "upmixer_core": {"MNB": ["bias_n_units"], "MNP": ["bias_n_units"], "MPB": ["bias_p_units"]},
    "upmixer": {"RSPIRAL_P": [], "RSPIRAL_N": []},
}


def size_names() -> list[str]:
    """Every sizes.spice name that a schematic reads."""
    out = set()
    for cell in BOUND.values():
        for attrs in cell.values():
            for call in attrs.values():
                proc, arg = call.split()
                out |= {"size": {arg}, "l": {f"{arg}_l"}, "nf": {f"{arg}_nf"}, "w": {f"{arg}_wf", f"{arg}_nf"},
                        "spiral": set()}[proc]
    return sorted(out)


def kit_instances(cell: str) -> list[tuple[str, dict]]:
    """(symbol, attributes) of every kit device drawn in a schematic."""
    text = (BLOCK / f"{cell}.sch").read_text()
    out = []
    for sym, body in re.findall(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{(.*?)\}$", text, re.M | re.S):
        if sym.startswith("sky130_fd_pr/"):
            out.append((sym, dict(re.findall(r'(\w+)=("[^"]*"|\S+)', body))))
    return out


def units(name: str) -> tuple[str, list[int]]:
    """Instance base name and unit indices: M7[7:0] is M7 with units 7..0, M11_1 is M11 unit 1."""
    m = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
    if m:
        hi, lo = int(m[2]), int(m[3])
        return m[1], list(range(lo, hi + 1))
    m = re.fullmatch(r"(M1[1-4])_(\d+)", name)
    if m:
        return m[1], [int(m[2])]
    if not re.fullmatch(r"\w+", name):
        raise ValueError(f"instance name {name!r}")
    return name, [0]


# NETLISTING

def make_schematics(tmp: Path, **overrides) -> subprocess.CompletedProcess:
    args = [f"SCHEM_OUT={tmp / 'out'}", f"SCHEM_HOME={tmp / 'home'}"] + [f"{k}={v}" for k, v in overrides.items()]
    return subprocess.run(["make", "-s", "-C", str(ROOT), "schematics", *args], cwd=tmp,
                          env=dict(os.environ, HOME=str(tmp)), capture_output=True, text=True)


def xschem(tmp: Path, cell: str, **env) -> subprocess.CompletedProcess:
    return subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--pipe", "--rcfile", str(BLOCK / "xschemrc"),
                           "-o", str(tmp), "-N", f"{cell}.spice", str(BLOCK / f"{cell}.sch")],
                          cwd=tmp, env=dict(os.environ, HOME=str(tmp), **env), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("schematics")
    run = make_schematics(tmp)
    assert run.returncode == 0, run.stdout + run.stderr
    return {cell: (tmp / "out" / f"{cell}.spice").read_text() for cell in ("upmixer_core", "upmixer")}


@pytest.fixture(scope="module")
def reference():
    d = upmixer.size("sky130", gmid.load("sky130"))
    assert upmixer.sizes_spice(d) == (BLOCK / "sizes.spice").read_text(), "sizes.spice is not the sizing's"
    return flatten(read_netlist(upmixer.core_netlist(d)), "upmixer_core")


# THE CORE AGAINST THE SIZING

def test_core_equals_the_sizing(netlists, reference):
    core = flatten(read_netlist(netlists["upmixer_core"]), "upmixer_core")
    assert core[0] == CORE_PORTS
    assert len(core[1]) == len(reference[1])
    assert compare(core, reference) == []
    assert compare(reference, core) == []


def test_a_changed_w_is_reported(netlists, reference):
    w = re.search(r"^XMNB .* W=(\S+) ", netlists["upmixer_core"], flags=re.M).group(1)
    wider = f"{float(w) + 0.01:g}"
    text, n = re.subn(rf"^(XMNB .* W=){re.escape(w)} ", rf"\g<1>{wider} ", netlists["upmixer_core"], flags=re.M)
    assert n == 1
    planted = flatten(read_netlist(text), "upmixer_core")
    for diff in (compare(planted, reference), compare(reference, planted)):
        assert any(wider in line for line in diff)
        assert any(w in line for line in diff)


def test_swapped_switch_nets_are_reported(netlists, reference):
    text, n = re.subn(r"^XM11_0 OUTP LOP ", "XM11_0 LOP OUTP ", netlists["upmixer_core"], flags=re.M)
    assert n == 1
    planted = flatten(read_netlist(text), "upmixer_core")
    for diff in (compare(planted, reference), compare(reference, planted)):
        assert any("LOIP RFP" in line for line in diff)
        assert any("RFP LOIP" in line for line in diff)


def test_resistor_ends_are_alike_and_mos_terminals_are_not():
    def one(line):
        return flatten(read_netlist(f".subckt c A B G\n{line}\n.ends\n"), "c")

    res = "sky130_fd_pr__res_high_po_2p85 L=3.95"
    assert compare(one(f"XR1 A B G {res}"), one(f"XR1 B A G {res}")) == []
    nfet = "sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1"
    assert compare(one(f"XM1 A G B G {nfet}"), one(f"XM1 B G A G {nfet}")) != []
    assert compare(one(f"XM1 A G B G {nfet} m=2"), one(f"XM1 A G B G {nfet}")) != []
    assert compare(one(f"XM1 A G B G {nfet} ad=1 pd=2"), one(f"XM1 A G B G {nfet}")) == []


def test_parallel_series_chains_are_matched():
    chain = (".subckt c A B\n"
             "XR1 A {0} 0 sky130_fd_pr__res_high_po_2p85 L=1\nXR2 {0} B 0 sky130_fd_pr__res_high_po_2p85 L=1\n"
             "XR3 A {1} 0 sky130_fd_pr__res_high_po_2p85 L=1\nXR4 {1} B 0 sky130_fd_pr__res_high_po_2p85 L=1\n"
             ".ends\n")
    a = flatten(read_netlist(chain.format("n1", "n2")), "c")
    assert compare(a, flatten(read_netlist(chain.format("k2", "k1")), "c")) == []
    shorted = chain.format("n1", "n2").replace("XR4 n2 B", "XR4 n1 B")
    assert compare(a, flatten(read_netlist(shorted), "c")) != []


@pytest.mark.parametrize("text", [
    "",
    ".subckt other A\n.ends\n",
    ".subckt upmixer_core A\nXM1 A A A A sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1\n",
    ".subckt upmixer_core A\nV1 A 0 1\n.ends\n",
    ".subckt upmixer_core A\nXM1 A A A A nmos_ideal L=1\n.ends\n",
    ".subckt upmixer_core A\nXM1 A A A A sky130_fd_pr__nfet_01v8 L=1 W=abc nf=1\n.ends\n",
    ".subckt upmixer_core A\nXM1 A A A A sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 delvto=0.1\n.ends\n",
    ".subckt upmixer_core A\nx1 A B sub\n.ends\n.subckt sub A\n.ends\n",
    "+ B\n.subckt upmixer_core A\n.ends\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(ValueError):
        compare(flatten(read_netlist(text), "upmixer_core"), flatten(read_netlist(text), "upmixer_core"))


# SCHEMATICS

def test_unit_counts_equal_sizes():
    sizes = upmixer.read_sizes(BLOCK / "sizes.spice")
    for cell, want in UNITS.items():
        got = {}
        for _, attrs in kit_instances(cell):
            base, idx = units(attrs["name"])
            got.setdefault(base, []).extend(idx)
        assert set(got) == set(want), cell
        for base, names in want.items():
            count = math.prod(int(sizes[n]) for n in names)
            assert sorted(got[base]) == list(range(count)), f"{cell} {base}: units {got[base]}, sizes say {count}"


def test_quad_units_are_single_instances():
    names = [attrs["name"] for _, attrs in kit_instances("quad")]
    assert names and all(re.fullmatch(r"M1[1-4]_\d+", n) for n in names), names


def test_sizes_are_bound():
    for cell, want in BOUND.items():
        for sym, attrs in kit_instances(cell):
            base, _ = units(attrs["name"])
            for key, call in want[base].items():
                assert attrs.get(key) == f'"tcleval([{call}])"', f"{cell} {attrs['name']} {key}: {attrs.get(key)}"
            for key in ("mult", "MF", "m"):
                assert attrs.get(key, "1") == "1", f"{cell} {attrs['name']} {key}"


def test_top_holds_core_and_spirals(netlists):
    with open(BLOCK / "spiral.toml", "rb") as f:
        record = tomllib.load(f)
    cells = read_netlist(netlists["upmixer"])
    ports, body = cells["upmixer"]
    assert ports == TOP_PORTS
    assert [(m, nets) for _, nets, m, _ in body if m == "upmixer_core"] == [("upmixer_core", CORE_PORTS)]
    spirals = [(set(nets), p) for _, nets, m, p in body if m == "sky130_fd_pr__res_generic_m5"]
    assert sorted(sorted(nets) for nets, _ in spirals) == [["LN", "VDD"], ["LP", "VDD"]]
    for _, p in spirals:
        assert float(p["w"]) == record["w"] and float(p["l"]) == record["model"]["length"]
        assert p["m"] == "1"
    assert len(body) == 3


# FAILURES

@pytest.mark.parametrize("name", size_names())
def test_a_missing_size_fails(tmp_path, name):
    text = (BLOCK / "sizes.spice").read_text()
    cut, n = re.subn(rf"\b{name} = \S+ ?", "", text)
    assert n == 1
    (tmp_path / "sizes.spice").write_text(cut)
    run = make_schematics(tmp_path, SCHEM_SIZES=tmp_path / "sizes.spice")
    assert run.returncode != 0
    assert f"has no {name}" in run.stderr
    assert not (tmp_path / "out" / "upmixer_core.spice").exists()


@pytest.mark.parametrize("name, old, new, message", [
    ("sizes.spice", r"output_wf = (\d+)\.(\d+)", r"output_wf = \1,\2", "' is not name = number"),
    ("sizes.spice", r"input_nf = \d+", "input_nf = 2.5", "input_nf = 2.5 is not a whole number"),
    ("spiral.toml", r"^w = 4\.0$", "w = four", "w = four is not a number"),
    ("spiral.toml", r"^\[model\]$", "[model", "'[model' is not key = value"),
])
def test_a_garbled_input_fails(tmp_path, name, old, new, message):
    text, n = re.subn(old, new, (BLOCK / name).read_text(), count=1, flags=re.M)
    assert n == 1
    (tmp_path / name).write_text(text)
    variable = {"sizes.spice": "SCHEM_SIZES", "spiral.toml": "SCHEM_SPIRAL"}[name]
    run = make_schematics(tmp_path, **{variable: tmp_path / name})
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "out" / "upmixer.spice").exists()


def test_a_missing_sizes_file_fails(tmp_path):
    run = make_schematics(tmp_path, SCHEM_SIZES=tmp_path / "none.spice")
    assert run.returncode != 0
    assert not (tmp_path / "out" / "upmixer_core.spice").exists()
    run = xschem(tmp_path, "upmixer_core", SIBRF_SIZES=str(tmp_path / "none.spice"))
    assert run.returncode != 0
    assert "no sizes file" in run.stderr


def test_a_missing_spiral_length_fails(tmp_path):
    text = re.sub(r"^length = .*\n", "", (BLOCK / "spiral.toml").read_text(), flags=re.M)
    (tmp_path / "spiral.toml").write_text(text)
    run = make_schematics(tmp_path, SCHEM_SPIRAL=tmp_path / "spiral.toml")
    assert run.returncode != 0
    assert "has no model.length" in run.stderr
    assert not (tmp_path / "out" / "upmixer.spice").exists()


SWAP_RF = [("{name=RFP dir=out}", "{name=RF dir=out}"), ("{name=RFN dir=out}", "{name=RFP dir=out}"),
           ("{name=RF dir=out}", "{name=RFN dir=out}")]


@pytest.mark.parametrize("cell, edits, message", [
    ("vi_converter.sch", [('W="tcleval([w output])"', 'W="x tcleval([w output])"')], "unevaluated tcleval"),
    ("vi_converter.sch", [('W="tcleval([w output])"', 'W="tcleval([expr 1/0])"')], "'?' in the netlist"),
    ("upmixer_core.sym", SWAP_RF, "no '.subckt upmixer_core"),
])
def test_the_recipe_refuses_a_bad_netlist(tmp_path, cell, edits, message):
    shutil.copytree(BLOCK.parent, tmp_path / "upmixer")
    path = tmp_path / "upmixer" / "sky130" / cell
    text = path.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new, 1)
    path.write_text(text)
    run = make_schematics(tmp_path, SCHEM_DIR=tmp_path / "upmixer" / "sky130")
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert not (tmp_path / "out" / "upmixer_core.spice").exists()
