"""Poly resistor array."""

from .. import rules as R
from ..magic import Layout, Rect
from ..rules import RuleError, require, um
from .common import check_groups, finish
from .rings import RING_WIDTH, tap_ring

MODEL = "sky130_fd_pr__res_xhigh_po"

STRIP_WIDTH = R.Rule("poly.1a", 350, "res_xhigh_po strip width")
STRIP_SPACE = R.Rule("poly.2", 210, "res_xhigh_po strip spacing")
STRIP_LENGTH = R.Rule("rpm.1", 500, "res_xhigh_po body length")
TERMINAL = 2160        # licon.1c, poly resistor contact length past the body
# Magic's extraction gives the body length plus 0.16 um as L, so the
# netlist does too
EXTRACTED_EXTRA = 160
RING_CLEARANCE = 1000  # past poly.9 from the tap ring

# Routing tracks beyond the terminals (nm)
LI_REACH = 300
TRACK = 340
TRACK_PITCH = 540


def strip_pattern(groups, dummies=True):
    """Interleave equal group counts as ABBA... with a dummy at each end."""
    names = check_groups(groups)
    counts = set(groups.values())
    if len(names) == 1:
        pattern = [names[0]] * groups[names[0]]
    elif len(names) == 2 and len(counts) == 1 and groups[names[0]] % 2 == 0:
        a, b = names
        pattern = [a, b, b, a] * (groups[a] // 2)
    else:
        raise RuleError(f"group counts {groups} cannot be interleaved common-centroid: "
                        "give one group, or two equal even counts")
    return (["D"] + pattern + ["D"]) if dummies else pattern


def resistor_array(name, w=690, l=5000, groups=None, series=True, space=600, dummies=True):
    """Parallel res_xhigh_po strips in named groups, in series or in parallel.

    Ports are NAME_P and NAME_N of every group, then VSS, the substrate ring
    and the dummies.
    """
    require(w, STRIP_WIDTH, "strip width")
    require(l, STRIP_LENGTH, "strip length")
    require(space, STRIP_SPACE, "strip spacing")
    pattern = strip_pattern(groups, dummies)
    names = sorted(set(pattern) - {"D"})
    layout = Layout(name)
    pitch = w + space

    # Paint strips, their terminals and li reaches
    ends = []
    for k, group in enumerate(pattern):
        x = k * pitch
        layout.paint("xpolycontact", Rect(x, -TERMINAL, x + w, 0))
        layout.paint("xpolyres", Rect(x, 0, x + w, l))
        layout.paint("xpolycontact", Rect(x, l, x + w, l + TERMINAL))
        ends.append((x, group))

    # Decide each terminal's net
    devices = []
    top = {}
    bottom = {}
    count = {}
    for k, (x, group) in enumerate(ends):
        count[group] = count.get(group, 0) + 1
        if group == "D":
            top[k] = bottom[k] = "VSS"
            devices.append(f"XD{count[group]} VSS VSS VSS {MODEL} W={um(w)} L={um(l + EXTRACTED_EXTRA)}")
            continue
        members = [j for j, (_, g) in enumerate(ends) if g == group]
        index = members.index(k)
        if not series:
            bottom[k], top[k] = f"{group}_P", f"{group}_N"
        else:
            # Strip i meets strip i - 1 at the top when i is odd
            before = f"{group}_P" if index == 0 else f"{group}_{index}"
            after = f"{group}_N" if index == len(members) - 1 else f"{group}_{index + 1}"
            if index % 2:
                top[k], bottom[k] = before, after
            else:
                bottom[k], top[k] = before, after
        devices.append(f"X{group}{count[group]} {top[k]} {bottom[k]} VSS {MODEL} "
                       f"W={um(w)} L={um(l + EXTRACTED_EXTRA)}")

    # Route each net on its own metal 1 track above or below
    width = len(ends) * pitch - space
    reach = {}
    for side, nets, edge in (("top", top, l + TERMINAL), ("bottom", bottom, -TERMINAL)):
        spans = {}
        for k, net in nets.items():
            x = ends[k][0]
            lo, hi = spans.get(net, (x, x + w))
            spans[net] = (min(lo, x), max(hi, x + w))
        for net in spans:
            if net.endswith(("_P", "_N")) or net == "VSS":
                spans[net] = (spans[net][0], width + RING_CLEARANCE)
        tracks = _tracks(spans)
        for net, track in tracks.items():
            offset = LI_REACH + track * TRACK_PITCH
            y0 = edge + offset if side == "top" else edge - offset - TRACK
            lo, hi = spans[net]
            bar = Rect(lo, y0, hi, y0 + TRACK)
            layout.paint("metal1", bar)
            reach.setdefault(net, []).append(("metal1", bar))
        for k, net in nets.items():
            x = ends[k][0]
            offset = LI_REACH + tracks[net] * TRACK_PITCH
            if side == "top":
                y_mcon = edge + offset + (TRACK - R.MCON.value) // 2
                layout.paint("locali", Rect(x, edge, x + w, y_mcon + R.MCON.value))
            else:
                y_mcon = edge - offset - (TRACK + R.MCON.value) // 2
                layout.paint("locali", Rect(x, y_mcon, x + w, edge))
            mx = x + (w - R.MCON.value) // 2 // R.GRID * R.GRID
            layout.paint("viali", Rect(mx, y_mcon, mx + R.MCON.value, y_mcon + R.MCON.value))

    # Tie the substrate with a p-tap ring that touches the VSS tracks
    inner = layout.bbox().grown(RING_CLEARANCE)
    inner = Rect(inner.x0, inner.y0, max(inner.x1, width + RING_CLEARANCE), inner.y1)
    sides = tap_ring(layout, inner, RING_WIDTH.value, kind="p")
    for _, bar in reach.get("VSS", []):
        layout.paint("metal1", Rect(bar.x0, bar.y0, inner.x1, bar.y1))
    reach["VSS"] = [("metal1", sides[0])]

    ports = [f"{g}_{end}" for g in names for end in ("P", "N")] + ["VSS"]
    return finish(name, layout, ports, devices, reach)


def _tracks(spans):
    """Give each net a track so that no two overlapping spans share one."""
    taken = []
    out = {}
    for net, (lo, hi) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        track = 0
        while any(t == track and not (hi + TRACK_PITCH <= a or b + TRACK_PITCH <= lo)
                  for t, a, b in taken):
            track += 1
        taken.append((track, lo, hi))
        out[net] = track
    return out
