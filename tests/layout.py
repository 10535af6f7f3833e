"""Built cells read back with klayout.db."""

import re
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import klayout.db as kdb

from vantil import netlist
from vantil.cells import CELLS, EDGES

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

# Centroid tolerance (nm), one manufacturing grid step
GRID = 5

LAYERS = {
    "poly": (66, 20), "poly_res": (66, 13), "diff": (65, 20), "tap": (65, 44),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}

# Conductor under a text, by GDS layer. Magic writes port texts on the
# label purpose (5) and their pin shapes on the pin purpose (16).
TEXT_METAL = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
TEXT_PURPOSES = (5, 16)

RAILS = {"VSS", "VDD"}

# Generators that claim common-centroid placement: device kind and claimed axes
CLAIMS = {
    "current_mirror": ("mos", "x"),
    "diff_pair": ("mos", "xy"),
    "dnw_sinks": ("mos", "xy"),
    "sink_pair": ("mos", "xy"),
    "mim_array": ("mim", "xy"),
    "resistor_array": ("resistor", "x"),
}

# Layers that carry a device's own shapes, moved together to shift a device
DEVICE_LAYERS = {"mos": ["poly"], "mim": ["capm"], "resistor": ["poly", "poly_res"]}


class CheckError(Exception):
    """A built file that is missing, unreadable or not what a check needs."""


# Built files

def built(name, kind, build=BUILD):
    """Path of build/KIND/NAME.KIND, which make writes."""
    path = Path(build) / kind / f"{name}.{kind}"
    if not path.is_file():
        raise CheckError(f"{path} is missing: run make first")
    return path


def read_gds(path):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is not readable GDS: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, expected one")
    return layout


def claim(name):
    """(kind, axes) that the cell's generator claims, or None."""
    factory = {**CELLS, **EDGES}[name]
    called = [word for word in factory.__code__.co_names if word in CLAIMS]
    if len(called) > 1:
        raise CheckError(f"{name} calls several claiming generators: {called}")
    return CLAIMS[called[0]] if called else None


def claimed_cells(*generators):
    """Cells of the library whose factory calls one of `generators`."""
    cells = []
    for name, factory in sorted({**CELLS, **EDGES}.items()):
        if set(factory.__code__.co_names) & set(generators):
            cells.append(name)
    return cells


# Netlists

def spice_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    try:
        return netlist.spice_lines(text)
    except ValueError as error:
        raise CheckError(str(error)) from error


def subckt_ports(text, name=None, source="netlist"):
    """Ports of the one .subckt (of cell `name`, if given), in order."""
    headers = [line.split() for line in spice_lines(text) if line.lower().startswith(".subckt")]
    if name is not None:
        headers = [words for words in headers if len(words) > 1 and words[1] == name]
    if len(headers) != 1:
        raise CheckError(f"{source} has {len(headers)} .subckt lines for {name or 'the cell'}, "
                         "expected one")
    ports = [word for word in headers[0][2:] if "=" not in word]
    if not ports:
        raise CheckError(f"{source}: .subckt {headers[0][1]} has no ports")
    return ports


def mos_devices(text, source="netlist"):
    """(instance, drain, gate, source, body) of every MOS instance line."""
    devices = []
    for line in spice_lines(text):
        if line[0] not in "Xx":
            continue
        words = line.split()
        if not any("fet" in word for word in words):
            continue
        if len(words) < 6 or "fet" not in words[5]:
            raise CheckError(f"{source}: cannot read MOS line {line!r}")
        devices.append(tuple(words[:5]))
    if not devices:
        raise CheckError(f"{source} has no MOS instances")
    return devices


# Labels

@dataclass(frozen=True)
class Label:
    text: str
    layer: int
    datatype: int
    x: int
    y: int


def labels(layout):
    """Every text of the top cell, on any layer."""
    top = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            text = shape.text
            found.append(Label(text.string, info.layer, info.datatype, text.x, text.y))
    return found


