"""sibrf: analog and RF layout primitives in klayout.db for SKY130 and SG13G2.

Importable by the project's Python 3.11 virtual environment and by KLayout's own Python
(``klayout -zz``): the package uses only the standard library and ``klayout.db`` (imported as
``klayout.db`` or, inside KLayout, as ``pya``).
"""

__version__ = "0.1.0"
