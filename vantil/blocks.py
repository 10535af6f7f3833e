"""CSA block cells drawn from the device table."""

import re
from dataclasses import dataclass

from . import rules as R
from .devices import BREAK, MODELS, ShortError, orient, row, rows, with_dummies
from .magic import Cell, Layout, Rect
from .primitives import current_mirror, diff_pair, dnw_enclosure, mim_array, resistor_array, sink_pair
from .primitives.common import finish
from .primitives.mim import MODEL as MIM_MODEL
from .primitives.resistor import EXTRACTED_EXTRA, MODEL as RES_MODEL
from .primitives.rings import RING_WIDTH, tap_ring
from .rules import RuleError
from .schematic import PINS as SCHEMATIC_PINS, table
from .wiring import SPACE, Wiring

SUPPLIES = ("VDDA", "VSSA")
KIT = {"nfet": MODELS["nfet"], "pfet": MODELS["pfet"], "mim": MIM_MODEL, "res": RES_MODEL}
PINS = {kind: tuple(pins) for kind, pins in SCHEMATIC_PINS.items()}

# Devices of each block, the generators' dummies with them
BLOCKS = {
    "csa_input": ("M1", "M2", "MXP1", "MXP2", "CF"),
    "csa_tail": ("MT1", "MT2", "MXT1", "MXT2", "MXT3", "MXT4"),
    "csa_fold": ("MN3", "MN4", "MXS1", "MXS2", "R3", "R4", "RX1", "MN5", "MN6", "MXC1", "MXC2", "MK4", "MK5"),
    "csa_load": ("MP3", "MP4", "MXL1", "MP5", "MP6", "MXL2"),
    "csa_bias": ("MB1", "MD1", "MD2", "MD3", "MD4", "MDV", "MB2", "MB6", "MS2", "MS1", "RB", "MK1", "MK2",
                 "MK3", "MB3", "MB4", "MB8", "MS3", "MQBI", "MQCI", "MPD", "MF", "MPL", "MPC", "MPG",
                 "MQBR", "MQCR", "MNFR", "MQB", "MQC", "MNF", "MNFI", "MFC", "MGC", "MNR", "RR", "MNC",
                 "RC", "MPV", "MV", "MG", "CNB", "CPB", "CPC", "CPG", "CNC", "MW3", "MW4", "MW5"),
    "csa_vref": ("CV", "MPR1", "MPR2", "CVM", "MNG", "CNG", "MW6", "MW7", "CNR", "MPRR", "MPI", "RV",
                 "MVC"),
    "csa_reset": ("MROA1", "MROA2", "MRPB1", "MRPB2", "MRA", "MRB", "MRT", "MRNA", "MRNB", "MROB", "MRPA",
                  "MNS", "RS", "MK6"),
    "csa_power_on": ("MW1", "MW2", "MIN", "MIP", "MPT1", "MPT2", "CT"),
}

# Nets that follow VDDA: the supply, the PMOS gate lines and the nodes that
# sit a PMOS source-gate voltage or a drain-source drop below it, read from
# the table's circuit and not from a simulation
FOLLOW_VDDA = frozenset({"VDDA", "pbias", "pcas", "pbr", "pbl", "pcr", "pcg", "pvr", "tm", "pa", "pb",
                         "pg", "rp", "rpb", "vrefc", "ngc", "ncgc", "tmc", "nc", "ne"})

# Supplies that a block's rings carry besides its devices' pins: the input
# pair's p-tap ring, and the n-well rings over the fold's deep n-wells
RINGS = {"csa_input": ("VSSA",), "csa_fold": ("VDDA",)}


@dataclass(frozen=True)
class Device:
    kind: str
    name: str
    pins: dict
    sizes: dict

    def nm(self, key):
        """A size in nanometres."""
        return round(self.sizes[key] * 1000)

    @property
    def count(self):
        return self.sizes.get("MF", self.sizes.get("mult", 1))


def devices(sections=None):
    """The device table by name."""
    return {name: Device(kind, name, pins, sizes) for kind, name, pins, sizes in table(sections)}


# Netlists cut from the table

def block_devices(block, sections=None, blocks=None):
    """The table's devices of one block, in the block's order."""
    blocks = BLOCKS if blocks is None else blocks
    if block not in blocks:
        raise KeyError(f"unknown block {block}; known: {', '.join(blocks)}")
    every = devices(sections)
    missing = [name for name in blocks[block] if name not in every]
    if missing:
        raise RuleError(f"block {block} names devices that the table does not hold: {', '.join(missing)}")
    return [every[name] for name in blocks[block]]


def block_ports(block, sections=None, blocks=None):
    """Nets that a device outside the block also uses, then the supplies that its devices or rings use."""
    inside = block_devices(block, sections, blocks)
    names = {device.name for device in inside}
    outside = {net for device in devices(sections).values() if device.name not in names
               for net in device.pins.values()}
    nets = list(dict.fromkeys(net for device in inside for net in device.pins.values()))
    ports = [net for net in nets if net in outside and net not in SUPPLIES]
    return ports + [net for net in SUPPLIES if net in nets or net in RINGS.get(block, ())]


def block_netlist(block, sections=None, blocks=None):
    """The block's .subckt, one line per table device."""
    ports = block_ports(block, sections, blocks)
    lines = [f".subckt {block} {' '.join(ports)}"]
    for device in block_devices(block, sections, blocks):
        nets = " ".join(device.pins[pin] for pin in PINS[device.kind])
        size = f"W={device.sizes['W']:g} L={device.sizes['L']:g}"
        lines.append(f"X{device.name} {nets} {KIT[device.kind]} {size} m={device.count}")
    lines.append(f".ends {block}")
    return "\n".join(lines) + "\n"