def label_problems(found, ports):
    """Differences between the texts of a cell and its port list."""
    problems = []
    names = [label.text for label in found]
    for port in dict.fromkeys(ports):
        if ports.count(port) > 1:
            problems.append(f"port {port} is listed {ports.count(port)} times")
        if names.count(port) != 1:
            problems.append(f"port {port} has {names.count(port)} labels")
    for label in found:
        if label.text not in ports:
            problems.append(f"label {label.text} on {label.layer}/{label.datatype} is no port")
        elif label.layer not in TEXT_METAL or label.datatype not in TEXT_PURPOSES:
            problems.append(f"label {label.text} is on {label.layer}/{label.datatype}, "
                            "not a metal or li1 label layer")
    return problems


def mag_ports(text, source="mag file"):
    """Port names of a Magic .mag file in port index order."""
    ports = {}
    label = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] in ("rlabel", "flabel"):
            # rlabel: layer, box, rotation and text; flabel adds sticky, font and offsets
            if len(words) < {"rlabel": 8, "flabel": 14}[words[0]]:
                raise CheckError(f"{source} line {number}: cannot read label line {line!r}")
            label = words[-1]
            continue
        if words[0] == "port":
            if label is None:
                raise CheckError(f"{source} line {number}: port line without a label")
            if len(words) < 2 or not words[1].isdigit():
                raise CheckError(f"{source} line {number}: cannot read port index in {line!r}")
            index = int(words[1])
            if ports.get(index, label) != label:
                raise CheckError(f"{source} line {number}: port {index} is both "
                                 f"{ports[index]} and {label}")
            ports[index] = label
        label = None
    if not ports:
        raise CheckError(f"{source} has no ports")
    return [ports[index] for index in sorted(ports)]


# Connectivity

class Trace:
    """Nets of a flat layout, named by the labels on them.

    Gates are cut out of the diffusion so that source and drain regions are
    nets of their own. A via 3 inside a MiM is the top-plate contact and
    joins capm to metal 4 only, because the bottom plate (metal 3) lies under
    the same via.
    """

    def __init__(self, layout):
        self.layout = layout
        top = layout.top_cell()
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.layers = {name: self.l2n.make_polygon_layer(layout.layer(*spec), name)
                       for name, spec in LAYERS.items()}
        drawn = self.layers
        sd = drawn["diff"] - drawn["poly"]
        contact = drawn["via3"] & drawn["capm"]
        via3 = drawn["via3"] - drawn["capm"]
        self.l2n.register(sd, "sd")
        self.l2n.register(contact, "capm_contact")
        self.l2n.register(via3, "via3_metal")
        self.layers.update(sd=sd, capm_contact=contact, via3_metal=via3)

        # Connect the stack
        stack = [("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li1"),
                 ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                 ("met2", "via2"), ("via2", "met3"), ("met3", "via3_metal"),
                 ("via3_metal", "met4"), ("capm", "capm_contact"), ("capm_contact", "met4"),
                 ("met4", "via4"), ("via4", "met5")]
        for name in {name for pair in stack for name in pair}:
            self.l2n.connect(self.layers[name])
        for lower, upper in stack:
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()
        circuits = list(self.l2n.netlist().each_circuit_top_down())
        self.nets = list(circuits[0].each_net()) if circuits else []
        self._shapes = {}

        # Name nets by their labels
        self.names = {}
        for label in labels(layout):
            metal = TEXT_METAL.get(label.layer)
            if metal is None or label.datatype not in TEXT_PURPOSES:
                raise CheckError(f"label {label.text} is on {label.layer}/{label.datatype}, "
                                 "which is not traced")
            net = self.l2n.probe_net(self.layers[metal], kdb.Point(label.x, label.y))
            if net is None:
                raise CheckError(f"label {label.text} at ({label.x}, {label.y}) is on no {metal}")
            self.names.setdefault(net.cluster_id, set()).add(label.text)

    def flat(self, name):
        index = self.layout.layer(*LAYERS[name])
        return kdb.Region(self.layout.top_cell().begin_shapes_rec(index)).merged()

    def shapes(self, net, layer):
        key = (net.cluster_id, layer)
        if key not in self._shapes:
            self._shapes[key] = self.l2n.shapes_of_net(net, self.layers[layer], True)
        return self._shapes[key]

    def touching(self, layer, region):
        """Label sets of the nets whose `layer` shapes touch `region`."""
        found = []
        for net in self.nets:
            if not self.shapes(net, layer).interacting(region).is_empty():
                found.append(frozenset(self.names.get(net.cluster_id, ())))
        return found

    def net_name(self, layer, region, what):
        """The one label of the one net on `layer` under `region`."""
        nets = self.touching(layer, region)
        if len(nets) != 1:
            raise CheckError(f"{what} touches {len(nets)} nets on {layer}, expected one")
        if len(nets[0]) != 1:
            raise CheckError(f"{what} is on a net labelled {sorted(nets[0]) or 'nothing'}, "
                             "expected one label")
        return next(iter(nets[0]))


