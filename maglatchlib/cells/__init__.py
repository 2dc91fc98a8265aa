"""Cells built from the primitives"""

from maglatchlib.cells.latch import LatchSizes, build_latch

__all__ = ["LatchSizes", "build_latch"]
