"""Layout primitives."""

from .mim import mim_array
from .mirror import current_mirror
from .resistor import resistor_array
from .pair import diff_pair
from .rings import dnw_enclosure, nwell_ring, ptap_ring, tap_ring
from .sinks import sink_pair

__all__ = ["current_mirror", "mim_array", "diff_pair", "dnw_enclosure", "nwell_ring", "ptap_ring", "resistor_array", "sink_pair",
           "tap_ring"]
