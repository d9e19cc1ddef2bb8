"""The docs' layout picture: made from a GDS; a missing or garbled GDS fails."""
from pathlib import Path

from sibrf import view
from sibrf.primitives import quad

CASE = Path(__file__).parent / "cases" / "quad_sky130" / "params.toml"


def test_picture_of_the_quad(tmp_path):
    gds = tmp_path / "q.gds"
    quad.build(CASE, gds)
    png = tmp_path / "q.png"
    assert view.main([str(gds), str(png), "--size", "200", "150"]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_or_garbled_gds_fails(tmp_path, capsys):
    assert view.main([str(tmp_path / "none.gds"), str(tmp_path / "a.png")]) == 1
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout")
    assert view.main([str(bad), str(tmp_path / "b.png")]) == 1
    assert not (tmp_path / "a.png").exists() and not (tmp_path / "b.png").exists()
