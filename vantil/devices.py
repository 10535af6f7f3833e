"""Row generator for matched MOS fingers."""

import re
from dataclasses import dataclass

import numpy as np

from . import rules as R
from .magic import Layout, Rect
from .rules import RuleError, require, snap_up, um
from .wiring import pad_sizes

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
BREAK = "|"

# Track geometry shared by every row (nm)
BUS = 340          # metal 1 bus height, fits mcon and via 1 with their enclosures
PITCH = 540        # bus pitch, BUS plus 200 of metal 1 spacing
JOIN = 260         # metal 2 join column width, one via 1
JOIN_PITCH = 500

# A quiet net's bus keeps this far from every other net's metal 1 but the
# shield's, the reach of the blocks' neighbour check, and the gap is filled
# with the shield
QUIET_SPACE = 2000


class ShortError(RuleError):
    """A finger pattern that would join two nets through shared diffusion."""


@dataclass(frozen=True)
class Terminals:
    gate: str
    source: str
    drain: str


@dataclass
class Row:
    """One drawn row: layout, netlist lines and the metal of every net."""
    layout: Layout
    devices: list
    nets: dict          # net -> list of (layer, Rect) it can be reached on
    regions: list       # net of each diffusion region, left to right
    body: str


def parse_pattern(pattern):
    """Split a finger pattern such as 'D A | B B | A D' into device names and breaks."""
    if isinstance(pattern, str):
        tokens = pattern.split()
    else:
        tokens = list(pattern)
    if not tokens:
        raise RuleError("finger pattern is empty")
    for token in tokens:
        if token == BREAK:
            continue
        if not isinstance(token, str) or not NAME.match(token):
            raise RuleError(f"bad device name {token!r} in finger pattern")
    if tokens[0] == BREAK or tokens[-1] == BREAK:
        raise RuleError("a finger pattern cannot start or end with a diffusion break")
    if any(a == b == BREAK for a, b in zip(tokens, tokens[1:])):
        raise RuleError("two diffusion breaks in a row leave an empty segment")
    return tokens


def finger_names(pattern):
    """Device names of a parsed pattern, breaks left out."""
    return [token for token in pattern if token != BREAK]


def segments(pattern):
    """Split a parsed pattern at its diffusion breaks."""
    parts = [[]]
    for token in pattern:
        if token == BREAK:
            parts.append([])
        else:
            parts[-1].append(token)
    return parts


def parse_terminals(mapping, pattern):
    """Check a terminal map: every device in the pattern gets gate, source and drain."""
    if not isinstance(mapping, dict):
        raise RuleError("terminal map must be a dict of device -> (gate, source, drain)")
    out = {}
    for device, value in mapping.items():
        if isinstance(value, Terminals):
            terminals = value
        elif isinstance(value, dict):
            if set(value) != {"g", "s", "d"}:
                raise RuleError(f"device {device}: terminal map needs exactly g, s, d")
            terminals = Terminals(value["g"], value["s"], value["d"])
        elif isinstance(value, (tuple, list)) and len(value) == 3:
            terminals = Terminals(*value)
        else:
            raise RuleError(f"device {device}: terminals must be (gate, source, drain)")
        for net in (terminals.gate, terminals.source, terminals.drain):
            if not isinstance(net, str) or not NAME.match(net):
                raise RuleError(f"device {device}: bad net name {net!r}")
        out[device] = terminals
    missing = sorted(set(pattern) - set(out))
    if missing:
        raise RuleError(f"terminal map has no entry for {', '.join(missing)}")
    unused = sorted(set(out) - set(pattern))
    if unused:
        raise RuleError(f"terminal map names devices not in the pattern: {', '.join(unused)}")
    return out


def orient(pattern, terminals, quiet=(), inner=True):
    """Flip each finger so that neighbours share a net; return the region nets.

    A diffusion break ends one region list and starts the next, so the result
    holds one more region than fingers for every segment. A net in `quiet`
    is kept off the end regions of every segment; with `inner` false it may
    take an end where no other choice exists.
    """
    return [net for regions in _orient_segments(pattern, terminals, quiet, inner) for net in regions]


