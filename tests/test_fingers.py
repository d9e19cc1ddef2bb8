"""The finger choice of sibrf.sizing.fingers on small tables."""
import math

import pytest

from sibrf.sizing import fingers

HEAD = "group,nf,wf_um,figure,extracted,hand,error_pct,run\n"
ROWS = [
    "input,1,31.25,gm_ms,8.4,11.1,-24.3,r1",
    "input,2,15.625,gm_ms,10.0,11.1,-9.9,r1",
    "input,5,6.25,gm_ms,10.8,11.1,-2.7,r1",
    "mirror,1,19.82,ratio_err_pct,0.10,0.25,-0.15,r2",
    "mirror,2,9.91,ratio_err_pct,0.20,0.25,-0.05,r2",
]


def table(tmp_path, rows=ROWS, head=HEAD):
    p = tmp_path / "fingers.csv"
    p.write_text("# generated for a test\n" + head + "\n".join(rows) + "\n")
    return p


def test_reads_points_by_group(tmp_path):
    t = fingers.read(table(tmp_path))
    assert [q.wf_um for q in t["input"]] == [31.25, 15.625, 6.25]
    assert t["mirror"][0].error_pct == -0.15 and t["mirror"][0].run == "r2"


def test_longest_within_the_allowance_and_just_past_it(tmp_path):
    t = fingers.read(table(tmp_path))
    # 24.3 % allowed: the 31.25 um point is just within; 30 %: grown by sqrt(30 / 24.3); 60 %: the limit
    assert fingers.longest(t["input"], 24.3, 40.0) == 31.25
    assert fingers.longest(t["input"], 30.0, 40.0) == pytest.approx(31.25 * math.sqrt(30 / 24.3))
    assert fingers.longest(t["input"], 60.0, 40.0) == 40.0
    # just under 24.3: 31.25 um misses, and 15.625 grows by sqrt(24.29 / 9.9)
    assert fingers.longest(t["input"], 24.29, 40.0) == pytest.approx(15.625 * math.sqrt(24.29 / 9.9))
    # where the growth would pass a swept finger that misses, the cap stays under that finger
    low = fingers.read(table(tmp_path, [ROWS[0], "input,2,15.625,gm_ms,10.9,11.1,-2.0,r1", *ROWS[2:]]))
    assert fingers.longest(low["input"], 24.29, 40.0) == pytest.approx(31.24)
    # 9.9 % allowed: 15.625 within; 9.89: only 6.25, grown by sqrt(9.89 / 2.7)
    assert fingers.longest(t["input"], 9.9, 40.0) == pytest.approx(15.625 * math.sqrt(9.9 / 9.9))
    assert fingers.longest(t["input"], 9.89, 40.0) == pytest.approx(6.25 * math.sqrt(9.89 / 2.7))


def test_rows_in_either_order_give_one_choice(tmp_path):
    a = fingers.read(table(tmp_path, ROWS))
    b = fingers.read(table(tmp_path, list(reversed(ROWS))))
    for allowed in (3.0, 9.9, 12.0, 30.0):
        assert fingers.longest(a["input"], allowed, 40.0) == fingers.longest(b["input"], allowed, 40.0)


def test_a_shorter_point_past_the_allowance_does_not_bar_a_longer_one(tmp_path):
    rows = ["input,1,20,gm_ms,10,11,-1.0,r", "input,2,10,gm_ms,9,11,-5.0,r", ROWS[3]]
    t = fingers.read(table(tmp_path, rows))
    assert fingers.longest(t["input"], 2.0, 20.0) == 20.0
    rows = ["input,2,10,gm_ms,9,11,-1.0,r", "input,1,20,gm_ms,10,11,-5.0,r", ROWS[3]]
    t = fingers.read(table(tmp_path, rows))
    assert fingers.longest(t["input"], 2.0, 40.0) == pytest.approx(10 * math.sqrt(2.0))


def test_no_point_within_fails(tmp_path):
    t = fingers.read(table(tmp_path))
    with pytest.raises(fingers.FingerError, match="no swept finger"):
        fingers.longest(t["input"], 2.0, 40.0)


