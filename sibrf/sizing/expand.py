from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

WIRE_LENGTH = 20.0  # um, from a unit's terminal to its net's bus
WIRE_WIDTH = 0.5    # um


@dataclass(frozen=True)
class KitDevices:
    mos: str            # model names of transistors (regular expression)
    fingers: str        # finger count parameter
    width: str          # total width parameter
    resistors: str      # model names of resistors
    multiplier: tuple   # parameters that repeat a device
    sheet: float        # metal2, ohm per square
    area_cap: float     # metal2 to substrate, aF/um2
    fringe_cap: float   # metal2 to substrate, aF/um of edge
    diffusion: float    # um of source or drain beyond the gate, for as/ad; 0 leaves them to the model


# Magic's extraction rules of each kit, typical style: sky130A.tech (metal2: resist 125 mohm/sq,
# defaultareacap 17.5, defaultperimeter 37.76) and ihp-sg13g2-extract.tech (metal2: 88, 18.18, 34.798).
KITS = {
    "sky130": KitDevices(r"sky130_fd_pr__[np]fet_\w+", "nf", "w", r"sky130_fd_pr__res_\w+",
                         ("mult", "m"), 0.125, 17.5, 37.76, 0.29),
    "sg13g2": KitDevices(r"sg13_(lv|hv)_[np]mos", "ng", "w", r"rsil|rhigh|rppd",
                         ("m",), 0.088, 18.18, 34.798, 0.0),
}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class ExpandError(ValueError):
    """A netlist that cannot be expanded: garbled, an unknown kit, or a value that cannot be read."""


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)   # lower-case name -> (spelling, text)
    scope: str = ""
    kind: str = "other"   # mos, res, other
    unit: str = ""        # the unit (schematic instance) a finger comes from


def number(text: str, values: dict | None = None) -> float:
    """A SPICE number (suffixes, trailing units) or a {expression} of .param names."""
    t = text.strip().strip("'")
    if t.startswith("{") and t.endswith("}"):
        return evaluate(t[1:-1], values or {})
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", t.lower())
    if m is None:
        raise ExpandError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def evaluate(expression: str, values: dict) -> float:
    tokens = re.findall(r"\d+\.?\d*(?:e[+-]?\d+)?(?:meg|[tgkmunpfa])?|\.\d+|[a-z_]\w*|\*\*|[-+*/()]|\S",
                        expression.lower())
    out = []
    for tok in tokens:
        if re.match(r"[\d.]", tok):
            out.append(repr(number(tok)))
        elif re.match(r"[a-z_]", tok):
            if tok not in values:
                raise ExpandError(f"unknown parameter {tok!r} in {{{expression}}}")
            out.append(repr(values[tok]))
        elif tok in ("+", "-", "*", "/", "(", ")", "**"):
            out.append(tok)
        else:
            raise ExpandError(f"cannot read {{{expression}}}")
    try:
        return float(eval(" ".join(out), {"__builtins__": {}}, {}))
    except (SyntaxError, ZeroDivisionError, TypeError) as e:
        raise ExpandError(f"cannot evaluate {{{expression}}}: {e}") from e


