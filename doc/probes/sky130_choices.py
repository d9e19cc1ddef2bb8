import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sibrf.sizing import conv, upmixer  # noqa: E402


def choices(pairs: list[str]) -> upmixer.Choices:
    base = upmixer.CHOICES["sky130"]
    fields = {f.name for f in dataclasses.fields(base)}
    changes = {}
    for pair in pairs:
        name, _, text = pair.partition("=")
        if name not in fields or not text:
            raise ValueError(f"{pair!r} is no choice=value")
        value = getattr(base, name)
        changes[name] = type(value)(float(text)) if not isinstance(value, bool) else text == "true"
    return dataclasses.replace(base, **changes)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("bench", choices=["conv", "conv264"])
    ap.add_argument("corner")
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--run", default="build/probes/sky130_choices")
    ap.add_argument("change", nargs="*")
    a = ap.parse_intermixed_args(argv)
    try:
        d = upmixer.size("sky130", choices=choices(a.change))
        folder = ROOT / a.run
        folder.mkdir(parents=True, exist_ok=True)
        core, sizes = folder / "core.spice", folder / "sizes.spice"
        core.write_text(upmixer.core_netlist(d))
        sizes.write_text(upmixer.sizes_spice(d))
        figures, _ = conv.run("sky130", core, sizes, ROOT / "designs/upmixer/sky130/spiral.spice",
                              a.corner, a.bench, folder=folder / "run", vdd=a.vdd)
    except (ValueError, upmixer.SizingError, conv.ConvError) as e:
        print(f"sky130_choices: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