@pytest.mark.parametrize("edit, says", [
    (lambda r, h: (r, "group,nf,wf_um,figure,extracted,hand,error,run\n"), "header"),
    (lambda r, h: (r[:3], h), "no point of group mirror"),
    (lambda r, h: (r + ["quad,1,5,gm_ms,1,1,0,r"], h), "unknown group"),
    (lambda r, h: (r + ["input,1,5,ratio_err_pct,1,1,0,r"], h), "reads gm_ms"),
    (lambda r, h: (r + ["input,1,5,gm_ms,1,1,x,r"], h), "row"),
    (lambda r, h: (r + ["input,1,5,gm_ms,1,1"], h), "fields"),
    (lambda r, h: (r + ["input,2,6.25,gm_ms,1,1,0,r"], h), "twice"),
    (lambda r, h: (r + ["input,0,5,gm_ms,1,1,0,r"], h), "nf 0"),
])
def test_garbled_table_fails(tmp_path, edit, says):
    rows, head = edit(list(ROWS), HEAD)
    with pytest.raises(fingers.FingerError, match=says):
        fingers.read(table(tmp_path, rows, head))


def test_missing_table_fails(tmp_path):
    with pytest.raises(fingers.FingerError, match="missing"):
        fingers.read(tmp_path / "none.csv")


def test_gm_allowance_by_hand():
    # a = 1.667 (SKY130: 11.1 mS x 150 ohm), 5.26 dB: T may fall to 10^(-2.63/20) = 0.739, which
    # g (1 + a) / (1 + g a) reaches at g = 0.515
    assert fingers.gm_error_allowed(1.667, 5.26) == pytest.approx(48.5, abs=0.1)
    # the loop gain moves less than gm: a larger a allows more
    assert fingers.gm_error_allowed(3.0, 1.0) > fingers.gm_error_allowed(1.0, 1.0)
    # a small margin allows little: 0.5 dB at a = 2.4 is about 9 %
    assert fingers.gm_error_allowed(2.4, 0.5) == pytest.approx(9.0, abs=0.1)
    with pytest.raises(fingers.FingerError):
        fingers.gm_error_allowed(1.0, 0.0)


def test_ratio_allowance_by_hand():
    # half of 2.48 dB of gain is a current factor of 10^(1.24/20) = 1.1535
    assert fingers.ratio_error_allowed(2.48) == pytest.approx(15.35, abs=0.01)
    with pytest.raises(fingers.FingerError):
        fingers.ratio_error_allowed(-1.0)


def test_the_sizing_refuses_a_missing_table(tmp_path):
    from sibrf.sizing import upmixer
    with pytest.raises(fingers.FingerError, match="missing"):
        upmixer.size("sky130", finger_table=tmp_path / "none.csv")


def test_a_table_that_bars_the_long_finger_splits_the_units(tmp_path):
    from sibrf.sizing import upmixer
    rows = ["input,1,31.25,gm_ms,5,11.1,-55,r", "input,2,15.625,gm_ms,5,11.1,-50,r",
            "input,5,6.25,gm_ms,10.8,11.1,-30,r", *ROWS[3:]]
    d = upmixer.size("sky130", finger_table=table(tmp_path, rows))
    m1 = d.devices["input"]
    # 30 % at 6.25 um grows by sqrt(47.4 / 30) to 7.86 um: 31.25 um in 4 fingers of 7.81 um
    assert m1.nf == 4 and m1.finger == pytest.approx(7.81)
    assert d.devices["mirror"].nf == 1


def test_the_committed_tables_keep_the_committed_fingers():
    from sibrf.sizing import upmixer
    for kit in ("sky130", "sg13g2"):
        d = upmixer.size(kit)
        assert d.fingers["caps"]["input"] == upmixer.kit_design(kit).analog_finger
        assert d.fingers["allowed"]["input"] > max(abs(q.error_pct) for q in d.fingers["points"]["input"])


GATE_HEAD = "group,nf,wf_um,fingers,row,shift_db,run\n"
MARGINS = {"hd3_264": 5.0, "gain_264": 1.0}


def gate_rows(points):
    """points: (group, nf, wf, fingers, hd3 shift, gain shift)"""
    return [f"{g},{nf},{wf},{n},hd3_264,{h},r\n{g},{nf},{wf},{n},gain_264,{gn},r" for g, nf, wf, n, h, gn in points]


def gate_table(tmp_path, points, head=GATE_HEAD):
    p = tmp_path / "gate_r.csv"
    p.write_text("# generated for a test\n" + head + "\n".join(gate_rows(points)) + "\n")
    return p


LONG_SHORT = [("input", 1, 31.25, 16, 2.0, -0.1), ("input", 5, 6.25, 80, 0.1, 0.0),
              ("switch", 3, 9.68, 48, 1.0, -0.4), ("switch", 6, 4.84, 96, 0.2, -0.1)]


