"""Nets of a drawn cell's metal and cuts, named by its pin labels (no devices)."""
from sibrf._db import db

CUTS = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2"}


def extract(kit, top):
    """The metal's nets, named by the pin labels (two labels on one net give one name 'A,B'),
    and the extraction with its layers by role."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(kit.layout, top, []))
    metals = [m for m in ("li", "met1", "met2", "met3") if m in kit.LAYERS]
    layer = {m: l2n.make_polygon_layer(kit.layer(m), m) for m in metals}
    for m in metals:
        l2n.connect(layer[m])
        if m + ".label" in kit.LAYERS:
            l2n.connect(layer[m], l2n.make_text_layer(kit.layer(m + ".label"), m + "_label"))
    for (a, b), c in CUTS.items():
        if a in layer and b in layer:
            cut = l2n.make_polygon_layer(kit.layer(c), c)
            l2n.connect(cut)
            l2n.connect(layer[a], cut)
            l2n.connect(cut, layer[b])
    l2n.extract_netlist()
    return l2n.netlist().circuit_by_name(top.name), l2n, layer


def port_nets(kit, top) -> list[str]:
    """Names of the nets that carry labels."""
    circuit, l2n, _ = extract(kit, top)  # the circuit lives as long as l2n
    return sorted(n.name for n in circuit.each_net() if n.name)


def metal_area(kit, top) -> dict:
    """Drawn area (nm^2) of each labelled net on each metal, {net: {role: area}}."""
    circuit, l2n, layer = extract(kit, top)
    return {n.name: {m: l2n.shapes_of_net(n, reg, True).area() for m, reg in layer.items()}
            for n in circuit.each_net() if n.name}
