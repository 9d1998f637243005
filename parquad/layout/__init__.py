"""Layout generators drawn with klayout.db."""

from .tl_loop import SizingError, build

KITS = ("sky130",)

__all__ = ["KITS", "SizingError", "build"]