def test_gate_choice_keeps_the_sum_within_half_the_margin(tmp_path):
    t = fingers.read_gate(gate_table(tmp_path, LONG_SHORT))
    # long input and long switch: hd3 2.0 + 1.0 = 3.0 > 2.5; the fewest fingers that fit: input
    # short (80 + 48 = 128) against switch short (16 + 96 = 112, hd3 2.2, gain 0.2)
    assert fingers.choose_gate(t, MARGINS) == {"input": 1, "switch": 6}
    # just within: a margin of 6.0 lets both long fingers stand (3.0 = 0.5 x 6.0)
    assert fingers.choose_gate(t, {"hd3_264": 6.0, "gain_264": 1.0}) == {"input": 1, "switch": 3}
    # just past: 5.99
    assert fingers.choose_gate(t, {"hd3_264": 5.99, "gain_264": 1.0}) == {"input": 1, "switch": 6}


def test_gate_choice_counts_gain_loss_not_gain_gain(tmp_path):
    pts = [("input", 1, 31.25, 16, 0.0, +2.0), ("input", 5, 6.25, 80, 0.0, 0.0),
           ("switch", 3, 9.68, 48, 0.0, -0.6), ("switch", 6, 4.84, 96, 0.0, -0.2)]
    t = fingers.read_gate(gate_table(tmp_path, pts))
    # the input's gain rise does not pay for the switch's loss of 0.6 dB (over 0.5)
    assert fingers.choose_gate(t, MARGINS) == {"input": 1, "switch": 6}


def test_gate_choice_in_either_order_of_rows(tmp_path):
    a = fingers.read_gate(gate_table(tmp_path, LONG_SHORT))
    b = fingers.read_gate(gate_table(tmp_path, list(reversed(LONG_SHORT))))
    assert fingers.choose_gate(a, MARGINS) == fingers.choose_gate(b, MARGINS)


def test_gate_choice_without_a_fit_fails(tmp_path):
    t = fingers.read_gate(gate_table(tmp_path, LONG_SHORT))
    with pytest.raises(fingers.FingerError, match="no combination"):
        fingers.choose_gate(t, {"hd3_264": 0.1, "gain_264": 1.0})


def test_gate_choice_needs_every_row(tmp_path):
    t = fingers.read_gate(gate_table(tmp_path, LONG_SHORT))
    with pytest.raises(fingers.FingerError, match="lacks flatness"):
        fingers.choose_gate(t, {**MARGINS, "flatness": 1.0})


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("shift_db", "shift"), "header"),
    (lambda t: t.replace("hd3_264,2.0", "hd3_88,2.0"), "unknown row"),
    (lambda t: t.replace("hd3_264,2.0", "hd3_264,x"), "row"),
    (lambda t: t.replace("input,5,6.25,80,gain_264", "input,5,6.3,80,gain_264"), "two finger widths"),
    (lambda t: t + "input,5,6.25,80,gain_264,0.0,r\n", "twice"),
    (lambda t: t.replace("input,1,31.25,16,gain_264,-0.1,r", "input,1,31.25,16,gain_264,-0.1"), "fields"),
])
def test_garbled_gate_table_fails(tmp_path, edit, says):
    p = gate_table(tmp_path, LONG_SHORT)
    p.write_text(edit(p.read_text()))
    with pytest.raises(fingers.FingerError, match=says):
        fingers.read_gate(p)


def test_missing_gate_table_fails(tmp_path):
    with pytest.raises(fingers.FingerError, match="missing"):
        fingers.read_gate(tmp_path / "none.csv")


def test_the_committed_gate_study_sets_the_sky130_fingers():
    from sibrf.sizing import upmixer
    d = upmixer.size("sky130")
    assert d.fingers["gate"]["nf"] == {"input": 2, "mirror": 1, "switch": 6}
    assert (d.devices["input"].nf, d.devices["input"].finger) == (2, 15.625)
    assert (d.devices["switch"].nf, d.devices["switch"].finger) == (6, 4.84)
    assert "gate" not in upmixer.size("sg13g2").fingers


def test_the_sizing_refuses_a_missing_gate_table(tmp_path):
    from sibrf.sizing import upmixer
    with pytest.raises(fingers.FingerError, match="missing"):
        upmixer.size("sky130", gate_table=tmp_path / "none.csv")