def coverage(blocks=None, sections=None):
    """Devices of the table in no block, and devices in more than one."""
    blocks = BLOCKS if blocks is None else blocks
    seen = {}
    for block, names in blocks.items():
        for name in names:
            seen.setdefault(name, []).append(block)
    every = devices(sections)
    missing = [name for name in every if name not in seen]
    doubled = {name: where for name, where in seen.items() if len(where) > 1}
    return missing, doubled


def check_coverage(blocks=None, sections=None):
    """Refuse a device in no block or in two."""
    missing, doubled = coverage(blocks, sections)
    if doubled:
        raise RuleError("devices in more than one block: " + "; ".join(
            f"{name} in {', '.join(where)}" for name, where in doubled.items()))
    if missing:
        raise RuleError(f"devices in no block: {', '.join(missing)}")


# Parts: generated cells with the block's net names

def renamed(cell, name, nets):
    """A copy of a generated cell under a new name, its ports renamed to block nets."""
    unknown = sorted(set(nets) - {port.name for port in cell.ports} - set(cell.reach or {}))
    if unknown:
        raise RuleError(f"{cell.name} has no net {', '.join(unknown)} to rename")
    layout = Layout(name, shapes=list(cell.layout.shapes), instances=list(cell.layout.instances))

    # Keep one port of each block net; ports that meet in one net stay labels
    seen = set()
    for text, layer, rect, index in sorted(cell.layout.labels, key=lambda label: label[3] or 0):
        text = nets.get(text, text)
        if index is not None:
            if text in seen:
                layout.label(text, layer, rect)
                continue
            seen.add(text)
            layout.port(text, layer, rect)
        else:
            layout.label(text, layer, rect)
    word = re.compile(r"\S+")
    spice = []
    for line in cell.spice.splitlines():
        if line.startswith(".subckt") or line.startswith(".ends"):
            line = line.replace(cell.name, name, 1)
        words = word.findall(line)
        spice.append(" ".join(nets.get(w, w) if k else w for k, w in enumerate(words)))
    reach = {}
    for net, shapes in (cell.reach or {}).items():
        reach.setdefault(nets.get(net, net), []).extend(shapes)
    return Cell(name=name, tcl=layout.tcl(), spice="\n".join(spice) + "\n", ports=layout.ports(),
                bbox=layout.bbox(), layout=layout, reach=reach)


def _mos(device, kind):
    if device.kind != kind:
        raise RuleError(f"{device.name} is a {device.kind}, the block draws it as a {kind}")
    return device.nm("W"), device.nm("L"), device.count


def _same(a, b, what):
    """Refuse a matched pair whose sizes differ."""
    if a.sizes != b.sizes or a.kind != b.kind:
        raise RuleError(f"{a.name} and {b.name} are drawn as one {what}, so their sizes must be equal: "
                        f"{a.sizes} against {b.sizes}")


def _tie(device, **pins):
    """Refuse a device whose table pins differ from the ones a generator gives it."""
    for pin, net in pins.items():
        if device.pins[pin] != net:
            raise RuleError(f"{device.name}: the generator ties {pin} to {net}, the table to {device.pins[pin]}")


def _halves(count, name):
    if count % 2:
        raise RuleError(f"{name}: {count} fingers cannot fill two common-centroid rows")
    return count // 2


