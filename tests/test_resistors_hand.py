import math

import pytest

from sibrf import kits
from sibrf.sizing import resistors as hand

LIMITS = '''kind = "analog"
kit = "sky130"
[[corner]]
name = "tt"
temp = 27
[[corner]]
name = "ss_hot"
temp = 85
res = "high"
'''


def prm(letters, pattern, kind="res_high_po", w=2850, l=3950):
    ports = sorted({e for _, e1, e2 in letters.values() for e in (e1, e2)}) + ["VSS"]
    return {"cell": "r", "kind": kind, "w_nm": w, "l_nm": l, "pattern": pattern, "letters": letters,
            "ports": ports}


def test_corners_read_from_the_limits_file(tmp_path):
    p = tmp_path / "l.toml"
    p.write_text(LIMITS)
    assert hand.corners("sky130", p) == {"tt": ("typical", 27.0), "ss_hot": ("high", 85.0)}


def test_locked_corners_of_both_kits():
    assert hand.corners("sky130")["ff_cold"] == ("low", -40.0)
    assert hand.corners("sg13g2")["ss_hot"] == ("wcs", 85.0)


@pytest.mark.parametrize("text, says", [("", "no corner"), ("[[corner]]\nname = 'tt'\n", "without name or temp"),
                                        ("[[corner", "limits file")])
def test_garbled_limits_fail(tmp_path, text, says):
    p = tmp_path / "l.toml"
    p.write_text(text)
    with pytest.raises(hand.ResistorError, match=says):
        hand.corners("sky130", p)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(hand.ResistorError, match="limits file"):
        hand.corners("sky130", tmp_path / "none.toml")


def test_series_adds_and_parallel_divides():
    kit = kits.get("sky130")
    unit = kit.res_ohm("res_high_po", 2850, 3950)
    s = prm({"A": ("series", "P", "N")}, "xAAAx")
    p = prm({"A": ("parallel", "P", "N")}, "xAAAx")
    assert hand.letter_ohm(kit, s, "A") == pytest.approx(3 * unit)
    assert hand.letter_ohm(kit, p, "A") == pytest.approx(unit / 3)
    with pytest.raises(hand.ResistorError, match="no resistor 'B'"):
        hand.letter_ohm(kit, s, "B")


def test_hot_high_corner_reads_higher():
    kit = kits.get("sky130")
    s = prm({"A": ("series", "P", "N")}, "xAx")
    assert hand.letter_ohm(kit, s, "A", "high", 85) > hand.letter_ohm(kit, s, "A") > \
        hand.letter_ohm(kit, s, "A", "low", -40)


def test_ratio_sigma_from_units():
    kit = kits.get("sg13g2")
    p = prm({"A": ("series", "A1", "A2"), "B": ("series", "B1", "B2")}, "xBABBABx", "rsil", 500, 46330)
    s = kit.res_mismatch("rsil", 500, 46330)
    assert hand.ratio_sigma(kit, p, "B", "A") == pytest.approx(s * math.sqrt(1 / 2 + 1 / 4))


@pytest.mark.parametrize("big", ["A", "B"])
def test_ratio_puts_the_larger_letter_over_the_smaller(big):
    small = "B" if big == "A" else "A"
    letters = {big: ("series", "X1", "X2"), small: ("parallel", "Y1", "Y2")}
    p = prm(letters, "xBABBABx")
    p["cell"] = "r"
    fig = hand.hand_figures("sky130", p)
    assert (fig["ratio"]["num"], fig["ratio"]["den"]) == (big, small)
    assert fig["ratio"]["value"] > 1


def test_one_letter_has_no_ratio():
    fig = hand.hand_figures("sky130", prm({"A": ("parallel", "P", "N")}, "xAAAAx", w=5730, l=2245))
    assert fig["ratio"] is None
    assert set(fig["corners"]) == {"tt", "ss_hot", "ff_cold"}
    # hand figure of res_50_sky130: 49.98 ohm at tt (four units of 199.9 ohm in parallel)
    assert fig["corners"]["tt"]["A"]["schematic"] == pytest.approx(49.98, abs=0.01)


def test_command_line(tmp_path, capsys):
    p = tmp_path / "params.toml"
    p.write_text('kit = "sg13g2"\ncell = "r"\nkind = "rsil"\nw_nm = 2000\nl_nm = 27560\npattern = "xAAx"\n'
                 'ports = ["P", "N", "VSS"]\n[letters]\nA = {connect = "parallel", ends = ["P", "N"]}\n')
    assert hand.main([str(p)]) == 0
    out = capsys.readouterr().out
    assert "tt       R_A 50.002 / 52.289" in out
    assert hand.main([str(tmp_path / "none.toml")]) == 1


# EXTRACTED VIEW
from sibrf.primitives import resistors as res_cell  # noqa: E402

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def case(cell):
    return res_cell.load_params(CASES / cell / "params.toml")


# Extracted figures at tt from `signoff sim signoff/primitives-K.toml res res_ratio` (Magic's rc
# netlist of the committed layouts): r_ohm, r_a_ohm, r_b_ohm.
MAGIC = {"res_50_sky130": {"A": 50.128}, "res_50_sg13g2": {"A": 49.976},
         "res_ratio_sky130": {"A": 1192.7, "B": 2383.8}, "res_ratio_sg13g2": {"A": 1345.2, "B": 2689.6}}


@pytest.mark.parametrize("cell", sorted(MAGIC))
def test_extracted_hand_figure_against_magic(cell):
    p = case(cell)
    kit = kits.get(p["kit"])
    for letter, r in MAGIC[cell].items():
        assert hand.letter_ohm(kit, p, letter, view="extracted") == pytest.approx(r, rel=0.003)


def test_sg13g2_extraction_trades_the_model_heads_for_contacts():
    p = case("res_50_sg13g2")
    kit = kits.get("sg13g2")
    # two units of w = 2 um: model heads 2 x 4.5 ohm um / 2 um each; six Cont of 15 ohm a head
    assert hand.model_heads(kit, p, "typical", 27.0) == pytest.approx(4.5)
    assert hand.wiring_of(kit, p, "A")["unit"] == pytest.approx(2 * 15.0 / 6)
    sch = hand.letter_ohm(kit, p, "A")
    ext = hand.letter_ohm(kit, p, "A", view="extracted")
    assert 2.0 < ext - sch < 2.6  # (5.0 - 4.5) / 2 of cuts, and the vias, stubs and tracks


def test_sky130_extraction_keeps_the_model_heads():
    kit = kits.get("sky130")
    with pytest.raises(hand.ResistorError, match="keeps the model's heads"):
        hand.model_heads(kit, case("res_50_sky130"), "typical", 27.0)
    w = hand.wiring_of(kit, case("res_ratio_sky130"), "B")
    assert w["branches"] == [] and w["series"] > 0


def test_unknown_view_fails():
    with pytest.raises(hand.ResistorError, match="view"):
        hand.letter_ohm(kits.get("sky130"), case("res_50_sky130"), "A", view="layout")
