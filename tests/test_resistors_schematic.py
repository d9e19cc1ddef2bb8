"""The hand-written schematics of the resistor arrays agree with their params.toml: the same ports,
models and sizes, and the same resistance between every two ports."""
import itertools
from pathlib import Path

import numpy as np
import pytest

from sibrf.primitives import resistors as res
from test_quad_schematic import parse_subckt

CASES = Path(__file__).parent / "cases"
CELLS = ["res_50_sky130", "res_ratio_sky130", "res_50_sg13g2", "res_ratio_sg13g2"]


def port_resistance(ports, insts):
    """Resistance between every two ports (not VSS) with each instance 1 ohm between its first two
    nets; inf where no path joins them."""
    nets = sorted({n for _, ns, _, _ in insts for n in ns[:2]} | set(ports))
    ix = {n: i for i, n in enumerate(nets)}
    g = np.zeros((len(nets), len(nets)))
    for _, ns, _, _ in insts:
        a, b = ix[ns[0]], ix[ns[1]]
        g[a, a] += 1
        g[b, b] += 1
        g[a, b] -= 1
        g[b, a] -= 1
    out = {}
    for p, q in itertools.combinations([p for p in ports if p != "VSS"], 2):
        gg = g + np.eye(len(nets)) * 1e-12  # keeps floating nets solvable
        i = np.zeros(len(nets))
        i[ix[p]], i[ix[q]] = 1, -1
        v = np.linalg.solve(gg, i)
        r = v[ix[p]] - v[ix[q]]
        out[(p, q)] = round(r, 6) if r < 1e6 else float("inf")
    return out


def sizes(insts):
    return sorted((model, tuple(sorted((k, v) for k, v in prm.items()))) for _, _, model, prm in insts)


def check(params_path, spice_path):
    p = res.load_params(params_path)
    ports, insts = parse_subckt(spice_path, p["cell"])
    gen_path = spice_path.parent / "generated.spice"
    gen_path.write_text(res.netlist(p["kit"], p["kind"], p["w_nm"], p["l_nm"], p["pattern"], p["letters"],
                                    p["ports"], name=p["cell"]))
    gports, ginsts = parse_subckt(gen_path, p["cell"])
    gen_path.unlink()
    bad = []
    if ports != p["ports"]:
        bad.append(f"ports {ports} != {p['ports']}")
    if sizes(insts) != sizes(ginsts):
        bad.append(f"models and sizes {sizes(insts)} != {sizes(ginsts)}")
    if any(ns[2:] != ["VSS"] for _, ns, _, _ in insts):
        bad.append("a body is not on VSS")
    if port_resistance(ports, insts) != port_resistance(gports, ginsts):
        bad.append(f"port resistances {port_resistance(ports, insts)} != {port_resistance(gports, ginsts)}")
    return bad


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_params(cell):
    assert check(CASES / cell / "params.toml", CASES / cell / f"{cell}.spice") == []


def copy_case(cell, tmp_path):
    d = tmp_path / cell
    d.mkdir()
    for f in (CASES / cell).iterdir():
        (d / f.name).write_text(f.read_text())
    return d / "params.toml", d / f"{cell}.spice"


@pytest.mark.parametrize("cell", ["res_ratio_sky130", "res_ratio_sg13g2"])
def test_a_unit_moved_from_b_to_a_is_found(cell, tmp_path):
    prm, sch = copy_case(cell, tmp_path)
    text = sch.read_text().splitlines()
    # the last unit of B now ends on A2 instead of B2
    i = max(k for k, ln in enumerate(text) if ln.startswith("XRB"))
    text[i] = text[i].replace(" B2 ", " A2 ", 1)
    sch.write_text("\n".join(text) + "\n")
    assert any("port resistances" in b for b in check(prm, sch))


@pytest.mark.parametrize("cell", ["res_50_sky130", "res_50_sg13g2"])
def test_a_missing_unit_and_a_wrong_length_are_found(cell, tmp_path):
    prm, sch = copy_case(cell, tmp_path)
    lines = sch.read_text().splitlines()
    first = next(k for k, ln in enumerate(lines) if ln.startswith("XRA"))
    sch.write_text("\n".join(lines[:first] + lines[first + 1:]) + "\n")
    assert check(prm, sch)
    sch.write_text("\n".join(lines).replace("l=", "l=1").replace("L=", "L=1") + "\n")
    assert any("sizes" in b for b in check(prm, sch))


def test_port_resistance_of_series_and_parallel():
    series = [("X1", ["P", "M", "VSS"], "r", {}), ("X2", ["M", "N", "VSS"], "r", {})]
    parallel = [("X1", ["P", "N", "VSS"], "r", {}), ("X2", ["P", "N", "VSS"], "r", {})]
    assert port_resistance(["P", "N", "VSS"], series)[("P", "N")] == pytest.approx(2.0)
    assert port_resistance(["P", "N", "VSS"], parallel)[("P", "N")] == pytest.approx(0.5)
    assert port_resistance(["P", "N", "Q"], series)[("P", "Q")] == float("inf")