def logical_lines(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExpandError("continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_params(path: Path) -> dict:
    """The .param values of a sizes file, in order."""
    values = {}
    for line in logical_lines(path.read_text()):
        if line.lower().startswith(".param"):
            for name, text in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", line[6:]):
                values[name.lower()] = number(text, values)
    return values


def read_subckts(text: str) -> tuple[dict, dict]:
    """Subcircuits by name (lower case): (ports, body lines) and their text as written."""
    subckts, verbatim, current = {}, {}, None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise ExpandError(f"nested .subckt {line.split()[1]}")
            parts = line.split()
            if len(parts) < 2:
                raise ExpandError(f"garbled line: {line}")
            current = parts[1].lower()
            subckts[current] = ([p for p in parts[2:] if "=" not in p], [])
            if any("=" in p for p in parts[2:]):
                raise ExpandError(f"subcircuit {parts[1]} takes parameters; expand needs none")
            verbatim[current] = [line]
        elif word == ".ends":
            if current is None:
                raise ExpandError(".ends without .subckt")
            verbatim[current].append(line)
            current = None
        elif current is not None:
            subckts[current][1].append(line)
            verbatim[current].append(line)
        elif not word.startswith("."):
            raise ExpandError(f"element outside any subcircuit: {line}")
    if current is not None:
        raise ExpandError(f"subcircuit {current} has no .ends")
    return subckts, verbatim


def parse_element(line: str) -> Element:
    tokens = re.findall(r"\S+=\{[^}]*\}|\S+='[^']*'|\S+", line)
    positional = [t for t in tokens if "=" not in t]
    params = {}
    for t in tokens:
        if "=" in t:
            name, text = t.split("=", 1)
            params[name.lower()] = (name, text)
    kind = positional[0][0].lower()
    if kind == "x":
        if len(positional) < 3:
            raise ExpandError(f"garbled instance: {line}")
        return Element(positional[0], positional[1:-1], positional[-1], params)
    if kind in "rcl":
        if len(positional) != 4:
            raise ExpandError(f"garbled element: {line}")
        return Element(positional[0], positional[1:3], positional[3], params)
    raise ExpandError(f"element kind {positional[0][0]!r} is not expanded: {line}")


def flatten(subckts: dict, name: str, mapping: dict, prefix: str, scope: str, out: list) -> None:
    ports, body = subckts[name]
    for line in body:
        e = parse_element(line)
        nodes = [mapping.get(n, n if n in ("0", "gnd") else prefix + n) for n in e.nodes]
        model = e.model.lower()
        if e.name[0].lower() == "x" and model in subckts:
            if e.params:
                raise ExpandError(f"{e.name}: parameters on an own subcircuit instance")
            child_ports = subckts[model][0]
            if len(child_ports) != len(nodes):
                raise ExpandError(f"{e.name}: {len(nodes)} nodes for {model}'s {len(child_ports)} ports")
            child = dict(zip(child_ports, nodes))
            flatten(subckts, model, child, f"{prefix}{e.name}_", f"{scope}{e.name}/", out)
        else:
            out.append(Element(prefix + e.name, nodes, e.model, e.params, scope, unit=prefix + e.name))


def classify(elements: list, kit: KitDevices) -> None:
    for e in elements:
        if e.name[0].lower() != "x":
            continue
        if re.fullmatch(kit.mos, e.model, re.I):
            if len(e.nodes) != 4:
                raise ExpandError(f"{e.name}: a transistor needs 4 nodes")
            e.kind = "mos"
        elif re.fullmatch(kit.resistors, e.model, re.I):
            e.kind = "res"


def repeat_count(e: Element, kit: KitDevices, values: dict) -> int:
    count = 1
    for p in kit.multiplier:
        if p in e.params:
            count *= whole(number(e.params[p][1], values), f"{e.name} {p}")
            del e.params[p]
    return count


def whole(value: float, what: str) -> int:
    if value < 1 or abs(value - round(value)) > 1e-9:
        raise ExpandError(f"{what} = {value:g} is no whole count")
    return round(value)


def fmt(value: float) -> str:
    return f"{value:.6g}"


def split(e: Element, kit: KitDevices, values: dict) -> list[Element]:
    """Single-finger instances of a transistor unit (as Magic extracts a drawn unit), or the units
    of a resistor."""
    units = []
    for u in range(repeat_count(e, kit, values)):
        name = e.name if u == 0 else f"{e.name}_m{u}"
        units.append(Element(name, list(e.nodes), e.model, dict(e.params), e.scope, e.kind, name))
    if e.kind != "mos":
        return units
    fingers = []
    for unit in units:
        nf = whole(number(unit.params.get(kit.fingers, ("", "1"))[1], values), f"{unit.name} {kit.fingers}")
        if kit.width not in unit.params:
            raise ExpandError(f"{unit.name}: no {kit.width}")
        spelling, text = unit.params[kit.width]
        finger_w = number(text, values) / nf
        for f in range(nf):
            params = dict(unit.params)
            params[kit.width] = (spelling, fmt(finger_w))
            params[kit.fingers] = (unit.params.get(kit.fingers, (kit.fingers,))[0], "1")
            if kit.diffusion and "as" not in params:
                area, perimeter = finger_w * kit.diffusion, 2 * (finger_w + kit.diffusion)
                for p, v in (("as", area), ("ad", area), ("ps", perimeter), ("pd", perimeter)):
                    params[p] = (p, fmt(v))
            fingers.append(Element(f"{unit.name}_f{f}", list(unit.nodes), unit.model, params,
                                   unit.scope, "mos", unit.unit))
    return fingers


def components(units: list[Element], ports: list[str], size) -> dict:
    """Component number of each unit. Units are joined by a drain, source or resistor net that is
    no port of the top, by lying on the same nets (an array between two ports), and, where units
    of one size have their gates on different nets of one component, by that drive (a differential
    pair driven from one converter). Gates on one common net (a bias line) join nothing."""
    parent = list(range(len(units)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def join(i, j):
        parent[find(i)] = find(j)

    first = {}
    for i, e in enumerate(units):
        terminals = [e.nodes[0], e.nodes[2]] if e.kind == "mos" else e.nodes[:2]
        every = e.nodes[:3] if e.kind == "mos" else e.nodes[:2]
        for key in [n for n in terminals if n not in ports] + [tuple(sorted(set(every)))]:
            if key in first:
                join(i, first[key])
            else:
                first[key] = i
    changed = True
    while changed:
        changed = False
        driven = {}
        for i, e in enumerate(units):
            gate = e.nodes[1]
            if e.kind == "mos" and gate not in ports and gate in first:
                driven.setdefault((size(e), find(first[gate])), {}).setdefault(gate, []).append(i)
        for by_gate in driven.values():
            members = [i for group in by_gate.values() for i in group]
            if len(by_gate) > 1 and len({find(i) for i in members}) > 1:
                for i in members[1:]:
                    join(i, members[0])
                changed = True
    return {e.name: find(i) for i, e in enumerate(units)}


def group_key(e: Element, component: int, kit: KitDevices, values: dict) -> tuple:
    length = number(e.params["l"][1], values) if "l" in e.params else 0.0
    if e.kind == "res":
        width = number(e.params["w"][1], values) if "w" in e.params else 0.0
        return ("res", e.scope, component, e.model.lower(), round(width, 15), round(length, 15))
    nf = number(e.params.get(kit.fingers, ("", "1"))[1], values)
    finger_w = number(e.params[kit.width][1], values) / nf
    return ("mos", e.scope, component, e.model.lower(), round(length, 15), round(finger_w, 15), nf,
            e.nodes[3])


def shorted(e: Element) -> bool:
    return e.kind == "mos" and len(set(e.nodes[:3])) == 1


def dummies(units: list[Element], ports: list[str], kit: KitDevices, values: dict) -> list[Element]:
    """Dummy units, not yet split into fingers. Transistor units of one model, L, finger width,
    finger count and body in one component form a group. A group of four devices (four different
    terminal nets, the quad) is laid in two rows, any other in one, with a dummy of one finger of
    the row's finger width at each row end. Resistor units of one model, W and L in one component form an array with a dummy unit at
    each end. Where a subcircuit holds shorted units (drain, gate and source on one net), its
    groups of their size keep those as their dummies."""
    component = components(units, ports, lambda e: group_key(e, 0, kit, values))
    groups = {}
    for e in units:
        groups.setdefault(group_key(e, component[e.name], kit, values), []).append(e)
    own = {key[:2] + key[3:] for key, members in groups.items() if any(map(shorted, members))}
    added = []
    for key, members in groups.items():
        if key[:2] + key[3:] in own:
            continue
        first = members[0]
        if key[0] == "mos":
            devices = {tuple(e.nodes[:3]) for e in members}
            rows = 2 if len(devices) >= 4 else 1
            nodes = [first.nodes[3]] * 4
        else:
            rows = 1
            nodes = [first.nodes[-1]] * len(first.nodes)
        for d in range(2 * rows):
            params = {k: v for k, v in first.params.items() if k not in kit.multiplier}
            if key[0] == "mos":  # one finger of the row's finger width
                params[kit.width] = (params[kit.width][0], fmt(key[5]))
                params[kit.fingers] = (params.get(kit.fingers, (kit.fingers,))[0], "1")
            added.append(Element(f"{first.name}_dummy{d}", nodes, first.model, params, first.scope,
                                 first.kind, f"{first.name}_dummy{d}"))
    return added


@dataclass
class Expanded:
    text: str
    transistors: int
    transistor_dummies: int
    resistors: int
    resistor_dummies: int
    others: int
    wire_r: int
    wire_c: int


def expand(netlist: Path, kit_name: str, top: str = "upmixer_core", sizes: Path | None = None,
           ground: str = "VSS", length: float = WIRE_LENGTH, width: float = WIRE_WIDTH) -> Expanded:
    if kit_name not in KITS:
        raise ExpandError(f"unknown kit {kit_name!r}; expand knows {', '.join(KITS)}")
    kit = KITS[kit_name]
    try:
        text = netlist.read_text()
        values = read_params(sizes) if sizes else {}
    except OSError as e:
        raise ExpandError(f"cannot read {e.filename}: {e.strerror}") from e
    subckts, verbatim = read_subckts(text)
    if top.lower() not in subckts:
        raise ExpandError(f"{netlist}: no subcircuit {top}")
    ports = subckts[top.lower()][0]
    if ground not in ports:
        raise ExpandError(f"{top} has no port {ground}")
    flat = []
    flatten(subckts, top.lower(), {p: p for p in ports}, "", "", flat)
    classify(flat, kit)
    units = [e for e in flat if e.kind != "other"]
    added = dummies(units, ports, kit, values)
    devices = []
    for e in units + added:
        devices += split(e, kit, values)
    others = [e for e in flat if e.kind == "other"]
    dummy_units = {e.unit for e in added}

    # wire RC
    # Each terminal of a unit but the body (dummies: none) reaches its net through a pi of metal2.
    r_branch = kit.sheet * length / width
    c_branch = 1e-18 * length * (kit.area_cap * width + 2 * kit.fringe_cap)
    branches, hub_c, wires = {}, {}, []
    for e in units:
        terminals = e.nodes[:3] if e.kind == "mos" else e.nodes[:2]
        for i, net in enumerate(terminals):
            if (e.unit, i) in branches or e.unit in dummy_units:
                continue
            k = len(branches)
            node = f"{net}__{k}"
            branches[(e.unit, i)] = node
            wires.append(f"Rw{k} {net} {node} {fmt(r_branch)}")
            wires.append(f"Cw{k} {node} {ground} {fmt(c_branch / 2)}")
            hub_c[net] = hub_c.get(net, 0.0) + c_branch / 2
    hubs = [f"Cw_{net} {net} {ground} {fmt(c)}" for net, c in hub_c.items() if net != ground]
    unit_of = {e.unit: e for e in units}
    lines = []
    for d in devices:
        nodes = list(d.nodes)
        if d.unit in unit_of:
            terminals = 3 if d.kind == "mos" else 2
            nodes = [branches.get((d.unit, i), n) if i < terminals else n
                     for i, n in enumerate(nodes)]
        params = " ".join(f"{s}={t}" for s, t in d.params.values())
        lines.append(f"{d.name} {' '.join(nodes)} {d.model} {params}".rstrip())
    for e in others:
        params = " ".join(f"{s}={t}" for s, t in e.params.values())
        lines.append(f"{e.name} {' '.join(e.nodes)} {e.model} {params}".rstrip())
    n_mos = sum(d.kind == "mos" for d in devices)
    n_mos_dummy = sum(d.kind == "mos" and d.unit in dummy_units for d in devices)
    n_res = sum(d.kind == "res" for d in devices)
    n_res_dummy = sum(d.kind == "res" and d.unit in dummy_units for d in devices)
    n_r = sum(w.startswith("Rw") for w in wires)
    n_c = len(wires) - n_r + len(hubs)
    head = (f"* generated by python -m sibrf.sizing.expand from {netlist.name} ({kit_name}): "
            f"N = {n_mos} transistor fingers ({n_mos_dummy} dummy), {n_res} resistor units "
            f"({n_res_dummy} dummy), {len(others)} other elements, {n_r} wire R, {n_c} wire C")
    body = [head, f".subckt {top} {' '.join(ports)}", *lines, "* wire RC", *wires, *hubs,
            f".ends {top}"]
    for name, text_lines in verbatim.items():
        if name != top.lower() and not used_by(subckts, top.lower(), name):
            body += ["", *text_lines]
    return Expanded("\n".join(body) + "\n", n_mos, n_mos_dummy, n_res, n_res_dummy, len(others),
                    n_r, n_c)


def used_by(subckts: dict, parent: str, name: str) -> bool:
    for line in subckts[parent][1]:
        positional = [t for t in line.split() if "=" not in t]
        model = positional[-1].lower() if line[0].lower() == "x" else ""
        if model == name or (model in subckts and used_by(subckts, model, name)):
            return True
    return False


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Write the expected extracted view of a unit-level netlist.")
    ap.add_argument("netlist", type=Path)
    ap.add_argument("--kit", required=True)
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--top", default="upmixer_core")
    ap.add_argument("--sizes", type=Path)
    ap.add_argument("--wire-length", type=float, default=WIRE_LENGTH)
    a = ap.parse_args(argv)
    try:
        x = expand(a.netlist, a.kit, a.top, a.sizes, length=a.wire_length)
    except ExpandError as e:
        print(f"expand: {e}", file=sys.stderr)
        return 1
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(x.text)
    print(f"N = {x.transistors}")
    print(f"dummy_fingers = {x.transistor_dummies}")
    print(f"resistor_units = {x.resistors}")
    print(f"resistor_dummies = {x.resistor_dummies}")
    print(f"other_elements = {x.others}")
    print(f"wire_r = {x.wire_r}")
    print(f"wire_c = {x.wire_c}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
