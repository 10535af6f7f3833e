"""Guard rings."""

from .. import rules as R
from ..devices import row, rows
from ..magic import Layout, Rect
from ..rules import RuleError, on_grid, require
from .common import finish

RING_WIDTH = R.Rule("licon.7", R.LICON.value + R.MCON.value + 2 * R.TAP_LICON_END.value,
                    "ring width, a contact and an mcon with licon.7 enclosure on both sides")
RING_CLEARANCE = 400
DNW_INSIDE = R.Rule("nwell.7", 1030, "n-well overlap inside the deep n-well edge")
DNW_OUTSIDE = R.Rule("nwell.5a", 400, "n-well overlap outside the deep n-well edge")


def tap_ring(layout, inner, width, kind="p", well=True):
    """Draw a closed, contacted tap ring around `inner`; return its metal 1 sides.

    An n-tap ring also gets an n-well over the ring and all it encloses,
    unless `well` is False and the caller draws the well.
    """
    require(width, RING_WIDTH, "ring width")
    tap, contact = (("psubstratepdiff", "psubstratepcontact") if kind == "p"
                    else ("nsubstratendiff", "nsubstratencontact"))
    outer = inner.grown(width)
    sides = [Rect(outer.x0, inner.y1, outer.x1, outer.y1),
             Rect(outer.x0, outer.y0, outer.x1, inner.y0),
             Rect(outer.x0, inner.y0, inner.x0, inner.y1),
             Rect(inner.x1, inner.y0, outer.x1, inner.y1)]
    for side in sides:
        for layer in (tap, "locali", "metal1"):
            layout.paint(layer, side)

    # Contact every side, with the mcon strip inside the contact strip
    # because Magic replaces a contact painted over another one
    band = R.LICON.value + R.MCON.value
    inset = (width - band) // 2 // R.GRID * R.GRID
    gap = R.LICON_SPACE.value + R.MCON_SPACE.value
    low, high = inner.y0 - width + inset + band + gap, inner.y1 + width - inset - band - gap
    top = outer.y1 - inset
    bottom = outer.y0 + inset
    left = outer.x0 + inset
    right = outer.x1 - inset
    strips = [(Rect(left, top - R.LICON.value, right, top),
               Rect(left, top - band, right, top - R.LICON.value)),
              (Rect(left, bottom, right, bottom + R.LICON.value),
               Rect(left, bottom + R.LICON.value, right, bottom + band)),
              (Rect(left, low, left + R.LICON.value, high),
               Rect(left + R.LICON.value, low, left + band, high)),
              (Rect(right - R.LICON.value, low, right, high),
               Rect(right - band, low, right - R.LICON.value, high))]
    for licon, mcon in strips:
        layout.paint(contact, licon)
        layout.paint("viali", mcon)
    if kind == "n" and well:
        layout.paint("nwell", outer.grown(R.NWELL_NTAP.value))
    return sides


def _ring_cell(name, kind, ring, w, l, fingers, width):
    """One device of `kind` inside a ring of the other tap, the ring its body."""
    on_grid(width, "ring width")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise RuleError(f"{name}: fingers must be a positive count, got {fingers!r}")
    inside = row(name, kind, ["M"] * fingers, {"M": ("G", "S", "D")}, w, l,
                 body=ring, tap=False)
    layout = inside.layout
    inner = layout.bbox().grown(RING_CLEARANCE)
    sides = tap_ring(layout, inner, width, kind="p" if kind == "nfet" else "n")
    reach = dict(inside.nets)
    reach[ring] = [("metal1", sides[0])]
    return finish(name, layout, ["D", "G", "S", ring], inside.devices, reach)


def ptap_ring(name, w=1000, l=500, fingers=1, width=RING_WIDTH.value):
    """P-tap ring tied to VSS around one NMOS whose body is VSS.

    Ports are D, G and S of the enclosed device and VSS, the ring.
    """
    return _ring_cell(name, "nfet", "VSS", w, l, fingers, width)


def nwell_ring(name, w=1000, l=500, fingers=1, width=RING_WIDTH.value):
    """N-tap ring tied to VDD around one PMOS whose body is the ring's n-well.

    Ports are D, G and S of the enclosed device and VDD, the ring.
    """
    return _ring_cell(name, "pfet", "VDD", w, l, fingers, width)


def dnw_enclosure(name, patterns, terminals, w, l, ports, width=RING_WIDTH.value):
    """Isolated p-well of NMOS rows in deep n-well, inside an n-well ring.

    The rows are drawn with their own p-tap on VPW, the isolated p-well and
    the body of every device. The n-well ring and the deep n-well are VNW.
    `ports` lists the device nets to bring out; VPW and VNW follow them.
    """
    on_grid(width, "ring width")
    inside = rows(name, "nfet", patterns, terminals, w, l, body="VPW")
    layout = inside.layout

    # Keep n-diffusion clear of the n-well and the p-taps inside it
    hole = layout.bbox().grown(RING_CLEARANCE + R.NWELL_NDIFF_SPACE.value)
    ring_inner = hole.grown(R.NWELL_NTAP.value)
    deep = hole.grown(max(DNW_INSIDE.value, 2 * R.NWELL_NTAP.value + width - DNW_OUTSIDE.value))
    well_outer = deep.grown(DNW_OUTSIDE.value)
    layout.paint("dnwell", deep)
    for side in (Rect(well_outer.x0, hole.y1, well_outer.x1, well_outer.y1),
                 Rect(well_outer.x0, well_outer.y0, well_outer.x1, hole.y0),
                 Rect(well_outer.x0, hole.y0, hole.x0, hole.y1),
                 Rect(hole.x1, hole.y0, well_outer.x1, hole.y1)):
        layout.paint("nwell", side)
    sides = tap_ring(layout, ring_inner, width, kind="n", well=False)
    reach = dict(inside.nets)
    reach["VNW"] = [("metal1", sides[0])]
    return finish(name, layout, [*ports, "VPW", "VNW"], inside.devices, reach)
