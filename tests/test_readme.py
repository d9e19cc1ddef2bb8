"""The README's Python example runs as written."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def example() -> str:
    blocks = re.findall(r"```python\n(.*?)```", (ROOT / "README.md").read_text(), re.S)
    assert len(blocks) == 1, "the README holds one Python example"
    return blocks[0]


def test_the_pair_example_writes_its_gds(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    r = subprocess.run([sys.executable, "-c", example()], cwd=tmp_path, env=env, capture_output=True,
                       text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    gds = tmp_path / "my_pair.gds"
    assert gds.is_file() and gds.stat().st_size > 1000
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    assert ly.top_cell().name == "my_pair"
    assert ".subckt my_pair G1 G2 D1 D2 S VSS" in r.stdout
    assert r.stdout.count("sky130_fd_pr__nfet_01v8") == 8