def where(polygon):
    box = polygon.bbox()
    return f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f}) um"


# Device groups

def mos_groups(trace, devices):
    """Gate regions of every matched MOS device, named as in the netlist.

    A gate (poly over diffusion) is identified by its gate net and the nets
    of the diffusion regions beside it, and named by the netlist device of
    the same terminals. That separates devices that share a gate net (a
    mirror) by their drains. A device whose gate is tied to its body or its
    source is an off dummy and belongs to no group.
    """
    kinds = {}
    for instance, drain, gate, source, body in devices:
        group = None if gate in (body, source) else re.sub(r"\d+$", "", instance[1:])
        kinds.setdefault((gate, frozenset((drain, source))), set()).add(group)
    for (gate, regions), groups in kinds.items():
        if len(groups) > 1:
            raise CheckError(f"devices {sorted(map(str, groups))} share gate {gate} and "
                             f"diffusion nets {sorted(regions)}, so the layout cannot tell them apart")

    gates = trace.flat("poly") & trace.flat("diff")
    found = {}
    for polygon in gates.each():
        region = kdb.Region(polygon)
        gate = trace.net_name("poly", region, f"gate at {where(polygon)}")
        beside = trace.touching("sd", region)
        if not beside or any(len(names) != 1 for names in beside):
            raise CheckError(f"gate at {where(polygon)} has diffusion nets "
                             f"{[sorted(names) for names in beside]}, expected one label each")
        key = (gate, frozenset(next(iter(names)) for names in beside))
        if key not in kinds:
            raise CheckError(f"gate at {where(polygon)} on {gate} between {sorted(key[1])} "
                             "matches no device of the netlist")
        group = next(iter(kinds[key]))
        if group is not None:
            found.setdefault(group, kdb.Region()).insert(polygon)
    return found, gates


def mim_groups(trace):
    """MiM units by the group of their top plate (A_TOP is group A)."""
    units = trace.flat("capm")
    found = {}
    for polygon in units.each():
        names = trace.touching("capm", kdb.Region(polygon))
        if len(names) != 1:
            raise CheckError(f"MiM unit at {where(polygon)} touches {len(names)} nets")
        tops = {name[:-len("_TOP")] for name in names[0] if name.endswith("_TOP")}
        if names[0] and names[0] <= RAILS:
            continue
        if len(tops) != 1 or len(names[0]) != 1:
            raise CheckError(f"MiM unit at {where(polygon)} has its top plate on "
                             f"{sorted(names[0]) or 'no label'}, expected one GROUP_TOP or a rail")
        found.setdefault(tops.pop(), kdb.Region()).insert(polygon)
    return found, units


def resistor_groups(trace):
    """Resistor bodies by the group of the ports on their string (A_P, A_N are group A).

    Poly conducts through the body here, so every strip of a group's string
    is on one net with both of its ports.
    """
    bodies = trace.flat("poly") & trace.flat("poly_res")
    found = {}
    for polygon in bodies.each():
        names = trace.touching("poly", kdb.Region(polygon))
        if len(names) != 1:
            raise CheckError(f"resistor at {where(polygon)} touches {len(names)} nets")
        if names[0] and names[0] <= RAILS:
            continue
        groups = {re.sub(r"_(P|N)$", "", name) for name in names[0]}
        if len(groups) != 1 or not all(re.search(r"_(P|N)$", name) for name in names[0]):
            raise CheckError(f"resistor at {where(polygon)} is on a net labelled "
                             f"{sorted(names[0]) or 'nothing'}, expected one group's ends or a rail")
        found.setdefault(groups.pop(), kdb.Region()).insert(polygon)
    return found, bodies


# Centroids

