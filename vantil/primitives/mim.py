"""Unit MiM capacitor array."""

from .. import rules as R
from ..magic import Layout, Rect
from ..rules import RuleError, require, um
from .common import GROUP, check_groups, finish

MODEL = "sky130_fd_pr__cap_mim_m3_1"

CAPM_WIDTH = R.Rule("capm.1", 1000, "MiM unit side")
CAPM_M3 = 140          # capm.3, metal 3 around the MiM
CAPM_M3_SPACE = 1340   # capm.11, MiM to unrelated metal 3
CAPM_CC = 80           # capm.4, MiM around its contact

# Array pitch and channel tracks (nm), measured from the capm edges
GAP = CAPM_M3 + CAPM_M3_SPACE + 20   # between unit columns
CHANNEL = 2000         # between unit rows
TAB = 400              # metal 3 and metal 4 tab width
M2_LINE = (200, 540)   # bottom-plate line, from the nearer capm edge
M4_LINE = (400, 800)   # top-plate line, from the nearer capm edge, met4.5b from wide pads
VIA2 = 280
VIA3 = 320
FLAP = 700             # dummy plate extension that holds its via 3
STRAP = 400
STRAP_PITCH = 1500
STRAP_MIN = 700        # met3.6, a strap on one line still has 0.24 um2


