"""The klayout.db module, whether sibrf runs in a Python with the klayout package or inside KLayout."""

try:  # the klayout package from PyPI, or the module that $PYTHON_EXE carries
    import klayout.db as db  # noqa: F401
except ImportError:  # inside `klayout -zz`, where the same classes come as pya
    import pya as db  # type: ignore  # noqa: F401
