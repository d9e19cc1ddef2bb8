import pytest

from sibrf import place
from sibrf.primitives import resistors as res

SERIES = {"A": ("series", "A1", "A2"), "B": ("series", "B1", "B2")}


def chain(nets, slots, e1, e2):
    """Walk a letter's units from end e1 through shared heads; return the far end reached."""
    at, seen = e1, set()
    for _ in slots:
        nxt = [i for i in slots if i not in seen and at in nets[i]]
        assert len(nxt) == 1, f"{at} joins {len(nxt)} unused units"
        i = nxt[0]
        seen.add(i)
        lo, hi = nets[i]
        at = hi if lo == at else lo
    assert at == e2
    return at


def test_pattern_for_centres_both_letters():
    assert res.pattern_for({"A": 4}) == "xAAAAx"
    p = res.pattern_for({"A": 2, "B": 4})
    assert p == "xBABBABx"
    assert place.common_centroid(p, "AB")
    res.check_pattern(p, {"A": 2, "B": 4})


def test_pattern_for_refuses_three_letters():
    with pytest.raises(place.PatternError, match="three|3 letters"):
        res.pattern_for({"A": 2, "B": 2, "C": 2})


def test_check_pattern_wants_dummies_and_one_centroid():
    with pytest.raises(place.PatternError, match="dummy"):
        res.check_pattern("BABBAB", {"A": 2, "B": 4})
    with pytest.raises(place.PatternError, match="centre"):
        res.check_pattern("xAABBBBx", {"A": 2, "B": 4})


def test_series_chains_reach_both_ends():
    p = "xBABBABx"
    nets = res.head_nets(p, SERIES)
    assert nets[0] == nets[-1] == ("VSS", "VSS")
    for ch, (_, e1, e2) in SERIES.items():
        slots = [i for i, c in enumerate(p) if c == ch]
        chain(nets, slots, e1, e2)
    # joins alternate: the first above, the second below
    assert nets[1] == ("B1", "B_j1") and nets[3] == ("B_j2", "B_j1")


def test_series_of_one_and_of_three():
    assert res.head_nets("xAx", {"A": ("series", "P", "N")})[1] == ("P", "N")
    nets = res.head_nets("xAAAx", {"A": ("series", "P", "N")})
    assert nets[1:4] == [("P", "A_j1"), ("A_j2", "A_j1"), ("A_j2", "N")]


def test_parallel_joins_every_head():
    nets = res.head_nets("xAAAAx", {"A": ("parallel", "P", "N")})
    assert nets[1:5] == [("P", "N")] * 4


def test_head_nets_refuses_unknown_connection_and_missing_letter():
    with pytest.raises(ValueError, match="connect"):
        res.head_nets("xAx", {"A": ("star", "P", "N")})
    with pytest.raises(place.PatternError, match="no connection"):
        res.head_nets("xABx", {"A": ("series", "P", "N")})
    with pytest.raises(place.PatternError, match="no unit"):
        res.head_nets("xAx", {"A": ("series", "P", "N"), "B": ("series", "Q", "R")})


def test_pack_shares_a_level_where_spans_keep_apart():
    assert res.pack({"P": [0, 100], "Q": [400, 500]}, 300) == {"P": 0, "Q": 0}
    assert res.pack({"P": [0, 100], "Q": [399, 500]}, 300) == {"P": 0, "Q": 1}
    # either order of the same spans
    assert res.pack({"Q": [0, 100], "P": [399, 500]}, 300) == {"Q": 0, "P": 1}
    assert res.pack({"W": [0, 1000], "X": [100, 200], "Y": [600, 700]}, 300) == {"W": 0, "X": 1, "Y": 1}
    assert res.pack({}, 300) == {}


def write(tmp_path, text):
    p = tmp_path / "params.toml"
    p.write_text(text)
    return p


GOOD = '''kit = "sky130"
cell = "r"
kind = "res_high_po"
w_nm = 2850
l_nm = 4000
pattern = "xBABBABx"
ports = ["A1", "A2", "B1", "B2", "VSS"]
[letters]
A = {connect = "series", ends = ["A1", "A2"]}
B = {connect = "series", ends = ["B1", "B2"]}
'''


