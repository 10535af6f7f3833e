"""Interdigitated current mirror."""

from ..devices import row, with_dummies
from .common import even_fingers, finish


def current_mirror(name, kind="nfet", fingers=2, w=2000, l=1000, diode=True):
    """Mirror with `fingers` reference and output fingers in ABBA order and end dummies.

    Ports are IN (reference drain), OUT, the rail (VSS for nfet, VDD for
    pfet) and, without the diode, the common gate G.
    """
    even_fingers(name, fingers)
    rail = "VDD" if kind == "pfet" else "VSS"
    gate = "IN" if diode else "G"
    core = ["A", "B", "B", "A"] * (fingers // 2)
    terminals = {"A": (gate, rail, "IN"), "B": (gate, rail, "OUT")}

    pattern, terminals = with_dummies(core, terminals, gate=rail, source=rail)

    drawn = row(name, kind, pattern, terminals, w, l, body=rail)
    ports = ["IN", "OUT", rail] if diode else ["IN", "OUT", "G", rail]
    return finish(name, drawn.layout, ports, drawn.devices, drawn.nets)
