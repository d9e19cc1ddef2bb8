"""The klayout.db module, whether sibrf runs in a Python with the klayout package or inside KLayout."""

try:  # the klayout package from PyPI, or the module that $PYTHON_EXE carries
    import klayout.db as db  # noqa: F401
except ImportError:  # inside `klayout -zz`, where the same classes come as pya
    import pya as db  # type: ignore  # noqa: F401


def read_gds(path, error=ValueError) -> "db.Layout":
    """A new Layout read from the GDS at `path`; `error` with a plain message when the file is
    missing or cannot be read."""
    from pathlib import Path
    p = Path(path)
    if not p.is_file():
        raise error(f"GDS {p} is missing")
    layout = db.Layout()
    try:
        layout.read(str(p))
    except RuntimeError as e:
        raise error(f"GDS {p} cannot be read: {str(e).splitlines()[0]}") from None
    return layout