def centroid_map(rows, cols, groups):
    """Place group counts point-symmetrically, interleaving the groups."""
    if sum(groups.values()) != rows * cols:
        raise RuleError(f"group counts {groups} do not fill a {rows} x {cols} array")
    odd = [g for g, n in groups.items() if n % 2]
    if len(odd) > (rows * cols) % 2:
        raise RuleError(f"groups {odd} have odd counts and cannot be placed common-centroid "
                        f"in a {rows} x {cols} array")
    # Two equal groups fill a checkerboard where mates share a colour
    names = sorted(groups)
    if (len(names) == 2 and groups[names[0]] == groups[names[1]]
            and (rows + cols) % 2 == 0 and rows * cols % 2 == 0):
        return ["".join(names[(r + c) % 2] for c in range(cols)) for r in range(rows)]

    cells = [(r, c) for r in range(rows) for c in range(cols)]
    pairs = []
    for r, c in cells:
        mate = (rows - 1 - r, cols - 1 - c)
        if (r, c) < mate:
            pairs.append(((r, c), mate))
    pairs.sort(key=lambda p: (abs(2 * p[0][0] - rows + 1) + abs(2 * p[0][1] - cols + 1), p))
    grid = [[None] * cols for _ in range(rows)]
    left = {g: n for g, n in groups.items()}
    if rows * cols % 2:
        centre = odd[0] if odd else max(left, key=lambda g: (left[g], g))
        grid[rows // 2][cols // 2] = centre
        left[centre] -= 1
    turn = 0
    for a, b in pairs:
        while left[names[turn % len(names)]] < 2:
            turn += 1
        group = names[turn % len(names)]
        grid[a[0]][a[1]] = grid[b[0]][b[1]] = group
        left[group] -= 2
        turn += 1
    return ["".join(row) for row in grid]


def check_map(grid):
    """Refuse a group map that is ragged, garbled or not common-centroid."""
    if not isinstance(grid, (list, tuple)) or not grid or not all(isinstance(r, str) for r in grid):
        raise RuleError("group map must be a list of equal strings, one letter per unit")
    cols = len(grid[0])
    if cols == 0 or any(len(r) != cols for r in grid):
        raise RuleError("group map rows differ in length")
    rows = len(grid)
    sums = {}
    for r, line in enumerate(grid):
        for c, group in enumerate(line):
            if not GROUP.match(group):
                raise RuleError(f"group map has bad group name {group!r}")
            total = sums.setdefault(group, [0, 0, 0])
            total[0] += 1
            total[1] += 2 * r - rows + 1
            total[2] += 2 * c - cols + 1
    off = [g for g, (_, y, x) in sums.items() if x or y]
    if off:
        raise RuleError(f"groups {sorted(off)} are not common-centroid in the map")
    return rows, cols, sorted(sums)


def mim_array(name, unit=5000, groups=None, grid=None, dummies=True):
    """Grid of equal MiM units in named groups, each group with its own plates.

    Give either `groups` (name -> unit count, placed for you on a square-ish
    grid) or `grid` (rows of group letters). Ports are NAME_TOP and NAME_BOT
    of every group, then VSS of the dummy ring.
    """
    require(unit, CAPM_WIDTH, "MiM unit side")
    if grid is None:
        check_groups(groups)
        total = sum(groups.values())
        rows = max(r for r in range(1, total + 1) if total % r == 0 and r * r <= total)
        grid = centroid_map(rows, total // rows, groups)
    rows, cols, names = check_map(grid)
    if "D" in names:
        raise RuleError("group D is kept for the dummy ring")
    if len(names) > 2:
        raise RuleError(f"at most two groups fit the routing channels, got {names}")
    full = ([["D"] * (cols + 2)] + [["D", *line, "D"] for line in grid] + [["D"] * (cols + 2)]
            if dummies else [list(line) for line in grid])
    layout = Layout(name)
    pitch_x = unit + GAP
    pitch_y = unit + CHANNEL

    # Place units, row 0 at the bottom
    lines = {}
    devices = []
    count = {}
    for r, line in enumerate(reversed(full)):
        for c, group in enumerate(line):
            x0, y0 = c * pitch_x, r * pitch_y
            capm = Rect(x0, y0, x0 + unit, y0 + unit)
            layout.paint("metal3", capm.grown(CAPM_M3))
            layout.paint("mimcap", capm)
            layout.paint("mimcapcontact", capm.grown(-CAPM_CC))
            layout.paint("metal4", capm)
            count[group] = count.get(group, 0) + 1
            if group == "D":
                devices.append(f"XD{count[group]} VSS VSS {MODEL} W={um(unit)} L={um(unit)}")
                _tie_dummy(layout, capm, r, c, len(full), len(full[0]))
                continue
            devices.append(f"X{group}{count[group]} {group}_TOP {group}_BOT {MODEL} "
                           f"W={um(unit)} L={um(unit)}")
            _tabs(layout, capm, group, names, lines)

    # Join the dummy ring in metal 3
    if dummies:
        _ring(layout, full, unit, pitch_x, pitch_y)

    # Join every line of a net with a metal 3 strap at the right
    # Run every line to the last strap, so that no group's lines are longer
    right = len(full[0]) * pitch_x + GAP
    straps = {}
    drawn = {}
    order = [f"{g}_{end}" for end in ("TOP", "BOT") for g in names]
    end = right + (len(order) - 1) * STRAP_PITCH + STRAP
    for k, net in enumerate(order):
        x = right + k * STRAP_PITCH
        ys = sorted(lines[net])
        low, high = ys[0][0], ys[-1][1]
        short = max(0, STRAP_MIN - (high - low)) // 2 // R.GRID * R.GRID + R.GRID
        if high - low < STRAP_MIN:
            low, high = low - short, high + short
        strap = Rect(x, low, x + STRAP, high)
        layout.paint("metal3", strap)
        straps[net] = strap
        for y0, y1, layer in sorted(lines[net]):
            line = layout.paint(layer, Rect(-GAP, y0, end, y1))
            drawn.setdefault(net, []).append((layer, line))
            cut = VIA3 if layer == "metal4" else VIA2
            mid = (y0 + y1) // 2 // R.GRID * R.GRID
            via = "via3" if layer == "metal4" else "via2"
            layout.paint(via, Rect(x + (STRAP - cut) // 2, mid - cut // 2,
                                   x + (STRAP + cut) // 2, mid - cut // 2 + cut))

    # Offer the plate lines after the straps, bottom first
    reach = {net: [("metal3", rect), *drawn[net]] for net, rect in straps.items()}
    ports = [f"{g}_{end}" for g in names for end in ("TOP", "BOT")]
    if dummies:
        corner = Rect(0, 0, unit, unit).grown(CAPM_M3)
        reach["VSS"] = [("metal3", corner)]
        ports.append("VSS")
    return finish(name, layout, ports, devices, reach)


def _tabs(layout, capm, group, names, lines):
    """Run a unit's plates to the lines of its group in the channels beside it.

    The first group routes its top plate up and its bottom plate down, the
    others the other way, so that the two halves of the routing mirror.
    """
    up_top = names.index(group) % 2 == 0
    cx = (capm.x0 + capm.x1) // 2 // R.GRID * R.GRID - TAB // 2
    top_net, bot_net = f"{group}_TOP", f"{group}_BOT"

    # Top plate: metal 4 tab to a metal 4 line
    if up_top:
        line = (capm.y1 + M4_LINE[0], capm.y1 + M4_LINE[1])
        layout.paint("metal4", Rect(cx, capm.y1, cx + TAB, line[1]))
    else:
        line = (capm.y0 - M4_LINE[1], capm.y0 - M4_LINE[0])
        layout.paint("metal4", Rect(cx, line[0], cx + TAB, capm.y0))
    lines.setdefault(top_net, set()).add((*line, "metal4"))

    # Bottom plate: metal 3 tab to a metal 2 line on the other side
    if up_top:
        line = (capm.y0 - M2_LINE[1], capm.y0 - M2_LINE[0])
    else:
        line = (capm.y1 + M2_LINE[0], capm.y1 + M2_LINE[1])
    mid = (line[0] + line[1]) // 2 // R.GRID * R.GRID
    via = Rect(cx + (TAB - VIA2) // 2, mid - VIA2 // 2, cx + (TAB + VIA2) // 2, mid - VIA2 // 2 + VIA2)
    if up_top:
        layout.paint("metal3", Rect(cx, via.y0 - 25, cx + TAB, capm.y0))
    else:
        layout.paint("metal3", Rect(cx, capm.y1, cx + TAB, via.y1 + 25))
    layout.paint("via2", via)
    lines.setdefault(bot_net, set()).add((*line, "metal2"))


def _tie_dummy(layout, capm, r, c, rows, cols):
    """Short a dummy's plates through a via 3 on a flap outside its MiM."""
    if c == 0:
        flap = Rect(capm.x0 - FLAP, capm.y0, capm.x0, capm.y1)
    elif c == cols - 1:
        flap = Rect(capm.x1, capm.y0, capm.x1 + FLAP, capm.y1)
    elif r == 0:
        flap = Rect(capm.x0, capm.y0 - FLAP, capm.x1, capm.y0)
    else:
        flap = Rect(capm.x0, capm.y1, capm.x1, capm.y1 + FLAP)
    layout.paint("metal3", flap)
    layout.paint("metal4", flap)
    cx = (flap.x0 + flap.x1) // 2 // R.GRID * R.GRID
    cy = (flap.y0 + flap.y1) // 2 // R.GRID * R.GRID
    layout.paint("via3", Rect(cx - VIA3 // 2, cy - VIA3 // 2, cx + VIA3 // 2, cy + VIA3 // 2))


def _ring(layout, full, unit, pitch_x, pitch_y):
    """Bridge neighbouring dummy plates in metal 3."""
    rows, cols = len(full), len(full[0])
    mid = (unit - TAB) // 2 // R.GRID * R.GRID
    for r in range(rows):
        for c in range(cols):
            if not (r in (0, rows - 1) or c in (0, cols - 1)):
                continue
            x0, y0 = c * pitch_x, r * pitch_y
            if c + 1 < cols and r in (0, rows - 1):
                layout.paint("metal3", Rect(x0 + unit, y0 + mid, x0 + pitch_x, y0 + mid + TAB))
            if r + 1 < rows and c in (0, cols - 1):
                layout.paint("metal3", Rect(x0 + mid, y0 + unit, x0 + mid + TAB, y0 + pitch_y))