def lone_rows(name, device, per_row):
    """One MOS device in rows of at most `per_row` fingers, a dummy at each row end."""
    w, l, count = _mos(device, device.kind)
    pins = device.pins
    n = -(-count // per_row)
    sizes = [count // n + (1 if k < count % n else 0) for k in range(n)]
    terminals = {device.name: (pins["G"], pins["S"], pins["D"])}
    patterns = []
    for k, size in enumerate(sizes):
        pattern, terminals = with_dummies([device.name] * size, terminals, gate=pins["B"],
                                          source=pins["B"], suffix=str(k + 1))
        patterns.append(pattern)
    drawn = rows(name, device.kind, patterns, terminals, w, l, body=pins["B"])
    ports = list(dict.fromkeys([pins["D"], pins["G"], pins["S"], pins["B"]]))
    return finish(name, drawn.layout, ports, drawn.devices, drawn.nets)


def input_pair(block, t):
    """M1 and M2 as the common-centroid pair in their own n-well on the tail."""
    m1, m2 = t["M1"], t["M2"]
    _same(m1, m2, "pair")
    w, l, count = _mos(m1, "pfet")
    tail = m1.pins["S"]
    _tie(m1, B=tail)
    _tie(m2, S=tail, B=tail)
    cell = diff_pair(f"{block}_pair_x", "pfet", fingers=_halves(count, m1.name), w=w, l=l)
    return renamed(cell, f"{block}_pair", {"DA": m1.pins["D"], "DB": m2.pins["D"], "GA": m1.pins["G"],
                                            "GB": m2.pins["G"], "CS": tail})


def feedback_cap(block, t):
    """Cf as MiM units without dummies."""
    cf = t["CF"]
    if cf.kind != "mim" or cf.nm("W") != cf.nm("L"):
        raise RuleError(f"{cf.name}: a MiM unit is square, got {cf.sizes}")
    cell = mim_array(f"{block}_cf_x", unit=cf.nm("W"), groups={"F": cf.count}, dummies=False)
    return renamed(cell, f"{block}_cf", {"F_TOP": cf.pins["c0"], "F_BOT": cf.pins["c1"]})


def sinks(block, t):
    """MN3 and MN4 as the sink pair in deep n-well, sources apart."""
    a, b = t["MN3"], t["MN4"]
    _same(a, b, "sink pair")
    w, l, count = _mos(a, "nfet")
    _tie(b, G=a.pins["G"], B=a.pins["B"])
    cell = sink_pair(f"{block}_sinks_x", fingers=_halves(count, a.name), w=w, l=l)
    return renamed(cell, f"{block}_sinks", {"DA": a.pins["D"], "DB": b.pins["D"], "G": a.pins["G"],
                                             "SA": a.pins["S"], "SB": b.pins["S"],
                                             "VPW": a.pins["B"], "VNW": "VDDA"})


def cascodes(block, t):
    """MN5 and MN6 in deep n-well, A | B B | A over B | A A | B."""
    a, b = t["MN5"], t["MN6"]
    _same(a, b, "cascode pair")
    w, l, count = _mos(a, "nfet")
    _tie(b, B=a.pins["B"])
    half = _halves(count, a.name)
    if half % 2:
        raise RuleError(f"{a.name}: {count} fingers cannot fill A | B B | A rows")
    terminals = {"A": (a.pins["G"], a.pins["S"], a.pins["D"]), "B": (b.pins["G"], b.pins["S"], b.pins["D"])}
    lower = (["A"] * (half // 2) + [BREAK] + ["B"] * half + [BREAK] + ["A"] * (half // 2))
    upper = (["B"] * (half // 2) + [BREAK] + ["A"] * half + [BREAK] + ["B"] * (half // 2))
    lower, terminals = with_dummies(lower, terminals, gate="VPW", source="VPW", suffix="1")
    upper, terminals = with_dummies(upper, terminals, gate="VPW", source="VPW", suffix="2")
    ports = list(dict.fromkeys([a.pins["D"], b.pins["D"], a.pins["G"], a.pins["S"], b.pins["S"]]))
    cell = dnw_enclosure(f"{block}_cascodes_x", [lower, upper], terminals, w, l, ports=ports)
    return renamed(cell, f"{block}_cascodes", {"VPW": a.pins["B"], "VNW": "VDDA"})


def degeneration(block, t):
    """R3 and R4 as interleaved parallel strips."""
    a, b = t["R3"], t["R4"]
    _same(a, b, "resistor array")
    if a.kind != "res":
        raise RuleError(f"{a.name} is no resistor")
    _tie(b, B=a.pins["B"])
    w, l = a.nm("W"), a.nm("L") - EXTRACTED_EXTRA
    cell = resistor_array(f"{block}_res_x", w=w, l=l, groups={"A": a.count, "B": b.count}, series=False)
    return renamed(cell, f"{block}_res", {"A_P": a.pins["P"], "A_N": a.pins["M"], "B_P": b.pins["P"],
                                           "B_N": b.pins["M"], "VSS": a.pins["B"]})


def load_mirror(block, t):
    """MP3 and MP4, the load's mirror, interdigitated."""
    a, b = t["MP3"], t["MP4"]
    _same(a, b, "mirror")
    w, l, count = _mos(a, "pfet")
    rail = a.pins["S"]
    _tie(a, B=rail)
    _tie(b, G=a.pins["G"], S=rail, B=rail)
    cell = current_mirror(f"{block}_mirror_x", "pfet", fingers=count, w=w, l=l, diode=False)
    return renamed(cell, f"{block}_mirror", {"IN": a.pins["D"], "OUT": b.pins["D"], "G": a.pins["G"],
                                              "VDD": rail})


def load_cascodes(block, t):
    """MP5 and MP6, the load's cascodes, A | B B | A A | B B | A with end dummies."""
    a, b = t["MP5"], t["MP6"]
    _same(a, b, "cascode pair")
    w, l, count = _mos(a, "pfet")
    rail = a.pins["B"]
    _tie(b, G=a.pins["G"], B=rail)
    if count % 4:
        raise RuleError(f"{a.name}: {count} fingers cannot fill A | B B | A A | B B | A")
    quarter = count // 4
    pattern = (["A"] * quarter + [BREAK] + ["B"] * (2 * quarter) + [BREAK] + ["A"] * (2 * quarter)
               + [BREAK] + ["B"] * (2 * quarter) + [BREAK] + ["A"] * quarter)
    terminals = {"A": (a.pins["G"], a.pins["S"], a.pins["D"]), "B": (b.pins["G"], b.pins["S"], b.pins["D"])}
    pattern, terminals = with_dummies(pattern, terminals, gate=rail, source=rail)
    name = f"{block}_cascodes"
    drawn = row(name, "pfet", pattern, terminals, w, l, body=rail)
    ports = list(dict.fromkeys([a.pins["D"], b.pins["D"], a.pins["G"], a.pins["S"], b.pins["S"], rail]))
    return finish(name, drawn.layout, ports, drawn.devices, drawn.nets)


def interleave(counts, gates=None):
    """Spread the fingers of devices over one row, in pairs where a count is even.

    Only devices on one gate net are matched, so each gate's devices are
    spread among themselves and the groups follow one another. Two devices
    of one even count take A B B A order; otherwise each device's units are
    placed at even steps along the group.
    """
    if gates is not None:
        groups = {}
        for name in counts:
            groups.setdefault(gates[name], {})[name] = counts[name]
        return [finger for group in groups.values() for finger in interleave(group)]
    names = list(counts)
    if len(names) == 2 and len(set(counts.values())) == 1 and counts[names[0]] % 2 == 0:
        a, b = names
        return [a, b, b, a] * (counts[a] // 2)
    units = []
    for k, name in enumerate(names):
        size = 2 if counts[name] % 2 == 0 else 1
        steps = counts[name] // size
        units += [((i + 0.5) / steps, k, [name] * size) for i in range(steps)]
    return [finger for _, _, unit in sorted(units) for finger in unit]


def with_breaks(fingers, terminals):
    """Put a diffusion break before each finger that cannot share diffusion with the one before."""
    pattern, segment = [], []
    for finger in fingers:
        trial = segment + [finger]
        try:
            orient(trial, {name: terminals[name] for name in trial})
        except ShortError:
            pattern.append(BREAK)
            trial = [finger]
        segment = trial
        pattern.append(finger)
    return pattern


def joined(left, right, terminals):
    """Join two patterns, with a diffusion break only where their ends share no net."""
    if not left:
        return right
    tail = left[len(left) - left[::-1].index(BREAK):] if BREAK in left else left
    head = right[:right.index(BREAK)] if BREAK in right else right
    trial = tail + head
    try:
        orient(trial, {name: terminals[name] for name in trial})
    except ShortError:
        return left + [BREAK] + right
    return left + right


def device_rows(name, group, per_row=None, quiet=(), shield=None, inner=True):
    """MOS devices of one kind, size and body in rows, their fingers interleaved.

    Nets in `quiet` get short buses shielded by metal 1 of `shield`, which
    becomes a port of the part, on inner diffusions unless `inner` is false.
    """
    first = group[0]
    for device in group[1:]:
        if (device.kind, device.sizes["W"], device.sizes["L"], device.pins["B"]) != (
                first.kind, first.sizes["W"], first.sizes["L"], first.pins["B"]):
            raise RuleError(f"{name}: {device.name} differs from {first.name} in kind, size or body, "
                            "so it cannot share its rows")
    w, l, _ = _mos(first, first.kind)
    body = first.pins["B"]
    terminals = {d.name: (d.pins["G"], d.pins["S"], d.pins["D"]) for d in group}
    total = sum(d.count for d in group)
    count = 1 if per_row is None else -(-total // per_row)

    # Share each device's fingers out over the rows, pairs kept whole
    patterns = []
    for k in range(count):
        share = {}
        for d in group:
            size = 2 if d.count % 2 == 0 and d.count >= 2 * count else 1
            units = d.count // size
            mine = units // count + (1 if k < units % count else 0)
            if mine:
                share[d.name] = mine * size
        # Mirror every other row, so that each device's centroid sits mid-row
        gates = {}
        for d in group:
            if d.name in share:
                gates.setdefault(d.pins["G"], {})[d.name] = share[d.name]
        pattern = []
        for counts in (list(gates.values())[::-1] if k % 2 else gates.values()):
            fingers = interleave(counts)
            pattern = joined(pattern, with_breaks(fingers[::-1] if k % 2 else fingers, terminals), terminals)
        patterns.append(pattern)
    drawn = rows(name, first.kind, patterns, terminals, w, l, body=body, quiet=quiet, shield=shield,
                 inner=inner)
    ports = list(dict.fromkeys(d.pins[pin] for d in group for pin in ("D", "G", "S", "B")))
    if quiet and shield not in ports:
        ports.append(shield)
    return finish(name, drawn.layout, ports, drawn.devices, drawn.nets)


def lone_resistor(name, device):
    """A resistor as parallel strips without dummies."""
    if device.kind != "res":
        raise RuleError(f"{device.name} is no resistor")
    cell = resistor_array(f"{name}_x", w=device.nm("W"), l=device.nm("L") - EXTRACTED_EXTRA,
                          groups={"R": device.count}, series=False, dummies=False)

    # Take the ring's other sides as VSS too, so that wires may land anywhere on it
    tagged = {rect for shapes in cell.reach.values() for _, rect in shapes}
    ring = [rect for layer, rect in cell.layout.shapes if layer == "metal1" and rect not in tagged]
    cell.reach["VSS"] = cell.reach["VSS"] + [("metal1", rect) for rect in ring]

    # Tie a terminal on the body to the ring's right side
    right = max(ring, key=lambda rect: rect.x1)
    for terminal, pin in (("R_P", "P"), ("R_N", "M")):
        if device.pins[pin] == device.pins["B"]:
            for _, bar in list(cell.reach[terminal]):
                tie = cell.layout.paint("metal1", Rect(bar.x0, bar.y0, right.x1, bar.y1))
                cell.reach[terminal].append(("metal1", tie))
    return renamed(cell, name, {"R_P": device.pins["P"], "R_N": device.pins["M"], "VSS": device.pins["B"]})


def lone_mim(name, device):
    """A MiM as an array of square units without dummies."""
    if device.kind != "mim" or device.nm("W") != device.nm("L"):
        raise RuleError(f"{device.name}: a MiM unit is square, got {device.sizes}")
    cell = mim_array(f"{name}_x", unit=device.nm("W"), groups={"C": device.count}, dummies=False)
    return renamed(cell, name, {"C_TOP": device.pins["c0"], "C_BOT": device.pins["c1"]})


def stacked_part(block, key, names, t, per_row=None):
    """One part of a stacked block: a MOS group in rows, a resistor or a MiM."""
    group = [t[name] for name in names]
    name = f"{block}_{key}"
    if group[0].kind == "res" and len(group) == 1:
        return lone_resistor(name, group[0])
    if group[0].kind == "mim" and len(group) == 1:
        return lone_mim(name, group[0])
    quiet = QUIET.get(block, {}).get(key, ())
    return device_rows(name, group, per_row, quiet=quiet, shield=SHIELD if quiet else None,
                       inner=(block, key) not in QUIET_AT_END)


# Parts of the stacked blocks, bottom first: key, devices, fingers per row.
# The sensitive parts come first, nearest the ports that leave at the bottom
STACKS = {
    "csa_bias": [
        ("nb", ("MB1", "MD1", "MD2", "MD3", "MD4", "MDV"), 8),
        ("mb2", ("MB2",), 8),
        ("n41", ("MB6", "MS2"), None),
        ("ms1", ("MS1",), None),
        ("rb", ("RB",), None),
        ("clamps", ("MK1", "MK2", "MK3"), None),
        ("mb34", ("MB3", "MB4"), None),
        ("mb8", ("MB8",), None),
        ("long", ("MS3", "MQBI", "MQCI"), None),
        ("p51", ("MPD", "MF"), None),
        ("mpl", ("MPL",), None),
        ("mpc", ("MPC",), None),
        ("mpg", ("MPG",), None),
        ("mqr", ("MQBR", "MQCR", "MNFR"), None),
        ("mq", ("MQB", "MQC", "MNF"), None),
        ("mnfi", ("MNFI",), None),
        ("casc", ("MFC", "MGC"), None),
        ("mnr", ("MNR",), None),
        ("rr", ("RR",), None),
        ("mnc", ("MNC",), None),
        ("rc", ("RC",), None),
        ("pvr", ("MPV", "MV", "MG"), 6),
        ("cnb", ("CNB",), None),
        ("cpb", ("CPB",), None),
        ("cpc", ("CPC",), None),
        ("cpg", ("CPG",), None),
        ("cnc", ("CNC",), None),
        ("mw", ("MW3", "MW4", "MW5"), None),
    ],
    "csa_vref": [
        ("cv", ("CV",), None),
        ("mpr", ("MPR1", "MPR2"), None),
        ("cvm", ("CVM",), None),
        ("mng", ("MNG",), None),
        ("cng", ("CNG",), None),
        ("mw", ("MW6", "MW7"), None),
        ("cnr", ("CNR",), None),
        ("mprr", ("MPRR",), None),
        ("mpi", ("MPI",), None),
        ("rv", ("RV",), None),
        ("mvc", ("MVC",), None),
    ],
    "csa_reset": [
        ("mroa1", ("MROA1",), None),
        ("mrpb1", ("MRPB1",), None),
        ("mroa2", ("MROA2",), None),
        ("mrpb2", ("MRPB2",), None),
        ("mrab", ("MRA", "MRB"), None),
        ("mrt", ("MRT",), None),
        ("mrn", ("MRNA", "MRNB", "MROB"), None),
        ("mrpa", ("MRPA",), None),
        ("mns", ("MNS",), None),
        ("rs", ("RS",), None),
        ("clamp", ("MK6",), None),
    ],
    "csa_power_on": [
        ("mw", ("MW1", "MW2"), None),
        ("min", ("MIN",), None),
        ("mip", ("MIP",), None),
        ("mpt", ("MPT1", "MPT2"), None),
        ("ct", ("CT",), None),
    ],
}

# Parts whose rows keep these nets on inner diffusions with short buses,
# shielded by VSSA from the nets that follow VDDA
SHIELD = "VSSA"
QUIET = {
    "csa_reset": {"mroa1": ("IN",), "mrpb1": ("IN",)},
    "csa_vref": {"mpr": ("vref_f",)},
}

# Quiet parts drawn with the net on the left end diffusion. MPR1 is one finger
# of minimum width. MROA1 and MRPB1 stay one finger each, because two fingers
# of 0.6 um moved the reset's creep at tt, 27 C from -0.27 % to +0.62 %
QUIET_AT_END = {("csa_vref", "mpr"), ("csa_reset", "mroa1"), ("csa_reset", "mrpb1")}

# Columns of a stack where one would stand too tall
COLUMNS = {"csa_bias": 3}

# Parts that hold IN or the filtered VREF, and the nets whose ports leave at
# the bottom edge beside them
SENSITIVE = {
    "csa_vref": (("cv", "mpr"), ("vref_f",)),
    "csa_reset": (("mroa1", "mrpb1"), ("IN",)),
    "csa_power_on": (("mw",), ("IN", "vref_f")),
}


def _stack_maker(key, names, per_row):
    return lambda block, t: stacked_part(block, key, names, t, per_row)


PARTS = {
    "csa_input": {"pair": input_pair, "cf": feedback_cap},
    "csa_tail": {"mt1": lambda block, t: lone_rows(f"{block}_mt1", t["MT1"], 19),
                 "mt2": lambda block, t: lone_rows(f"{block}_mt2", t["MT2"], 28)},
    "csa_fold": {"sinks": sinks, "res": degeneration, "cascodes": cascodes,
                 "clamps": lambda block, t: device_rows(f"{block}_clamps", [t["MK4"], t["MK5"]])},
    "csa_load": {"mirror": load_mirror, "cascodes": load_cascodes},
    **{block: {key: _stack_maker(key, names, per_row) for key, names, per_row in stack}
       for block, stack in STACKS.items()},
}


def parts(block, sections=None):
    """The generated cells of one block, by part."""
    t = {device.name: device for device in block_devices(block, sections)}
    return {part: make(block, t) for part, make in PARTS[block].items()}


# Assembly: parts placed as instances, wired on metal 3 spines

EDGE_MARGIN = 2000     # from the parts to the block's edge, where the ports end
SPINE_PITCH = 1000     # between neighbouring metal 3 spines
SPINE_START = 1000     # first spine, from a part's origin
RING_CLEARANCE = 600   # from a part to the ring drawn round it, past difftap.11
MIM_CLEARANCE = 1500   # from a MiM part to its neighbours
WELL_GAP = 2000        # between parts' wells, past nwell.2a
DNW_GAP = 6000         # between deep n-well parts, past dnwell.3 with their n-well rings


class Assembly:
    """A block cell under construction: placed parts, its own shapes and wiring."""

    def __init__(self, name, sections=None):
        self.name = name
        self.sections = sections
        self.layout = Layout(name)
        self.wiring = Wiring(self.layout)
        self.placed = {}
        self.ports = []
        self.edge = None
        self.sensitive = ()

    def place(self, key, cell, x, y):
        """Place a part with its origin at (x, y); its metal becomes the wiring's obstacles."""
        self.layout.instance(cell.name, x, y)
        self.placed[key] = (cell, x, y)
        self.wiring.add_part(cell.layout.shapes, cell.reach, x, y)

    def reach(self, key, net, layer="metal1"):
        """The placed part's shapes of a net on a layer, bottom first."""
        cell, x, y = self.placed[key]
        shapes = [rect.moved(x, y) for lay, rect in (cell.reach or {}).get(net, []) if lay == layer]
        if not shapes:
            raise RuleError(f"{self.name}: part {key} has no {layer} of net {net}")
        return sorted(shapes, key=lambda rect: (rect.y0, rect.x0))

    def own(self, net, layer, rect):
        """A shape drawn in the block itself, such as a ring side, that wires may land on."""
        self.wiring.obstacles.append((layer, rect, net))

    def outline(self):
        """The parts and the block's own shapes, without the port wires."""
        box = None
        for cell, x, y in self.placed.values():
            moved = cell.bbox.moved(x, y)
            box = moved if box is None else box.union(moved)
        for _, rect in self.layout.shapes:
            box = rect if box is None else box.union(rect)
        return box

    def spine(self, net, x, taps, port=None):
        """Join taps of a net with a metal 3 spine at x and run it to the top or bottom edge.

        `taps` holds (y, layer) points on the net's metal; each gets a via
        stack up to metal 3. With `port` "top" or "bottom", the spine runs on
        to that edge, and its end is labelled as the block's port.
        """
        ys = []
        pads = []
        for y, layer in sorted(taps):
            if layer != "metal3":
                pads.append(self.wiring.via(net, x, y, layer, "metal3"))
            ys.append(y)

        # Fill the notch between pads too close for the spacing rule; the
        # wiring's own check compares nets, not the pieces of one net
        for low, high in zip(pads, pads[1:]):
            for layer in set(low) & set(high):
                if 0 < high[layer].y0 - low[layer].y1 < SPACE[layer].value:
                    self.wiring.rect(net, layer, low[layer].union(high[layer]))
        half = R.M3_WIDTH.value // 2
        if port is not None:
            # Fix the edge at the first port, once every part is placed
            if self.edge is None:
                self.edge = self.outline().grown(EDGE_MARGIN)
            if port not in ("top", "bottom"):
                raise RuleError(f"{self.name}: a spine's port goes to the top or bottom edge, not {port!r}")
            end = self.edge.y1 - half if port == "top" else self.edge.y0 + half
            ys.append(end)
        if len(set(ys)) > 1:
            self.wiring.path(net, "metal3", [(x, min(ys)), (x, max(ys))])
        if port is not None:
            y = end
            self.ports.append((net, "metal3", Rect(x - half, y - half, x + half, y + half)))

    def cell(self):
        """Label the ports in the netlist's order and return the block cell."""
        sections = self.sections
        order = block_ports(self.name, sections)
        drawn = {net for net, _, _ in self.ports}
        missing = [net for net in order if net not in drawn]
        extra = sorted(drawn - set(order))
        if missing or extra:
            raise RuleError(f"{self.name}: ports drawn {sorted(drawn)} differ from the netlist's {order}")
        for net in order:
            layer, rect = next((layer, rect) for n, layer, rect in self.ports if n == net)
            self.layout.port(net, layer, rect)
        box = self.outline()
        return Cell(name=self.name, tcl=self.layout.tcl(), spice=block_netlist(self.name, sections),
                    ports=self.layout.ports(), bbox=box, layout=self.layout,
                    reach={net: [(layer, rect)] for net, layer, rect in self.ports},
                    subcells=[cell for cell, _, _ in self.placed.values()])

    def above(self, key, cell, below, gap):
        """Place a part `gap` above another placed part, origins aligned in x."""
        under, x, y = self.placed[below]
        self.place(key, cell, x, y + under.bbox.y1 + gap - cell.bbox.y0)

    def bus(self, key, net):
        """A via point on the lowest metal 1 bus of a net in a placed part."""
        return (_mid(self.reach(key, net)[0]), "metal1")


def _mid(rect):
    """Centre line of a bus, on the grid."""
    return (rect.y0 + rect.y1) // 2 // R.GRID * R.GRID


def _begin(block, sections):
    """A block's parts, its devices by name, and its assembly."""
    devices_by_name = {device.name: device for device in block_devices(block, sections)}
    return parts(block, sections), devices_by_name, Assembly(block, sections)


def draw_input(sections=None):
    """csa_input: the pair in a p-tap ring on VSSA, Cf beside it on the left."""
    block = "csa_input"
    cells, t, a = _begin(block, sections)
    pair, cf = cells["pair"], cells["cf"]
    m1, m2, top, bottom = t["M1"].pins, t["M2"].pins, t["CF"].pins["c0"], t["CF"].pins["c1"]
    if bottom != m1["G"]:
        raise RuleError(f"{block}: Cf's bottom plate is drawn on M1's gate, but the table puts it on {bottom}")
    a.place("pair", pair, 0, 0)

    # Ring the pair with a p-tap on VSSA
    inner = pair.bbox.grown(RING_CLEARANCE)
    sides = tap_ring(a.layout, inner, RING_WIDTH.value, kind="p")
    for side in sides:
        a.own("VSSA", "metal1", side)
    ring = inner.grown(RING_WIDTH.value)

    # Put Cf left of the ring, its straps facing the pair, level with the ring's foot
    a.place("cf", cf, ring.x0 - MIM_CLEARANCE - cf.bbox.x1, ring.y0 - cf.bbox.y0)

    # Give each net a spine over the pair, IN nearest Cf
    x = SPINE_START
    a.spine(m1["G"], x, [(_mid(a.reach("pair", m1["G"])[0]), "metal1")], port="bottom")
    strap = a.reach("cf", bottom, "metal3")[0]
    _jog(a, bottom, strap, ring.y0 - SPINE_PITCH, x)
    for net, port in ((m2["G"], "bottom"), (m1["S"], "top"), (m1["D"], "top"), (m2["D"], "top")):
        x += SPINE_PITCH
        a.spine(net, x, [(_mid(a.reach("pair", net)[0]), "metal1")], port=port)
    x += SPINE_PITCH
    a.spine("VSSA", x, [(_mid(sides[0]), "metal1")], port="top")

    # Bring OUT up from Cf's top strap
    strap = a.reach("cf", top, "metal3")[0]
    a.spine(top, _centre(strap), [(strap.y1 - R.M3_WIDTH.value, "metal3")], port="top")
    return a


def _centre(rect):
    """Centre of a rectangle in x, on the grid."""
    return (rect.x0 + rect.x1) // 2 // R.GRID * R.GRID


def _jog(a, net, strap, y, x):
    """Run metal 3 from a vertical strap's foot down to y and across to a spine at x."""
    cx = _centre(strap)
    a.wiring.path(net, "metal3", [(cx, strap.y0 + R.M3_WIDTH.value), (cx, y), (x, y)])


def draw_tail(sections=None):
    """csa_tail: MT1's rows with MT2's rows above, joined on tm."""
    block = "csa_tail"
    cells, t, a = _begin(block, sections)
    mt1, mt2 = t["MT1"].pins, t["MT2"].pins
    if mt1["D"] != mt2["S"]:
        raise RuleError(f"{block}: MT2's source must be MT1's drain")
    a.place("mt1", cells["mt1"], 0, 0)
    a.above("mt2", cells["mt2"], "mt1", WELL_GAP)
    x = SPINE_START
    a.spine(mt1["D"], x, [a.bus("mt1", mt1["D"]), a.bus("mt2", mt2["S"])])
    for key, net in (("mt1", mt1["G"]), ("mt2", mt2["G"]), ("mt2", mt2["D"])):
        x += SPINE_PITCH
        a.spine(net, x, [a.bus(key, net)], port="top")
    a.spine(mt1["B"], x + SPINE_PITCH, [a.bus("mt1", mt1["B"]), a.bus("mt2", mt2["B"])], port="top")
    return a


def draw_load(sections=None):
    """csa_load: the mirror MP3, MP4 with the cascodes MP5, MP6 above."""
    block = "csa_load"
    cells, t, a = _begin(block, sections)
    p3, p4, p5, p6 = (t[name].pins for name in ("MP3", "MP4", "MP5", "MP6"))
    if (p3["D"], p4["D"]) != (p5["S"], p6["S"]):
        raise RuleError(f"{block}: the cascodes' sources must be the mirror's drains")
    a.place("mirror", cells["mirror"], 0, 0)
    a.above("cascodes", cells["cascodes"], "mirror", WELL_GAP)
    x = SPINE_START
    for net in (p3["D"], p4["D"]):
        a.spine(net, x, [a.bus("mirror", net), a.bus("cascodes", net)])
        x += SPINE_PITCH
    a.spine(p3["G"], x, [a.bus("mirror", p3["G"]), a.bus("cascodes", p3["G"])], port="top")
    for net in (p5["D"], p5["G"]):
        x += SPINE_PITCH
        a.spine(net, x, [a.bus("cascodes", net)], port="top")
    a.spine(p3["S"], x + SPINE_PITCH, [a.bus("mirror", p3["S"]), a.bus("cascodes", p3["S"])], port="top")
    return a


def draw_fold(sections=None):
    """csa_fold: R3 and R4 at the foot, the sinks above them, the cascodes on top."""
    block = "csa_fold"
    cells, t, a = _begin(block, sections)
    n3, n4, n5, n6 = (t[name].pins for name in ("MN3", "MN4", "MN5", "MN6"))
    r3, r4 = t["R3"].pins, t["R4"].pins
    if (n3["S"], n4["S"]) != (r3["P"], r4["P"]) or (n3["D"], n4["D"]) != (n5["S"], n6["S"]):
        raise RuleError(f"{block}: the sinks' sources must be R3 and R4, their drains the cascodes' sources")
    a.place("res", cells["res"], 0, 0)
    a.above("sinks", cells["sinks"], "res", WELL_GAP)
    a.above("cascodes", cells["cascodes"], "sinks", DNW_GAP)

    # Hang the clamps on sa and sb below the degeneration
    clamps = cells["clamps"]
    a.place("clamps", clamps, 0, cells["res"].bbox.y0 - WELL_GAP - clamps.bbox.y1)

    # Tie the n-well rings over both deep n-wells to VDDA, then join the
    # sinks to the cascodes and the degeneration to the sinks' sources, where
    # the resistors' tracks reach
    x = SPINE_START
    a.spine("VDDA", x, [_reach_out(a, "clamps", "VDDA", x), a.bus("sinks", "VDDA"),
                        a.bus("cascodes", "VDDA")], port="top")
    for net in (n3["D"], n4["D"]):
        x += SPINE_PITCH
        a.spine(net, x, [a.bus("sinks", net), a.bus("cascodes", net)], port="top")
    x += SPINE_PITCH
    a.spine(n3["G"], x, [a.bus("sinks", n3["G"])], port="top")
    for net in (r3["P"], r4["P"]):
        x += SPINE_PITCH
        a.spine(net, x, [_reach_out(a, "clamps", net, x), a.bus("res", net), a.bus("sinks", net)],
                port="top" if net in block_ports(block, sections) else None)
    x += SPINE_PITCH
    ties = [(_mid(rect), "metal1") for rect in a.reach("res", "VSSA")]
    a.spine("VSSA", x, ties + [a.bus("sinks", "VSSA"), a.bus("cascodes", "VSSA")], port="top")
    for net in (n5["G"], n5["D"], n6["D"]):
        x += SPINE_PITCH
        a.spine(net, x, [a.bus("cascodes", net)], port="top")
    return a


def _reach_out(a, key, net, x):
    """Run a part's lowest metal 1 bus of a net on to a spine at x; return the via point."""
    bus = a.reach(key, net)[0]
    y = _mid(bus)
    end = x + R.VIA1_BOX.value
    if bus.x1 < end:
        a.wiring.path(net, "metal1", [(bus.x1 - bus.height // 2 // R.GRID * R.GRID, y), (end, y)],
                      width=bus.height)
    return (y, "metal1")


# Stacked blocks: parts in one column, each net on a metal 3 spine in a
# channel left of them, reached by a metal 2 run from the part

STACK_GAP = 2000       # between parts, past nwell.2a and the MiM's spacing
CHANNEL_GAP = 3000     # from the parts' left edge to the nearest spine
RUN = 200              # metal 2 width of a run to a spine
TRACK_PITCH = 1000     # between the metal 2 tracks that join a net's columns


def _exit(a, key, net):
    """Where a part's net leaves for its spine: (layer, x, y) on its lowest metal 1, else on a MiM's plates.

    A MiM's top plate leaves from its metal 3 strap, level with its lowest
    metal 4 line, so that no metal 4 lies outside the MiM part.
    """
    cell, x, y = a.placed[key]
    found = {}
    for layer, rect in cell.reach[net]:
        found.setdefault(layer, []).append(rect.moved(x, y))
    low = {layer: min(rects, key=lambda rect: (rect.y0, rect.x0)) for layer, rects in found.items()}
    for layer in ("metal1", "metal2"):
        if layer in low:
            return layer, low[layer].x0 + R.VIA1_BOX.value, _mid(low[layer])
    if "metal4" in low and "metal3" in found:
        return "metal3", _centre(found["metal3"][0]), _mid(low["metal4"])
    raise RuleError(f"{a.name}: part {key} has no metal 1, metal 2 or MiM strap of net {net} to leave from")


def _columns(block, cells, order):
    """Split the stack into columns of about equal height, in order."""
    count = COLUMNS.get(block, 1)
    heights = [cells[key].bbox.height + STACK_GAP for key in order]
    total = sum(heights)
    columns, run = [[]], 0
    for key, height in zip(order, heights):
        if columns[-1] and len(columns) < count and run + height / 2 > total * len(columns) / count:
            columns.append([])
        columns[-1].append(key)
        run += height
    return columns


def draw_stack(block, sections=None):
    """A block of stacked parts, each column's nets on spines in a channel on its left.

    Nets that more than one column uses meet on metal 2 tracks above the
    columns; a port runs up from its first column's spine.
    """
    cells, t, a = _begin(block, sections)
    sensitive, bottom = SENSITIVE.get(block, ((), ()))
    order = [key for key, _, _ in STACKS[block]]
    columns = _columns(block, cells, order)
    ports = block_ports(block, sections)
    users = {}
    for key in order:
        for port in cells[key].ports:
            users.setdefault(port.name, []).append(key)

    # Give a spine in a column's channel to every net of the column that is a
    # port or that another part uses, the bottom ports nearest the parts
    spines = []
    left = 0
    for column in columns:
        nets = list(dict.fromkeys(port.name for key in column for port in cells[key].ports))
        wired = [net for net in nets if net in ports or len(users[net]) > 1]
        wired = [net for net in wired if net in bottom] + [net for net in wired if net not in bottom]
        if spines:
            left += CHANNEL_GAP + (len(wired) - 1) * SPINE_PITCH + STACK_GAP
        spines.append({net: left - CHANNEL_GAP - k * SPINE_PITCH for k, net in enumerate(wired)})

        # Stack the column's parts upwards, left edges aligned
        y = 0
        for key in column:
            cell = cells[key]
            if y:
                y += STACK_GAP
            a.place(key, cell, left - cell.bbox.x0, y - cell.bbox.y0)
            y += cell.bbox.height
        left = max(cells[key].bbox.moved(*a.placed[key][1:]).x1 for key in column)

    # Run each part's net left to its column's spine on metal 2
    taps = {}
    for column, spine_x in zip(columns, spines):
        for key in column:
            for net in (port.name for port in cells[key].ports if port.name in spine_x):
                layer, start, y = _exit(a, key, net)
                if layer == "metal1":
                    a.wiring.via(net, start, y, "metal1", "metal2")
                elif layer == "metal3":
                    a.wiring.via(net, start, y, "metal2", "metal3")
                a.wiring.path(net, "metal2", [(start, y), (spine_x[net], y)], width=RUN)
                taps.setdefault((net, spine_x[net]), []).append((y, "metal2"))

    # Join a net's spines in several columns on its own track above them
    top = max(cell.bbox.moved(x, y).y1 for cell, x, y in a.placed.values())
    shared = [net for net in users if sum(net in spine_x for spine_x in spines) > 1]
    for k, net in enumerate(shared):
        y = top + STACK_GAP + k * TRACK_PITCH
        xs = [spine_x[net] for spine_x in spines if net in spine_x]
        a.wiring.path(net, "metal2", [(min(xs), y), (max(xs), y)], width=RUN)
        for x in xs:
            taps[(net, x)].append((y, "metal2"))

    # Draw the spines, each port on its first column's spine
    for spine_x in spines:
        for net, x in spine_x.items():
            first = next(index for index, other in enumerate(spines) if net in other)
            port = None
            if net in ports and spine_x is spines[first]:
                port = "bottom" if net in bottom else "top"
            a.spine(net, x, taps[(net, x)], port=port)
    a.sensitive = tuple(sensitive)
    return a


DRAW = {"csa_input": draw_input, "csa_tail": draw_tail, "csa_fold": draw_fold, "csa_load": draw_load,
        **{block: (lambda sections=None, block=block: draw_stack(block, sections)) for block in STACKS}}


def assembled(name, sections=None):
    """One block's parts, shapes and wiring, before its ports are labelled."""
    if name not in DRAW:
        raise KeyError(f"unknown block {name}; known: {', '.join(DRAW)}")
    return DRAW[name](sections)


def build_block(name, sections=None):
    """Draw one block; its parts are in the cell's subcells."""
    return assembled(name, sections).cell()
