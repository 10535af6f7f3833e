"""Signed-off cells of the primitive library."""

from .primitives import current_mirror, ptap_ring

# Design current of each mirror, used by the mirror bench
MIRROR_CURRENT_UA = {"mirror_small": 10, "mirror_large": 100}

CELLS = {
    "mirror_small": lambda: current_mirror("mirror_small", "nfet", fingers=2, w=2000, l=1000),
    "mirror_large": lambda: current_mirror("mirror_large", "pfet", fingers=8, w=5000, l=1000),
    "ptap_ring_small": lambda: ptap_ring("ptap_ring_small", w=1000, l=500, fingers=1),
    "ptap_ring_large": lambda: ptap_ring("ptap_ring_large", w=5000, l=1000, fingers=4, width=820),
}


def build_cell(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name}; known: {', '.join(CELLS)}")
    return CELLS[name]()