def _orient_segments(pattern, terminals, quiet=(), inner=True):
    pattern = parse_pattern(pattern)
    terminals = parse_terminals(terminals, finger_names(pattern))
    parts = segments(pattern)
    chosen = []
    offset = 0
    for k, part in enumerate(parts):
        # Give a segment that mirrors an earlier one the mirrored regions
        mate = len(parts) - 1 - k
        if mate < k and parts[mate] == part[::-1]:
            chosen.append(chosen[mate][::-1])
        else:
            chosen.append(_orient_segment(part, terminals, offset, quiet, inner))
        offset += len(part)
    return chosen


def _orient_segment(part, terminals, offset, quiet=(), inner=True):
    # Walk the segment keeping every reachable net of the region to the right
    states = [{}]
    first = terminals[part[0]]
    for left, right in ((first.source, first.drain), (first.drain, first.source)):
        states[0].setdefault(right, (None, left))
    for index, device in enumerate(part[1:], start=1):
        term = terminals[device]
        step = {}
        for left, right in ((term.source, term.drain), (term.drain, term.source)):
            if left in states[-1]:
                step.setdefault(right, (left, None))
        if not step:
            previous = part[index - 1]
            raise ShortError(
                f"finger {offset + index} ({device}) cannot share diffusion with finger "
                f"{offset + index - 1} ({previous}): nets {sorted(states[-1])} against "
                f"{term.source}/{term.drain} would be shorted; place a diffusion break "
                f"'{BREAK}' between them")
        states.append(step)

    # Take the first consistent choice that keeps every quiet net off the ends
    choices = [_trace(states, right) for right in sorted(states[-1])]
    for regions in choices:
        if not {regions[0], regions[-1]} & set(quiet):
            return regions
    if not inner:
        # Put the quiet net on the left end, nearest the spines that the block runs it to
        left = [regions for regions in choices if regions[0] in quiet]
        return (left or choices)[0]
    net = sorted({choices[0][0], choices[0][-1]} & set(quiet))[0]
    devices = sorted({d for d in part if net in (terminals[d].source, terminals[d].drain)})
    raise RuleError(
        f"quiet net {net} cannot sit on an inner diffusion of {', '.join(devices)}: every "
        f"orientation of fingers {offset} to {offset + len(part) - 1} puts it on an end "
        f"diffusion, and a quiet net must sit on inner diffusions only")


def _trace(states, right):
    """Region nets of the choice that ends on `right`, left to right."""
    regions = [right]
    for index in range(len(states) - 1, 0, -1):
        left, _ = states[index][right]
        regions.append(left)
        right = left
    regions.append(states[0][right][1])
    return regions[::-1]


def with_dummies(pattern, terminals, gate, source, suffix="", quiet=()):
    """Add a tied-off dummy at each end on the net of the end region it shares."""
    pattern = parse_pattern(pattern)
    if not isinstance(terminals, dict):
        raise RuleError("terminal map must be a dict of device -> (gate, source, drain)")
    regions = orient(pattern, {d: t for d, t in terminals.items() if d in finger_names(pattern)}, quiet)
    terminals = dict(terminals)
    left, right = f"DL{suffix}", f"DR{suffix}"
    terminals[left] = (gate, source, regions[0])
    terminals[right] = (gate, source, regions[-1])
    return [left, *pattern, right], terminals


def row(name, kind, pattern, terminals, w, l, body, tap=True, order=(), quiet=(), shield=None, inner=True):
    """Draw fingers of one diffusion row with their buses, gate contacts and tap."""
    return rows(name, kind, [pattern], terminals, w, l, body, tap, order, quiet, shield, inner)


