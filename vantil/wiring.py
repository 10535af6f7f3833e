"""Block wiring: metal paths and via stacks between placed cells."""

from dataclasses import dataclass, field

from . import rules as R
from .magic import Layout, Rect
from .rules import RuleError, on_grid, require

METALS = ["metal1", "metal2", "metal3", "metal4"]
WIDTH = {"metal1": R.M1_WIDTH, "metal2": R.M2_WIDTH, "metal3": R.M3_WIDTH, "metal4": R.M4_WIDTH}
SPACE = {"metal1": R.M1_SPACE, "metal2": R.M2_SPACE, "metal3": R.M3_SPACE, "metal4": R.M4_SPACE}
WIDE_SPACE = {"metal1": R.M12_WIDE_SPACE, "metal2": R.M12_WIDE_SPACE,
              "metal3": R.M34_WIDE_SPACE, "metal4": R.M34_WIDE_SPACE}
AREA = {"metal1": R.M1_AREA, "metal2": R.M2_AREA, "metal3": R.M3_AREA, "metal4": R.M4_AREA}

# The via between each metal and the next: Magic layer, box, and how far each
# metal must reach past the box (the larger of its all-round and one-way rules,
# drawn all round)
VIAS = {
    "metal1": ("via1", R.VIA1_BOX.value, R.VIA1_END.value, R.VIA1_END.value),
    "metal2": ("via2", R.VIA2_BOX.value, R.M2_VIA2_END.value, R.M3_VIA2.value),
    "metal3": ("via3", R.VIA3_BOX.value, R.M3_VIA3_END.value, R.M4_VIA3.value),
}


def side(area_rule):
    """Side of the smallest square pad that meets a metal's area rule."""
    side = 0
    while side * side < area_rule.value:
        side += R.GRID
    return side


def pad_sizes(bottom, top):
    """Pad side on every metal of a stack from `bottom` to `top`."""
    lo, hi = _span(bottom, top)
    sizes = {}
    for k in range(lo, hi + 1):
        metal = METALS[k]
        need = side(AREA[metal])
        if k < hi:
            _, box, below, _ = VIAS[metal]
            need = max(need, box + 2 * below)
        if k > lo:
            _, box, _, above = VIAS[METALS[k - 1]]
            need = max(need, box + 2 * above)
        # Keep half the pad on the grid
        sizes[metal] = -(-need // (2 * R.GRID)) * 2 * R.GRID
    return sizes


def _span(bottom, top):
    if bottom not in METALS or top not in METALS:
        raise RuleError(f"via stack runs between metals, not {bottom!r} and {top!r}")
    lo, hi = METALS.index(bottom), METALS.index(top)
    if lo >= hi:
        raise RuleError(f"via stack from {bottom} must go up to a higher metal, not {top}")
    return lo, hi


@dataclass
class Wiring:
    """Paths and via stacks of one block, checked against each other and the parts.

    `obstacles` holds (layer, Rect, net) of the placed parts' metal, the net
    None where a shape belongs to no named net. A shape of one net that
    touches, or comes nearer than the layer's spacing rule to, a shape of
    another net or of no net is refused, naming the rule.
    """
    layout: Layout
    obstacles: list = field(default_factory=list)
    shapes: list = field(default_factory=list)

    def add_part(self, shapes, reach, dx=0, dy=0):
        """Take a part's metal as obstacles, moved, each tagged with its net from the part's reach."""
        tagged = {(layer, rect): net for net, found in (reach or {}).items() for layer, rect in found}
        for layer, rect in list(shapes):
            if layer in METALS:
                self.obstacles.append((layer, rect.moved(dx, dy), tagged.get((layer, rect))))

    def path(self, net, layer, points, width=None):
        """Draw a Manhattan path through `points`, square-ended, `width` wide."""
        if layer not in WIDTH:
            raise RuleError(f"wires run on {', '.join(METALS)}, not {layer!r}")
        rule = WIDTH[layer]
        width = rule.value if width is None else width
        require(width, rule, f"{layer} wire width")
        if width % (2 * R.GRID):
            raise RuleError(f"{layer} wire width {width} nm must be a whole number of 10 nm "
                            f"so that its centre line stays on the {R.GRID} nm grid")
        if len(points) < 2:
            raise RuleError("a path needs at least two points")
        half = width // 2
        rects = []
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            for value in (x0, y0, x1, y1):
                on_grid(value, "path point")
            if x0 != x1 and y0 != y1:
                raise RuleError(f"path segment ({x0}, {y0}) to ({x1}, {y1}) is not horizontal "
                                "or vertical (x.3a allows no other angle here)")
            if (x0, y0) == (x1, y1):
                raise RuleError(f"path repeats the point ({x0}, {y0})")
            rect = Rect(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
            rects.append(self._add(net, layer, rect))
        return rects

    def rect(self, net, layer, rect):
        """Draw one metal rectangle of a net, held to the width rule."""
        if layer not in WIDTH:
            raise RuleError(f"wires run on {', '.join(METALS)}, not {layer!r}")
        rule = WIDTH[layer]
        require(min(rect.width, rect.height), rule, f"{layer} width")
        return self._add(net, layer, rect)

    def via(self, net, x, y, bottom, top):
        """Draw a via stack centred on (x, y) from `bottom` up to `top`; return its pads."""
        on_grid(x, "via x")
        on_grid(y, "via y")
        lo, hi = _span(bottom, top)
        sizes = pad_sizes(bottom, top)
        pads = {}
        for k in range(lo, hi + 1):
            metal = METALS[k]
            half = sizes[metal] // 2
            pads[metal] = self._add(net, metal, Rect(x - half, y - half, x + half, y + half))
        for k in range(lo, hi):
            cut, box, _, _ = VIAS[METALS[k]]
            half = box // 2
            self.layout.paint(cut, Rect(x - half, y - half, x - half + box, y - half + box))
        return pads

    def _add(self, net, layer, rect):
        self._check(net, layer, rect)
        self.layout.paint(layer, rect)
        self.shapes.append((layer, rect, net))
        return rect

    def _check(self, net, layer, rect):
        for other_layer, other, other_net in [*self.obstacles, *self.shapes]:
            if other_layer != layer or (other_net == net and net is not None):
                continue
            wide = min(rect.width, rect.height) > R.WIDE or min(other.width, other.height) > R.WIDE
            rule = WIDE_SPACE[layer] if wide else SPACE[layer]
            gap = _gap(rect, other)
            if gap < rule.value:
                what = "a shape of no net" if other_net is None else f"net {other_net}"
                where = "touches" if gap <= 0 else f"is {gap} nm from"
                raise RuleError(
                    f"{layer} of net {net} at ({rect.x0}, {rect.y0}, {rect.x1}, {rect.y1}) {where} "
                    f"{what} at ({other.x0}, {other.y0}, {other.x1}, {other.y1}), below rule "
                    f"{rule.name} ({rule.what}, {rule.value} nm)")

    def nets_near(self, net, layer, distance):
        """Nets whose shapes on `layer` lie within `distance` of the wiring of `net`."""
        own = [rect for lay, rect, n in [*self.obstacles, *self.shapes] if n == net and lay == layer]
        near = set()
        for lay, rect, other in [*self.obstacles, *self.shapes]:
            if lay != layer or other == net:
                continue
            if any(_gap(rect, mine) < distance for mine in own):
                near.add(other)
        return near


def _gap(a, b):
    """Distance between two rectangles, as Magic's spacing rules measure it; 0 or less where they touch."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1)
    dy = max(a.y0 - b.y1, b.y0 - a.y1)
    return max(dx, dy)
