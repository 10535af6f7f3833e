"""Degenerated NMOS sink pair in deep n-well."""

from ..devices import BREAK, with_dummies
from .common import even_fingers
from .rings import RING_WIDTH, dnw_enclosure


def sink_pair(name, fingers=2, w=2000, l=1000, width=RING_WIDTH.value):
    """Two NMOS sinks with a common gate and their own sources, common-centroid.

    Each sink has `fingers` fingers in each of two rows. The lower row is
    A | B B | A and the upper row B | A A | B (for two fingers), with
    diffusion breaks between the devices, because the sources SA and SB carry
    separate degeneration resistors. The rows sit in an isolated p-well VPW
    inside deep n-well VNW.
    """
    even_fingers(name, fingers)
    half = fingers // 2
    terminals = {"A": ("G", "SA", "DA"), "B": ("G", "SB", "DB")}
    lower = ["A"] * half + [BREAK] + ["B"] * fingers + [BREAK] + ["A"] * half
    upper = ["B"] * half + [BREAK] + ["A"] * fingers + [BREAK] + ["B"] * half
    lower, terminals = with_dummies(lower, terminals, gate="VPW", source="VPW", suffix="1")
    upper, terminals = with_dummies(upper, terminals, gate="VPW", source="VPW", suffix="2")
    return dnw_enclosure(name, [lower, upper], terminals, w, l,
                         ports=["DA", "DB", "G", "SA", "SB"], width=width)