def rows(name, kind, patterns, terminals, w, l, body, tap=True, order=(), quiet=(), shield=None, inner=True):
    """Draw diffusion rows stacked upwards and join their buses by net.

    With `tap`, a tap strip lies below the lowest row's gate buses and above
    every row's source and drain buses, so each row has a tap on both sides.

    A net in `quiet` sits on inner diffusions only, its bus spans its own
    contacts and lies above the other source and drain buses, and metal 1
    of the `shield` net runs the full row between it and every other bus
    or tap strap. With `inner` false a quiet net that cannot sit inside
    the row is drawn on an end diffusion, still with its short, shielded bus.
    """
    if kind not in MODELS:
        raise RuleError(f"device kind must be nfet or pfet, not {kind!r}")
    if isinstance(patterns, str) or not patterns:
        raise RuleError("rows need a list of finger patterns")
    patterns = [parse_pattern(pattern) for pattern in patterns]
    terminals = parse_terminals(terminals, [d for pattern in patterns for d in finger_names(pattern)])
    require(w, R.FET_WIDTH, "finger width")
    require(l, R.POLY_WIDTH, "gate length")
    if not isinstance(body, str) or not NAME.match(body):
        raise RuleError(f"bad body net {body!r}")
    quiet = _check_quiet(quiet, shield, patterns, terminals, body)
    layout = Layout(name)
    horizontal = []
    regions = []
    widths = []
    y = 0
    for index, pattern in enumerate(patterns):
        if index:
            y += _depth(pattern, terminals) + PITCH - BUS
        drawn = _paint_row(layout, y, kind, pattern, terminals, w, l, body, tap, quiet, shield, inner)
        regions.append(drawn["regions"])
        horizontal += drawn["horizontal"]
        widths.append(drawn["width"])
        top = drawn["top"]
        y = top
    width = max(widths)

    # Add the tap below the lowest row's gate buses
    bottom = -R.NWELL_PDIFF.value
    if tap:
        strap = -_depth(patterns[0], terminals) - PITCH
        tap_rect = _paint_tap(layout, kind, width, strap, below=True)
        horizontal.append((body, strap, BUS, None))
        bottom = tap_rect.y0 - R.NWELL_NTAP.value
    nets = _join(layout, horizontal, width, order)

    # Cover p-fingers and their taps with one n-well
    if kind == "pfet":
        well_top = top + (R.NWELL_NTAP.value if tap else R.NWELL_PDIFF.value)
        layout.paint("nwell", Rect(-R.NWELL_PDIFF.value, bottom,
                                   width + R.NWELL_PDIFF.value, well_top))

    # List one netlist line for every finger
    devices = []
    counts = {}
    for device in (d for pattern in patterns for d in finger_names(pattern)):
        term = terminals[device]
        counts[device] = counts.get(device, 0) + 1
        devices.append(
            f"X{device}{counts[device]} {term.drain} {term.gate} {term.source} {body} "
            f"{MODELS[kind]} L={um(l)} W={um(w)}")
    return Row(layout, devices, nets, regions, body)


def _check_quiet(quiet, shield, patterns, terminals, body):
    """Refuse quiet nets that the row cannot end at their own contacts; return them as a tuple."""
    if isinstance(quiet, str):
        raise RuleError("quiet nets must be a list of net names, not one string")
    quiet = tuple(quiet)
    if not quiet:
        return quiet
    if not isinstance(shield, str) or not NAME.match(shield):
        raise RuleError(f"quiet nets {', '.join(quiet)} need a shield net, not {shield!r}")
    devices = [d for pattern in patterns for d in finger_names(pattern)]
    for net in quiet:
        if net in (shield, body):
            raise RuleError(f"quiet net {net} cannot be the row's shield or body net")
        gates = sorted({d for d in devices if terminals[d].gate == net})
        if gates:
            raise RuleError(f"quiet net {net} is the gate of {', '.join(gates)}; a quiet net's bus "
                            "runs on source and drain contacts only")
        holders = [k for k, pattern in enumerate(patterns)
                   if any(net in (terminals[d].source, terminals[d].drain) for d in finger_names(pattern))]
        if len(holders) > 1:
            raise RuleError(f"quiet net {net} lies in {len(holders)} rows; its bus ends at its own "
                            "contacts, so it cannot be joined to another row")
    return quiet


def _gate_geometry():
    """Offsets of a gate track: first bus, mcon and poly contact."""
    # Keep the poly contact off the diffusion and its li pad off the
    # li columns, which reach below the row
    clearance = max(R.PCON_DIFF_SPACE.value + 15, R.PCON_PDIFF_SPACE.value + 15,
                    R.LI_SPACE.value + 2 * R.LI_LICON_END.value - R.DIFF_LICON_END.value)
    mcon_y0 = (BUS - R.MCON.value) // 2
    pc_y0 = mcon_y0 + R.MCON.value
    first = -clearance - pc_y0 - R.LICON.value
    return first, mcon_y0, pc_y0