def test_load_params(tmp_path):
    p = res.load_params(write(tmp_path, GOOD))
    assert p["letters"] == SERIES


def test_load_params_refuses_garbled_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        res.load_params(tmp_path / "none.toml")
    with pytest.raises(ValueError, match="not TOML"):
        res.load_params(write(tmp_path, "kit = "))
    with pytest.raises(ValueError, match="w_nm is missing"):
        res.load_params(write(tmp_path, GOOD.replace("w_nm = 2850\n", "")))
    with pytest.raises(ValueError, match="letters.A"):
        res.load_params(write(tmp_path, GOOD.replace('ends = ["A1", "A2"]', 'ends = ["A1"]')))
    with pytest.raises(place.PatternError, match="centre"):
        res.load_params(write(tmp_path, GOOD.replace("xBABBABx", "xAABBBBx")))


# DRAWING ON BOTH KITS
from helpers_metal import extract  # noqa: E402
from sibrf import kits  # noqa: E402

UNIT = {"sky130": ("res_high_po", 2850, 3950), "sg13g2": ("rsil", 500, 6000)}
RATIO_PORTS = ["A1", "A2", "B1", "B2", "VSS"]


def nets_of(kit, top):
    circuit, l2n, _ = extract(kit, top)
    names = [n.name for n in circuit.each_net()]
    return sorted(n for n in names if n), sum(1 for n in names if not n)


@pytest.mark.parametrize("kit_name", sorted(UNIT))
def test_series_array_ports_apart_and_joins_closed(kit_name):
    kit = kits.get(kit_name)
    kind, w, l = UNIT[kit_name]
    groups = []
    top = res.make(kit, kind, w, l, "xBABBABx", SERIES, RATIO_PORTS, name="r", groups=groups)
    named, unnamed = nets_of(kit, top)
    assert named == sorted(RATIO_PORTS)
    assert unnamed == 1 + 3  # the joins A_j1 and B_j1..B_j3, each one piece of metal
    (g,) = groups
    assert (g.devices, g.count, g.rings) == ("res", 8, [("ptap", "VSS")])
    dev = kit.resistor(kind, w, l)
    assert g.box.contains(dev.params["bbox"].moved(7 * dev.params["pitch"], 0).p2)


@pytest.mark.parametrize("kit_name", sorted(UNIT))
def test_net_on_both_sides_is_one_net(kit_name):
    kit = kits.get(kit_name)
    kind, w, l = UNIT[kit_name]
    letters = {"A": ("series", "P", "Q"), "B": ("series", "Q", "N")}
    assert res.head_nets("xABx", letters)[1:3] == [("P", "Q"), ("Q", "N")]
    top = res.make(kit, kind, w, l, "xABx", letters, ["P", "Q", "N", "VSS"], name="d")
    named, unnamed = nets_of(kit, top)
    assert named == ["N", "P", "Q", "VSS"] and unnamed == 0


@pytest.mark.parametrize("kit_name", sorted(UNIT))
def test_parallel_array_has_one_net_per_end(kit_name):
    kit = kits.get(kit_name)
    kind, w, l = UNIT[kit_name]
    top = res.make(kit, kind, w, l, "xAAAAx", {"A": ("parallel", "P", "N")}, ["P", "N", "VSS"], name="p")
    assert nets_of(kit, top) == (["N", "P", "VSS"], 0)


def test_port_that_no_resistor_ends_on_is_refused():
    kit = kits.get("sky130")
    with pytest.raises(ValueError, match="port X"):
        res.make(kit, "res_high_po", 2850, 3950, "xAx", {"A": ("series", "P", "N")}, ["P", "X", "VSS"])


def test_netlist_follows_the_head_nets():
    text = res.netlist("sg13g2", "rsil", 500, 6000, "xBABBABx", SERIES, RATIO_PORTS, name="r")
    lines = text.splitlines()
    assert lines[0] == ".subckt r A1 A2 B1 B2 VSS" and lines[-1] == ".ends r"
    assert lines[1] == "XRB1 B1 B_j1 VSS rsil w=0.5u l=6u"
    assert len(lines) == 2 + 6
