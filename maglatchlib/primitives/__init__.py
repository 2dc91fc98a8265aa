"""Layout primitives"""

from maglatchlib.primitives.centroid_pair import centroid_pair
from maglatchlib.primitives.cross_pair import cross_pair
from maglatchlib.primitives.guard_ring import guard_ring
from maglatchlib.primitives.mirror_array import mirror_array
from maglatchlib.primitives.precharge_switch import precharge_switch

__all__ = ["centroid_pair", "cross_pair", "guard_ring", "mirror_array", "precharge_switch"]