def _depth(pattern, terminals):
    """Distance from the bottom of a row's lowest gate bus up to its diffusion."""
    first, _, _ = _gate_geometry()
    count = len(dict.fromkeys(terminals[d].gate for d in finger_names(pattern)))
    return -(first - (count - 1) * PITCH)


def region_widths(l):
    """Widths of a shared region between gates and of a row's end region."""
    pad_w = max(l, R.LICON.value + 2 * R.POLY_LICON.value)
    pad_w += (pad_w - l) % 10
    inner = max(2 * R.LICON_GATE_SPACE.value + R.LICON.value,
                R.POLY_SPACE.value + pad_w - l)
    inner = snap_up(inner)
    inner += (inner - R.LICON.value) % 10

    # Widen the region where neighbouring NPC boxes would stand too close
    # for npc.2 and too far apart for Magic to close the gap
    npc = R.LICON.value + 2 * R.NPC_GROW
    while R.NPC_CLOSED < l + inner - npc < R.NPC_SPACE.value:
        inner += 10
    end = snap_up(R.LICON_GATE_SPACE.value + R.LICON.value + R.DIFF_LICON.value)
    end = max(end, R.DIFF_PAST_GATE.value)
    return inner, end


def _paint_row(layout, y, kind, pattern, terminals, w, l, body, tap, quiet=(), shield=None, inner=True):
    """Paint one row with its diffusion at height y; return its buses."""
    parts = _orient_segments(pattern, {d: t for d, t in terminals.items()
                                       if d in finger_names(pattern)}, quiet, inner)
    pdiff = kind == "pfet"
    diff, contact = ("pdiffusion", "pdcontact") if pdiff else ("ndiffusion", "ndcontact")
    inner, end = region_widths(l)

    # Place each segment's gates and contact columns, a break apart
    gates_x = []
    contact_x = []
    regions = []
    x = 0
    for k, (part, nets) in enumerate(zip(segments(pattern), parts)):
        if k:
            x += R.DIFF_SPACE.value
        start = x
        x += end
        placed = []
        for _ in part:
            placed.append(x)
            x += l + inner
        x += end - inner
        layout.paint(diff, Rect(start, y, x, y + w))
        contact_x.append(start + end - R.LICON_GATE_SPACE.value - R.LICON.value)
        contact_x += [gx + l + (inner - R.LICON.value) // 2 for gx in placed[:-1]]
        contact_x.append(placed[-1] + l + R.LICON_GATE_SPACE.value)
        gates_x += placed
        regions += nets
    width = x
    cy0, cy1 = y + R.DIFF_LICON_END.value, y + w - R.DIFF_LICON_END.value

    # Stack source and drain buses above the row, quiet nets on top
    sd_nets = list(dict.fromkeys(regions))
    plain = [net for net in sd_nets if net not in quiet]
    bus_y = {net: y + w + 200 + k * PITCH for k, net in enumerate(plain)}
    first, mcon_y0, pc_y0 = _gate_geometry()
    below = max(bus_y.values()) + BUS if plain else y + first + BUS
    shields = []
    spans = {}
    for net in (net for net in sd_nets if net in quiet):
        low = (below if bus_y else y + w) + 200
        bus_y[net] = max(below + QUIET_SPACE, low + BUS + 200)
        shields.append((low, bus_y[net] - 200 - low))
        below = bus_y[net] + BUS
        spans[net] = _quiet_span([cx for cx, region in zip(contact_x, regions) if region == net])
    for cx, net in zip(contact_x, regions):
        layout.paint(contact, Rect(cx, cy0, cx + R.LICON.value, cy1))
        top = bus_y[net] + (BUS + R.MCON.value) // 2
        layout.paint("locali", Rect(cx, cy0 - R.LI_LICON_END.value, cx + R.LICON.value, top))
        mcon_y = bus_y[net] + (BUS - R.MCON.value) // 2
        layout.paint("viali", Rect(cx, mcon_y, cx + R.MCON.value, mcon_y + R.MCON.value))

    # Stack gate buses below the row, each poly contact above its mcon
    # because Magic replaces a contact painted over another one
    devices = finger_names(pattern)
    gate_nets = list(dict.fromkeys(terminals[d].gate for d in devices))
    gate_y = {net: y + first - k * PITCH for k, net in enumerate(gate_nets)}
    for gx, device in zip(gates_x, devices):
        y0 = gate_y[terminals[device].gate]
        pc_x0 = (2 * gx + l - R.LICON.value) // 2 // R.GRID * R.GRID
        pc = Rect(pc_x0, y0 + pc_y0, pc_x0 + R.LICON.value, y0 + pc_y0 + R.LICON.value)
        pad = Rect(min(gx, pc.x0 - R.POLY_LICON.value), pc.y0 - R.POLY_LICON_END.value,
                   max(gx + l, pc.x1 + R.POLY_LICON.value), pc.y1 + R.POLY_LICON_END.value)
        layout.paint("polysilicon", Rect(gx, pad.y0, gx + l, y + w + R.POLY_ENDCAP.value))
        layout.paint("polysilicon", pad)
        layout.paint("polycont", pc)
        layout.paint("locali", Rect(pc.x0, y0 + mcon_y0, pc.x1, pc.y1 + R.LI_LICON_END.value))
        layout.paint("viali", Rect(pc.x0, y0 + mcon_y0, pc.x1, y0 + mcon_y0 + R.MCON.value))

    # Add the body tap above the buses, shielded from a quiet bus unless it
    # is on the shield net itself
    top_bus = max(bus_y.values())
    horizontal = [(net, bus, BUS, spans.get(net)) for net, bus in bus_y.items()]
    horizontal += [(net, bus, BUS, None) for net, bus in gate_y.items()]
    top = top_bus + BUS
    if tap:
        strap = top_bus + PITCH + R.TAP_LICON_END.value + R.LICON.value - (BUS - R.MCON.value) // 2
        if spans and body != shield:
            strap = max(strap, top + QUIET_SPACE)
            shields.append((top + 200, strap - 400 - top))
        _paint_tap(layout, kind, width, strap, below=False)
        horizontal.append((body, strap, BUS, None))
        top = strap + BUS
    horizontal += [(shield, low, height, None) for low, height in shields]
    return {"regions": regions, "horizontal": horizontal, "width": width, "top": top}


def _quiet_span(contacts):
    """Metal 1 of a quiet bus from its first to its last contact column.

    The bus reaches far enough left of its last contact to hold the via that
    the blocks' wiring puts one via box in from its left end.
    """
    x0 = min(contacts) - R.M1_MCON_END.value
    x1 = max(contacts) + R.MCON.value + R.M1_MCON_END.value
    exit_via = R.VIA1_BOX.value + pad_sizes("metal1", "metal2")["metal1"] // 2
    return min(x0, x1 - exit_via), x1


def _paint_tap(layout, kind, width, strap, below):
    """Paint a contacted tap strip whose mcons sit on the metal 1 strap at `strap`.

    The contact strip lies on the side of the mcons that faces the row.
    Returns the tap diffusion.
    """
    tap_layer, tap_contact = (("nsubstratendiff", "nsubstratencontact") if kind == "pfet"
                              else ("psubstratepdiff", "psubstratepcontact"))
    x0, x1 = R.TAP_LICON_END.value, width - R.TAP_LICON_END.value
    mcon_y = strap + (BUS - R.MCON.value) // 2
    mcons = Rect(x0, mcon_y, x1, mcon_y + R.MCON.value)
    if below:
        strip = Rect(x0, mcons.y1, x1, mcons.y1 + R.LICON.value)
    else:
        strip = Rect(x0, mcons.y0 - R.LICON.value, x1, mcons.y0)
    diffusion = Rect(0, strip.y0 - R.TAP_LICON_END.value, width, strip.y1 + R.TAP_LICON_END.value)
    layout.paint(tap_layer, diffusion)
    layout.paint(tap_contact, strip)
    layout.paint("locali", Rect(x0 - R.LI_LICON_END.value, min(strip.y0, mcons.y0),
                                x1 + R.LI_LICON_END.value, max(strip.y1, mcons.y1)))
    layout.paint("viali", mcons)
    return diffusion


def _join(layout, horizontal, width, order=()):
    """Paint the metal 1 buses and join each net's buses with a metal 2 column.

    Every column spans all buses, so that matched nets see the same
    crossings whatever their bus order. `order` puts the named nets' columns
    first, left to right.
    """
    nets = {}
    by_net = {}
    for net, y, height, _ in horizontal:
        by_net.setdefault(net, []).append((y, height))
    joined = [net for net in by_net if len(by_net[net]) > 1]
    unknown = [net for net in order if net not in joined]
    if unknown:
        raise RuleError(f"join order names nets without a column: {', '.join(unknown)}")
    joined = list(order) + [net for net in joined if net not in order]
    low = min(y for _, y, _, _ in horizontal)
    high = max(y + height for _, y, height, _ in horizontal)
    right = width + 400 + len(joined) * JOIN_PITCH
    for net, y, height, span in horizontal:
        rect = Rect(-100, y, right, y + height) if span is None else Rect(span[0], y, span[1], y + height)
        layout.paint("metal1", rect)
        nets.setdefault(net, []).append(("metal1", rect))
    for k, net in enumerate(joined):
        jx = width + 400 + k * JOIN_PITCH
        column = Rect(jx, low + (BUS - JOIN) // 2 - 30, jx + JOIN, high - (BUS - JOIN) // 2 + 30)
        layout.paint("metal2", column)
        for y, height in sorted(by_net[net]):
            layout.paint("via1", Rect(jx, y + (height - JOIN) // 2, jx + JOIN,
                                      y + (height + JOIN) // 2))
        nets[net].append(("metal2", column))
    return nets


# Latch-up reach

REACH_STEP = 20


def latchup_reach(layout):
    """Refuse a layout with MOS diffusion out of reach of its taps.

    Magic's full rules grow every tap contact by the rule's reach in square
    steps, so the distance is the largest over the diffusion of the least
    Chebyshev distance to a contact of the opposite type. It is sampled on a
    20 nm grid and held 20 nm short of the reach.
    """
    deep = [rect for layer, rect in layout.shapes if layer == "dnwell"]
    for layer, rect in layout.shapes:
        if layer not in ("ndiffusion", "pdiffusion"):
            continue
        if layer == "pdiffusion":
            rule, tap = R.LU_NTAP, "nsubstratencontact"
        elif any(d.contains(rect) for d in deep):
            rule, tap = R.LU_PTAP_DNW, "psubstratepcontact"
        else:
            rule, tap = R.LU_PTAP, "psubstratepcontact"
        contacts = [c for kind, c in layout.shapes if kind == tap]
        worst = _farthest(rect, contacts)
        if worst + REACH_STEP > rule.value:
            where = "no tap contact" if not contacts else f"{worst / 1000:.3f} um from the nearest tap contact"
            raise RuleError(
                f"{layout.name}: {layer} at ({rect.x0 / 1000:.3f}, {rect.y0 / 1000:.3f}) um has a point "
                f"{where}, beyond rule {rule.name} ({rule.what}, {rule.value / 1000:.3f} um "
                f"as Magic grows it); use narrower fingers")


def _farthest(rect, contacts):
    """Largest distance from a point of rect to the nearest contact, on the sampling grid."""
    if not contacts:
        return float("inf")
    xs = np.linspace(rect.x0, rect.x1, max(2, -(-rect.width // REACH_STEP) + 1))
    ys = np.linspace(rect.y0, rect.y1, max(2, -(-rect.height // REACH_STEP) + 1))
    best = np.full((len(xs), len(ys)), np.inf)
    for c in contacts:
        dx = np.maximum(0, np.maximum(c.x0 - xs, xs - c.x1))
        dy = np.maximum(0, np.maximum(c.y0 - ys, ys - c.y1))
        best = np.minimum(best, np.maximum(dx[:, None], dy[None, :]))
    return float(best.max())
