"""Probe: the expected extracted view with the source and gate resistance that Magic gives a long finger."""
import argparse
import re
from pathlib import Path

FINGER = re.compile(r"(X\w+?)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+|sg13_lv_[np]mos)\s+(.*)")


def size(params: str, name: str) -> float:
    m = re.search(rf"\b{name}=([0-9.e+-]+)(u?)", params, re.I)
    if m is None:
        raise SystemExit(f"no {name} in {params[:60]!r}")
    return float(m.group(1)) * (1e6 if m.group(2) == "" and float(m.group(1)) < 1e-3 else 1.0)


def add_resistors(text: str, source_ohms: float = 0.0, gate_ohms_sq: float = 0.0,
                  only: str = r"X") -> tuple[str, int, int]:
    out, ns, ng = [], 0, 0
    for line in text.splitlines():
        m = FINGER.match(line)
        if m is None or "dummy" in m.group(1):
            out.append(line)
            continue
        name, d, g, s, b, model, rest = m.groups()
        if source_ohms and re.match(r"XM[12][IQ]_\d+", name):
            out.append(f"Rfs{ns} {s}_rs{ns} {s} {source_ohms:g}")
            s = f"{s}_rs{ns}"
            ns += 1
        if gate_ohms_sq and re.match(only, name):
            r = gate_ohms_sq * size(rest, "w") / size(rest, "l")
            out.append(f"Rfg{ng} {g}_rg{ng} {g} {r:.4g}")
            g = f"{g}_rg{ng}"
            ng += 1
        out.append(f"{name} {d} {g} {s} {b} {model} {rest}")
    if source_ohms and ns == 0:
        raise SystemExit("no M1 or M2 finger found")
    return "\n".join(out) + "\n", ns, ng


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("view", type=Path)
    ap.add_argument("out", type=Path)
    ap.add_argument("--source", type=float, default=0.0)
    ap.add_argument("--gate", type=float, default=0.0)
    ap.add_argument("--only", default=r"X", help="gate resistors only on fingers whose name matches")
    a = ap.parse_args()
    text, ns, ng = add_resistors(a.view.read_text(), a.source, a.gate, a.only)
    a.out.write_text(text)
    print(f"wrote {a.out}: {ns} source and {ng} gate resistors")
