"""Probe: the expected extracted view with a resistor in each source of M1 and M2, as Magic's rc
extraction gives a long finger (doc/pair.md, "Finger width"), to check the hand allowance of
sibrf.sizing.fingers against a conv run. Not CI.
Run: python doc/probes/finger_rs.py VIEW OHMS_PER_UNIT OUT
"""
import re
import sys
from pathlib import Path


def add_source_resistors(text: str, ohms: float) -> str:
    out, k = [], 0
    for line in text.splitlines():
        m = re.match(r"(XM[12][IQ]_\d+(?:_f\d+)?)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)", line)
        if m and "dummy" not in m.group(1):
            name, d, g, s, b, rest = m.groups()
            node = f"{s}_rs{k}"
            out.append(f"{name} {d} {g} {node} {b} {rest}")
            out.append(f"Rfs{k} {node} {s} {ohms:g}")
            k += 1
        else:
            out.append(line)
    if k == 0:
        raise SystemExit("no M1 or M2 finger found")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__.splitlines()[-1])
    view, ohms, out = Path(sys.argv[1]), float(sys.argv[2]), Path(sys.argv[3])
    out.write_text(add_source_resistors(view.read_text(), ohms))
    print(f"wrote {out}")
