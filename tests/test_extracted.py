"""Wiring capacitance per net of an extracted netlist."""
import pytest

from sibrf import extracted

NETLIST = """* top, extracted by Magic
.subckt top A B VSS
X0 A__label0xt1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 A__label0xn1 VSS 10f
Cw1 A B__label1xn2 2e-15
Cw2 A A__label0xn1 5f
C3 B VSS
+ 1.5f
Rw0 A A__label0xn1 3.2
.ends top
"""


def write(tmp_path, text):
    p = tmp_path / "x.spice"
    p.write_text(text)
    return p


def test_pieces_join_and_coupling_counts_at_both_nets(tmp_path):
    caps = extracted.capacitors(write(tmp_path, NETLIST))
    c = extracted.net_capacitance(caps, ["A", "B"])
    assert c["A"] == pytest.approx(12e-15)
    assert c["B"] == pytest.approx(3.5e-15)
    assert extracted.net_capacitance(caps, ["B", "A"]) == {"B": c["B"], "A": c["A"]}


def test_values_with_suffixes():
    assert extracted.value("1.5f") == pytest.approx(1.5e-15)
    assert extracted.value("2MEG") == pytest.approx(2e6)
    assert extracted.value("3e-12") == pytest.approx(3e-12)
    with pytest.raises(extracted.NetlistError):
        extracted.value("1.5x")


@pytest.mark.parametrize("bad,match", [
    (NETLIST.replace("Cw0 A__label0xn1 VSS 10f", "Cw0 A__label0xn1 VSS"), "lacks"),
    (NETLIST.replace("10f", "ten"), "not a number"),
    (NETLIST.replace("10f", "-10f"), "negative"),
    (NETLIST.replace(".subckt top A B VSS", ""), "no .subckt"),
])
def test_garbled_netlists_fail(tmp_path, bad, match):
    with pytest.raises(extracted.NetlistError, match=match):
        extracted.capacitors(write(tmp_path, bad))


def test_missing_file_and_net_fail(tmp_path, capsys):
    with pytest.raises(FileNotFoundError):
        extracted.capacitors(tmp_path / "none.spice")
    p = write(tmp_path, NETLIST)
    assert extracted.main([str(p), "A", "Q"]) == 1
    assert "Q" in capsys.readouterr().err
    assert extracted.main([str(p), "A"]) == 0
    assert "c_A = 12.00 fF" in capsys.readouterr().out
