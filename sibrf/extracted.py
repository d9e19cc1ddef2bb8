"""Wiring capacitance per net of an extracted netlist, its pieces (NET__*) joined."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


def value(text: str) -> float:
    """A SPICE number: 1.5e-15, 1.5f, 2meg."""
    t = text.lower()
    for s in sorted(SUFFIX, key=len, reverse=True):
        if t.endswith(s):
            try:
                return float(t[:-len(s)]) * SUFFIX[s]
            except ValueError:
                break
    try:
        return float(t)
    except ValueError:
        raise NetlistError(f"{text!r} is not a number") from None


def family(node: str) -> str:
    """The net a node belongs to: Magic names a net's other pieces NET__..., case aside."""
    return node.split("__")[0].lower()


def capacitors(path) -> list[tuple[str, str, float]]:
    """(node, node, F) of every capacitor of the first subcircuit of an extracted netlist."""
    p = Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"extracted netlist {p} is missing")
    lines: list[str] = []
    for raw in p.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out, inside = [], False
    for n, ln in enumerate(lines, 1):
        words = ln.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
            continue
        if words[0].lower().startswith(".ends"):
            break
        if inside and words[0][0] in "Cc":
            if len(words) < 4:
                raise NetlistError(f"{p}: line {n}: capacitor {ln.strip()!r} lacks nodes or value")
            c = value(words[3])
            if c < 0:
                raise NetlistError(f"{p}: line {n}: negative capacitance {words[3]}")
            out.append((words[1], words[2], c))
    if not inside:
        raise NetlistError(f"{p}: no .subckt")
    return out


def net_capacitance(caps: list, nets) -> dict:
    """F of wiring at each net: every capacitor with one end on the net and the other off it (to
    ground or another net), so a coupling capacitor counts at both of its nets."""
    want = {n.lower(): n for n in nets}
    out = {n: 0.0 for n in nets}
    for a, b, c in caps:
        fa, fb = family(a), family(b)
        if fa == fb:
            continue
        for f in (fa, fb):
            if f in want:
                out[want[f]] += c
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Wiring capacitance of nets of an extracted netlist.")
    ap.add_argument("netlist")
    ap.add_argument("nets", nargs="+")
    a = ap.parse_args(argv)
    try:
        caps = capacitors(a.netlist)
    except (OSError, ValueError) as e:
        print(f"extracted: {e}", file=sys.stderr)
        return 1
    found = {family(x) for cap in caps for x in cap[:2]}
    missing = [n for n in a.nets if n.lower() not in found]
    if missing:
        print(f"extracted: no capacitor touches {', '.join(missing)} in {a.netlist}", file=sys.stderr)
        return 1
    for n, c in net_capacitance(caps, a.nets).items():
        print(f"c_{n} = {c * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
