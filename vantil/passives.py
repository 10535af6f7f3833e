"""Hand values of the kit's MiM capacitor and xhigh poly resistor."""

import re
from pathlib import Path

from .kit import KitError, kit_path

# Corner files of the kit's continuous models, by passive corner
FILES = {"cap": "parameters_cap_{corner}.spice", "res": "parameters_res_{corner}.spice"}
CORNERS = ("low", "nom", "high")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}")

# Fixed terms of res_xhigh_po, from its subcircuit in the kit's model file
XHIGH_DL = 0.0592          # um, leff = l - XHIGH_DL
XHIGH_DW = 0.056           # um, weff = w - XHIGH_DW
XHIGH_NARROW = 0.0672      # um, extra width loss below 0.69 um
XHIGH_HEAD = 188.2         # ohm um, each end: XHIGH_HEAD / (weff + 1.41)


def model_dir():
    return kit_path("libs.tech", "combined", "continuous", what="kit model folder")


def kit_parameters(kind, corner, folder=None):
    """Parameters of one passive corner file, with corner_factor = 1."""
    if kind not in FILES or corner not in CORNERS:
        raise KitError(f"no {kind} parameter file for corner {corner!r}")
    path = Path(folder or model_dir()) / FILES[kind].format(corner=corner)
    if not path.is_file():
        raise KitError(f"kit parameter file not found: {path}")
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith(".param"):
            match = PARAM.match(line)
            if match:
                name, base, delta = match.groups()
                values[name] = float(base) + float(delta)
    return values


def _need(values, name):
    if name not in values:
        raise KitError(f"parameter {name} not found in the kit's file")
    return values[name]


def mim_ff(w, l, corner="nom", folder=None):
    """cap_mim_m3_1 of w x l um: Ca (w + dw) (l + dw), in fF."""
    values = kit_parameters("cap", corner, folder)
    ca = _need(values, "sw_cap_mim_ca")          # F/um2
    dw = _need(values, "sw_cap_mim_dw") * 1e6    # um
    return ca * (w + dw) * (l + dw) * 1e15


def xhigh_po_ohm(w, l, corner="nom", folder=None):
    """res_xhigh_po of w x l um (l as extracted): body and both heads, in ohm."""
    values = kit_parameters("res", corner, folder)
    sheet = _need(values, "sw_sky130_fd_pr__res_xhigh_po_rs")
    head = _need(values, "sw_poly_head_res")
    weff = w - XHIGH_DW - XHIGH_NARROW * max(0.69 - w, 0)
    if weff <= 0 or l <= XHIGH_DL:
        raise ValueError(f"res_xhigh_po of {w} x {l} um has no body")
    body = sheet * (l - XHIGH_DL) / weff
    return body + 2 * head * XHIGH_HEAD / (weff + 1.41)
