"""Layout primitives."""

from .mirror import current_mirror
from .pair import diff_pair
from .rings import dnw_enclosure, nwell_ring, ptap_ring, tap_ring

__all__ = ["current_mirror", "diff_pair", "dnw_enclosure", "nwell_ring", "ptap_ring", "tap_ring"]
