"""Common-centroid differential pair."""

from ..devices import rows, with_dummies
from .common import even_fingers, finish


def diff_pair(name, kind="pfet", fingers=2, w=2000, l=500):
    """Pair in two rows, ABBA over BAAB, with a common source and end dummies.

    Each device has `fingers` fingers in each row. A PMOS pair sits in its own
    n-well tied to the common source CS. An NMOS pair has its body on VSS.
    """
    even_fingers(name, fingers)
    body = "CS" if kind == "pfet" else "VSS"
    terminals = {"A": ("GA", "CS", "DA"), "B": ("GB", "CS", "DB")}
    lower, terminals = with_dummies(["A", "B", "B", "A"] * (fingers // 2), terminals,
                                    gate=body, source="CS", suffix="1")
    upper, terminals = with_dummies(["B", "A", "A", "B"] * (fingers // 2), terminals,
                                    gate=body, source="CS", suffix="2")
    # Give DA and DB alike neighbours among the metal 2 columns
    order = ["GA", "DA", "CS", "DB", "GB"]
    drawn = rows(name, kind, [lower, upper], terminals, w, l, body=body, order=order)
    ports = ["DA", "DB", "GA", "GB", "CS"] + ([] if kind == "pfet" else ["VSS"])
    return finish(name, drawn.layout, ports, drawn.devices, drawn.nets)
