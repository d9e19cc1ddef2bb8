from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from sibrf.bench.fft import RecordError, amplitudes, number, read_record, resample

FBB = 88e6
GUARD = 1e-9
POINTS = 4096
MULTIPLES = (1, 3)  # baseband tone of each vi block as a multiple of fbb
BANDS = {"settle_1pct": 0.01, "settle_01pct": 0.001}
FINAL_SHARE = 0.1  # last part of the step record whose mean is the final value


def vectors(block, names) -> list[np.ndarray]:
    missing = [n for n in names if n not in block]
    if missing:
        raise RecordError(f"record has no {', '.join(missing)} (vectors: {', '.join(block)})")
    return [block[n] for n in names]


def tone(block, multiple: int, fbb: float, guard: float, points: int) -> dict:
    """gm (S), HD3 (dBc) of the output current and the mean tail current (A) of one block whose
    baseband tone sits on bin `multiple` of a one-period window of fbb."""
    t, vin, iout = vectors(block, ("time", "vin", "iout"))
    if 3 * multiple >= points // 2:
        raise RecordError(f"bin {3 * multiple} is past the Nyquist bin of {points} points")
    period = 1.0 / fbb
    v = amplitudes(resample(t, vin, guard, period, points))
    i = amplitudes(resample(t, iout, guard, period, points))
    strongest = int(np.argmax(v[1:])) + 1
    if strongest != multiple:
        raise RecordError(f"input tone on bin {strongest}, expected bin {multiple} ({multiple} x fbb)")
    if not i[multiple] > 0:
        raise RecordError(f"no output current on bin {multiple}")
    if not i[3 * multiple] > 0:
        raise RecordError(f"HD3 bin {3 * multiple} is empty")
    out = {"gm": i[multiple] / v[multiple], "hd3_dbc": 20.0 * math.log10(i[3 * multiple] / i[multiple])}
    if "itail" in block:
        out["tail"] = float(np.mean(resample(t, block["itail"], guard, period, points)))
    return out


def vi_figures(record, fbb=FBB, guard=GUARD, points=POINTS) -> dict:
    blocks = read_record(record)
    if len(blocks) != len(MULTIPLES):
        raise RecordError(f"{record}: {len(blocks)} blocks for {len(MULTIPLES)} baseband tones")
    low, high = (tone(b, m, fbb, guard, points) for b, m in zip(blocks, MULTIPLES))
    out = {"gm_88_ms": 1e3 * low["gm"], "gm_264_ms": 1e3 * high["gm"],
           "gm_fall_264_db": 20.0 * math.log10(low["gm"] / high["gm"]),
           "hd3_dbc": low["hd3_dbc"], "hd3_264_dbc": high["hd3_dbc"]}
    if "tail" in low:
        out["tail_ma"] = 1e3 * low["tail"]
    return out


def crossing(t, y, level: float) -> float:
    """First time that y passes `level`, interpolated."""
    side = np.sign(y - level)
    change = np.flatnonzero(side[1:] != side[0])
    if side[0] == 0 or not len(change):
        raise RecordError("the input does not step across its midpoint")
    k = change[0] + 1
    return float(t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1]))


def settling(record, bands=BANDS, final_share=FINAL_SHARE) -> dict:
    """Time from the input's midpoint crossing until the output current stays within each band
    (a share of its step) of its final value, and the step's dc gm."""
    blocks = read_record(record)
    if len(blocks) != 1:
        raise RecordError(f"{record}: {len(blocks)} blocks, a step record has one")
    t, vin, iout = vectors(blocks[0], ("time", "vin", "iout"))
    if np.any(np.diff(t) <= 0):
        raise RecordError("time does not rise inside the record")
    t0 = crossing(t, vin, (vin[0] + vin[-1]) / 2)
    last = t >= t[-1] - final_share * (t[-1] - t0)
    final = float(np.mean(iout[last]))
    step = final - iout[0]
    if not abs(step) > 1e-6 * np.max(np.abs(iout)):
        raise RecordError("the output current does not step")
    tightest = min(bands.values()) * abs(step)
    if np.max(np.abs(iout[last] - final)) > tightest / 2:
        raise RecordError(f"the output current moves by more than half the tightest band in the last "
                          f"{final_share:.0%} of the record; not settled")
    out = {}
    error = np.abs(iout - final)
    after = t >= t0
    for name, share in bands.items():
        band = share * abs(step)
        outside = np.flatnonzero(after & (error > band))
        if not len(outside):
            out[name] = 0.0
            continue
        k = outside[-1]
        t_exit = t[k] + (error[k] - band) * (t[k + 1] - t[k]) / (error[k] - error[k + 1])
        out[name] = float(t_exit - t0)
    out["step_gm_ms"] = 1e3 * abs(step / (vin[-1] - vin[0]))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Figures of a vi record (gm and HD3 of the output current at fbb "
                                 "and 3 fbb) or a vistep record (settling). A relative RECORD is read from "
                                 "$SIGNOFF_DIR when that is set.")
    ap.add_argument("record")
    ap.add_argument("--bench", choices=("vi", "vistep"), required=True)
    ap.add_argument("--fbb", default=os.environ.get("SIGNOFF_FBB", repr(FBB)))
    ap.add_argument("--guard", default=repr(GUARD))
    ap.add_argument("--points", type=int, default=POINTS)
    a = ap.parse_args(argv)
    record = Path(a.record)
    if not record.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        record = Path(os.environ["SIGNOFF_DIR"]) / record
    try:
        if a.bench == "vi":
            out = vi_figures(record, number(a.fbb, "--fbb"), number(a.guard, "--guard"), a.points)
        else:
            out = settling(record)
        for name, value in out.items():
            if not math.isfinite(value):
                raise RecordError(f"{name} is not finite")
    except RecordError as e:
        print(f"vi: {e}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.4e}" if name.startswith("settle") else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