def centroid(region):
    """Area centroid (x, y) of a region in database units."""
    area = moment_x = moment_y = 0
    for polygon in region.merged().each():
        contours = [(1, list(polygon.each_point_hull()))]
        contours += [(-1, list(polygon.each_point_hole(n))) for n in range(polygon.holes())]
        for sign, points in contours:
            a = mx = my = 0
            for p, q in zip(points, points[1:] + points[:1]):
                cross = p.x * q.y - q.x * p.y
                a += cross
                mx += (p.x + q.x) * cross
                my += (p.y + q.y) * cross
            if a < 0:
                a, mx, my = -a, -mx, -my
            area += sign * a
            moment_x += sign * mx
            moment_y += sign * my
    if area <= 0:
        raise CheckError("region has no area")
    return moment_x / (3 * area), moment_y / (3 * area)


@dataclass
class Placement:
    groups: dict        # group -> Region of its device shapes
    centre: tuple       # (x, y) of the whole array, dummies included


def placement(layout, kind, spice=None):
    """Matched device groups of a built cell and the centre of its array.

    The centre is that of the bounding box of every device shape, dummies
    included: the diffusion of a MOS array, all MiM units, or all resistor
    bodies.
    """
    trace = Trace(layout)
    if kind == "mos":
        groups, _ = mos_groups(trace, mos_devices(spice))
        array = trace.flat("diff")
    elif kind == "mim":
        groups, array = mim_groups(trace)
    elif kind == "resistor":
        groups, array = resistor_groups(trace)
    else:
        raise CheckError(f"unknown device kind {kind!r}")
    if not groups:
        raise CheckError(f"no matched {kind} devices found")
    box = array.bbox()
    return Placement(groups, ((box.left + box.right) / 2, (box.bottom + box.top) / 2))


def off_centre(placement, axes, tolerance=GRID):
    """Every group off the array centre, and every two groups apart, by more than `tolerance`.

    Groups are also compared with each other because a group on the edge
    of an array without dummies moves the centre with it, which would hide
    half of its offset.
    """
    problems = []
    points = {group: centroid(region) for group, region in sorted(placement.groups.items())}
    for axis in axes:
        k = "xy".index(axis)
        for group, point in points.items():
            offset = point[k] - placement.centre[k]
            if abs(offset) > tolerance:
                problems.append(f"{group} is {offset:+.1f} nm off centre in {axis}")
        for first, second in combinations(points, 2):
            apart = points[first][k] - points[second][k]
            if abs(apart) > tolerance:
                problems.append(f"{first} and {second} are {abs(apart):.1f} nm apart in {axis}")
    return problems


def report(name, placement):
    """Print each group's centroid against the centre."""
    cx, cy = placement.centre
    print(f"{name}: centre ({cx / 1000:.4f}, {cy / 1000:.4f}) um")
    for group, region in sorted(placement.groups.items()):
        x, y = centroid(region)
        print(f"  {group}: {region.count()} shapes, centroid offset "
              f"({x - cx:+.1f}, {y - cy:+.1f}) nm")


def shift(layout, region, layers, dx, dy):
    """Move the top-cell shapes on `layers` that make up the pieces touching `region`.

    A piece is a merged polygon of one layer, so that a finger and the
    pad drawn as a separate shape move together and stay joined.
    """
    top = layout.top_cell()
    moved = 0
    for name in layers:
        shapes = top.shapes(layout.layer(*LAYERS[name]))
        pieces = kdb.Region(shapes).merged().interacting(region)
        for shape in list(shapes.each(kdb.Shapes.SPolygons | kdb.Shapes.SBoxes | kdb.Shapes.SPaths)):
            if not kdb.Region(shape.polygon).interacting(pieces).is_empty():
                shape.transform(kdb.Trans(dx, dy))
                moved += 1
    if not moved:
        raise CheckError(f"no shapes on {layers} touch the region to move")
    return moved


def drop_labels(layout, text=None):
    """Erase the top-cell texts named `text`, or all of them; return how many."""
    top = layout.top_cell()
    erased = 0
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for shape in list(shapes.each(kdb.Shapes.STexts)):
            if text is None or shape.text.string == text:
                shapes.erase(shape)
                erased += 1
    if not erased:
        raise CheckError(f"no label {text} to erase" if text else "no labels to erase")
    return erased
