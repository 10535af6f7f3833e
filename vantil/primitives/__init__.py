"""Layout primitives."""

from .mirror import current_mirror
from .rings import ptap_ring, tap_ring

__all__ = ["current_mirror", "ptap_ring", "tap_ring"]
