"""Cells built from the primitives"""

from maglatchlib.cells.latch import LatchSizes, build_latch
from maglatchlib.cells.pulse_gen import build_pulse_gen

__all__ = ["LatchSizes", "build_latch", "build_pulse_gen"]
