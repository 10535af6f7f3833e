"""Signed-off cells of the primitive library."""

from .devices import latchup_reach, row, with_dummies
from .magic import Cell, Rect
from .primitives import (current_mirror, diff_pair, dnw_enclosure, mim_array, nwell_ring, ptap_ring,
                         resistor_array, sink_pair)
from .primitives.common import finish
from .rules import GRID
from .wiring import Wiring


def dnw_sinks(name, fingers, w, l):
    """Two matched NMOS sinks with a common gate in an isolated p-well."""
    terminals = {"A": ("G", "S", "DA"), "B": ("G", "S", "DB")}
    lower, terminals = with_dummies(["A", "B", "B", "A"] * (fingers // 2), terminals,
                                    gate="VPW", source="S", suffix="1")
    upper, terminals = with_dummies(["B", "A", "A", "B"] * (fingers // 2), terminals,
                                    gate="VPW", source="S", suffix="2")
    return dnw_enclosure(name, [lower, upper], terminals, w, l, ports=["DA", "DB", "G", "S"])


CELLS = {
    "mirror_small": lambda: current_mirror("mirror_small", "nfet", fingers=2, w=2000, l=1000),
    "mirror_large": lambda: current_mirror("mirror_large", "pfet", fingers=8, w=5000, l=1000),
    "ptap_ring_small": lambda: ptap_ring("ptap_ring_small", w=1000, l=500, fingers=1),
    "ptap_ring_large": lambda: ptap_ring("ptap_ring_large", w=5000, l=1000, fingers=4, width=820),
    "diffpair_small": lambda: diff_pair("diffpair_small", "nfet", fingers=2, w=2000, l=500),
    "diffpair_large": lambda: diff_pair("diffpair_large", "pfet", fingers=20, w=10000, l=500),
    "nwell_ring_small": lambda: nwell_ring("nwell_ring_small", w=1000, l=500, fingers=1),
    "nwell_ring_large": lambda: nwell_ring("nwell_ring_large", w=5000, l=1000, fingers=4, width=820),
    "dnw_nfet_small": lambda: dnw_enclosure(
        "dnw_nfet_small", [["M", "M"]], {"M": ("G", "S", "D")}, 1000, 500, ports=["D", "G", "S"]),
    "dnw_nfet_large": lambda: dnw_sinks("dnw_nfet_large", fingers=4, w=5000, l=1000),
    "sinks_small": lambda: sink_pair("sinks_small", fingers=2, w=2000, l=1000),
    "sinks_large": lambda: sink_pair("sinks_large", fingers=4, w=8000, l=2000),
    "mimcap_small": lambda: mim_array("mimcap_small", unit=5000, groups={"A": 2, "B": 2}),
    "mimcap_large": lambda: mim_array("mimcap_large", unit=5000, groups={"A": 8, "B": 8}),
    "resistor_small": lambda: resistor_array("resistor_small", w=690, l=5000, groups={"A": 2, "B": 2}),
    "resistor_large": lambda: resistor_array("resistor_large", w=690, l=40000, groups={"A": 8, "B": 8}),
}


def lone_pair(name, kind, w, l):
    """Two devices on one row at the generator's smallest sizes."""
    terminals = {"A": ("G", "S", "G"), "B": ("G2", "S", "OUT")}
    drawn = row(name, kind, "A B B A", terminals, w, l, body="S")
    return finish(name, drawn.layout, ["G", "G2", "OUT", "S"], drawn.devices, drawn.nets)


def edge_wiring(name):
    """A lone row wired out at the wiring module's least widths and spacings.

    G rises on metal 4, G2 on metal 3 beside a metal 3 strap of S wider than
    3 um at the wide spacing, OUT on metal 2 beside a metal 2 wire of S at the
    least spacing.
    """
    terminals = {"A": ("G", "S", "G"), "B": ("G2", "S", "OUT")}
    drawn = row(name, "nfet", "A B B A", terminals, 2000, 1000, body="S")
    layout = drawn.layout
    wiring = Wiring(layout)
    wiring.add_part(layout.shapes, drawn.nets)
    bus = {net: (shapes[0][1].y0 + shapes[0][1].y1) // 2 // GRID * GRID for net, shapes in drawn.nets.items()}
    top = max(rect.y1 for _, rect in layout.shapes) + 3000
    ends = {}

    # Metal 4 and metal 3 at their least widths
    wiring.via("G", 500, bus["G"], "metal1", "metal4")
    wiring.path("G", "metal4", [(500, bus["G"]), (500, top)])
    ends["G"] = ("metal4", Rect(350, top - 150, 650, top + 150))
    wiring.via("G2", 1500, bus["G2"], "metal1", "metal3")
    wiring.path("G2", "metal3", [(1500, bus["G2"]), (1500, top)])
    ends["G2"] = ("metal3", Rect(1350, top - 150, 1650, top + 150))

    # A metal 3 strap of S wider than 3 um, at the wide spacing from G2
    x = 1500 + 150 + 400 + 1505
    wiring.via("S", x, bus["S"], "metal1", "metal3")
    wiring.path("S", "metal3", [(x, bus["S"]), (x, top)], width=3010)
    ends["S"] = ("metal3", Rect(x - 1505, top - 150, x + 1505, top + 150))

    # Metal 2 of OUT and of S at the least width and spacing
    wiring.via("OUT", 2500, bus["OUT"], "metal1", "metal2")
    wiring.path("OUT", "metal2", [(2500, bus["OUT"]), (2500, top)], width=140)
    wiring.via("S", x, top - 2000, "metal2", "metal3")
    wiring.path("S", "metal2", [(x, top - 2000), (2780, top - 2000), (2780, top)], width=140)
    for net, (layer, rect) in ends.items():
        layout.port(net, layer, rect)
    layout.port("OUT", "metal2", Rect(2430, top - 70, 2570, top + 70))
    latchup_reach(layout)
    spice = "\n".join([f".subckt {name} G G2 S OUT", *drawn.devices, f".ends {name}"]) + "\n"
    return Cell(name=name, tcl=layout.tcl(), spice=spice, ports=layout.ports(), bbox=layout.bbox(),
                layout=layout, reach=drawn.nets)


# Generator limits: the smallest sizes each generator accepts, and the
# single-group and odd arrays, signed off with the library
EDGES = {
    "edge_row_n": lambda: lone_pair("edge_row_n", "nfet", 420, 150),
    "edge_row_p": lambda: lone_pair("edge_row_p", "pfet", 425, 155),
    "edge_mirror": lambda: current_mirror("edge_mirror", "pfet", fingers=2, w=420, l=150),
    "edge_pair": lambda: diff_pair("edge_pair", "pfet", fingers=2, w=420, l=150),
    "edge_ptap_ring": lambda: ptap_ring("edge_ptap_ring", w=420, l=150, fingers=3, width=580),
    "edge_nwell_ring": lambda: nwell_ring("edge_nwell_ring", w=420, l=150, fingers=1, width=580),
    "edge_mim": lambda: mim_array("edge_mim", unit=1000, groups={"A": 2, "B": 2}),
    "edge_mim_single": lambda: mim_array("edge_mim_single", unit=6920, groups={"F": 1}),
    "edge_mim_odd": lambda: mim_array("edge_mim_odd", unit=2000, groups={"A": 1, "B": 2},
                                      dummies=False),
    "edge_resistor": lambda: resistor_array("edge_resistor", w=350, l=500,
                                            groups={"A": 2, "B": 2}, space=210),
    "edge_resistor_parallel": lambda: resistor_array("edge_resistor_parallel", w=1410, l=2000,
                                                     groups={"A": 3}, series=False),
    "edge_widest_row_n": lambda: lone_pair("edge_widest_row_n", "nfet", 26505, 150),
    "edge_widest_pair_p": lambda: diff_pair("edge_widest_pair_p", "pfet", fingers=2, w=25630, l=150),
    "edge_widest_sinks": lambda: sink_pair("edge_widest_sinks", fingers=2, w=25085, l=150),
    "wide_pair_n": lambda: diff_pair("wide_pair_n", "nfet", fingers=8, w=23285, l=745),
    "wide_mirror_p": lambda: current_mirror("wide_mirror_p", "pfet", fingers=22, w=14755, l=1420),
    "wide_dnw_row": lambda: dnw_enclosure("wide_dnw_row", [["M"] * 12], {"M": ("G", "S", "D")},
                                          14660, 2850, ports=["D", "G", "S"], width=1480),
    "npc_nwell_ring": lambda: nwell_ring("npc_nwell_ring", w=1025, l=355, fingers=11, width=1665),
    "edge_wiring": lambda: edge_wiring("edge_wiring"),
}


def build_cell(name):
    known = {**CELLS, **EDGES}
    if name not in known:
        raise KeyError(f"unknown cell {name}; known: {', '.join(known)}")
    return known[name]()
