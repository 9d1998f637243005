"""Layout generators drawn with klayout.db."""

from .tl_loop import SizingError, build

__all__ = ["SizingError", "build"]
