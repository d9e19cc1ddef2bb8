"""Kit layer: ``get(name)`` returns the Kit for "sky130" or "sg13g2".

A Kit gives layers by role, rules as named numbers (nm), and the device makers ``mos``, ``tap``,
``via_stack`` and ``resistor``. A name that is no kit of this machine raises KitError.
"""

from __future__ import annotations

from .base import Device, Kit, KitError

KNOWN = ("sky130", "sg13g2")


def get(name: str, layout=None) -> Kit:
    """The Kit called `name`, drawing into `layout` (a new 1 nm layout when None)."""
    if name == "sky130":
        from .sky130 import Sky130
        return Sky130(layout)
    if name == "sg13g2":
        from .sg13g2 import Sg13g2
        return Sg13g2(layout)
    raise KitError(f"unknown kit {name!r}; sibrf knows {', '.join(KNOWN)}")


__all__ = ["get", "Kit", "KitError", "Device", "KNOWN"]
