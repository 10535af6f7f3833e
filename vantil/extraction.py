"""The project's extraction: Magic's netlist merged for simulation"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .kit import KitError, kit_path
from .leakage import LeakageError, logical_lines, spice_number, split_element

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MOS_MODELS = (NFET, PFET)
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = re.compile(r"sky130_fd_pr__res_xhigh_po(_\d+p\d+)?")
SIZES = ("ad", "pd", "as", "ps")
NODES = {"mos": 4, "mim": 2, "res": 3}
NEEDED = {"mos": ("w", "l") + SIZES, "mim": ("w", "l"), "res": ("l",)}
OPTIONAL = {"mos": ("m", "mult"), "mim": ("m", "mf"), "res": ("w", "m", "mult")}

# The tech file's area term of metal 4 over metal 3, in the default extraction
# style's own variant. It puts the MiM's top plate plane after both metals, so
# metal 4 over a top plate is counted against the bottom plate as well as the
# device itself.
TECH = ("libs.tech", "magic", "sky130A.tech")
VARIANTS = re.compile(r"^\s*variants\s+(.*)$")
OVERLAP = re.compile(r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+(\S+)\s*$")

HEADER = ("* {cell}: the project's extraction (python -m vantil extraction), written from\n"
          "* Magic's netlist by signoff extract; do not edit\n")


class ExtractionError(ValueError):
    """A netlist that cannot be merged, with the line or device that stops it."""


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict
    line: int
    count: int = 1
    text: str = ""


@dataclass
class Netlist:
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


def mim_area_af_um2(tech=None):
    """The tech file's metal 4 to metal 3 area capacitance in aF/um2."""
    try:
        path = Path(tech) if tech is not None else kit_path(*TECH, what="Magic tech file")
        text = path.read_text()
    except (KitError, OSError) as error:
        raise ExtractionError(f"cannot read the Magic tech file: {error}") from None
    found = []
    default = False
    for line in text.splitlines():
        variants = VARIANTS.match(line)
        if variants:
            default = "()" in variants[1].replace(" ", "").split(",")
        overlap = OVERLAP.match(line)
        if overlap and default:
            found.append(overlap[1])
    if len(found) != 1:
        raise ExtractionError(f"{path}: expected one metal 4 over metal 3 area term in the default variant, found {len(found)}")
    value = float(found[0])
    if not value > 0:
        raise ExtractionError(f"{path}: metal 4 over metal 3 area term is not above zero: {found[0]}")
    return value


def _number(text, what, line):
    try:
        return spice_number(text, what)
    except LeakageError as error:
        raise ExtractionError(f"line {line}: {error}") from None


def read(text):
    """One flat subckt of Magic's extraction: its devices and capacitors."""
    try:
        lines = logical_lines(text)
    except LeakageError as error:
        raise ExtractionError(str(error)) from None
    netlist = None
    ended = False
    for number, line in lines:
        words = line.split()
        head = words[0].lower()

        # Read the one subckt
        if head == ".subckt":
            if netlist is not None or len(words) < 2:
                raise ExtractionError(f"line {number}: expected one .subckt with a name: {line!r}")
            netlist = Netlist(words[1], words[2:])
            continue
        if head == ".ends":
            ended = True
            continue
        if head == ".end":
            continue
        if netlist is None or ended:
            raise ExtractionError(f"line {number}: outside the subckt: {line!r}")
        if head.startswith("."):
            raise ExtractionError(f"line {number}: cannot read directive {words[0]}: {line!r}")
        try:
            positional, params = split_element(line)
        except LeakageError as error:
            raise ExtractionError(f"line {number}: {error}: {line!r}") from None

        # Keep a wiring capacitor's value as written
        if head[0] == "c":
            if len(positional) != 4:
                raise ExtractionError(f"line {number}: a capacitor needs two nodes and a value: {line!r}")
            value = _number(positional[3], f"{positional[0]}'s value", number)
            if value < 0:
                raise ExtractionError(f"line {number}: {positional[0]} is negative: {line!r}")
            netlist.capacitors.append(Element(positional[0], positional[1:3], "", {"value": value}, number,
                                              text=line))
            continue
        # Keep a plain resistor, such as the tie of an untied substrate, as written
        if head[0] == "r":
            if len(positional) != 4 or params:
                raise ExtractionError(f"line {number}: a resistor needs two nodes and a value: {line!r}")
            value = _number(positional[3], f"{positional[0]}'s value", number)
            if value <= 0:
                raise ExtractionError(f"line {number}: {positional[0]} is not above zero: {line!r}")
            netlist.resistors.append(Element(positional[0], positional[1:3], "", {"value": value}, number,
                                             text=line))
            continue
        if head[0] != "x" or len(positional) < 3:
            raise ExtractionError(f"line {number}: cannot read element: {line!r}")

        # Check the device against the models the project draws
        model = positional[-1]
        nodes = positional[1:-1]
        kind = "mos" if model in MOS_MODELS else "mim" if model == MIM else "res" if RESISTOR.fullmatch(model) else None
        if kind is None:
            raise ExtractionError(f"line {number}: {positional[0]} is of unknown model {model}")
        if len(nodes) != NODES[kind]:
            raise ExtractionError(f"line {number}: {positional[0]} ({model}) needs {NODES[kind]} nodes, "
                                  f"has {len(nodes)}")
        missing = [key for key in NEEDED[kind] if key not in params]
        unknown = sorted(set(params) - set(NEEDED[kind]) - set(OPTIONAL[kind]))
        if missing or unknown:
            raise ExtractionError(f"line {number}: {positional[0]} lacks {', '.join(missing) or 'nothing'} "
                                  f"and has unknown {', '.join(unknown) or 'nothing'}")
        values = {key: _number(value, f"{positional[0]}'s {key}", number) for key, value in params.items()}
        if any(values[key] <= 0 for key in ("w", "l") if key in values):
            raise ExtractionError(f"line {number}: {positional[0]} has a w or l that is not above zero")
        count = values.pop("m", 1)
        if count != int(count) or count < 1:
            raise ExtractionError(f"line {number}: {positional[0]} has m={count:g}")
        if values.pop("mult", count) != count or values.pop("mf", count) != count:
            raise ExtractionError(f"line {number}: {positional[0]} has a mult or mf that differs from its m")
        netlist.devices.append(Element(positional[0], nodes, model, values, number, int(count), line))

    if netlist is None:
        raise ExtractionError("the netlist holds no .subckt")
    if not ended:
        raise ExtractionError(f"{netlist.cell}: the subckt has no .ends")
    if not netlist.devices:
        raise ExtractionError(f"{netlist.cell}: the netlist holds no devices")
    return netlist


def _ordered(device):
    """A MOS with drain and source in name order, its diffusion sizes swapped with them."""
    drain, gate, source, body = device.nodes
    params = dict(device.params)
    if source < drain:
        drain, source = source, drain
        params["ad"], params["as"] = device.params["as"], device.params["ad"]
        params["pd"], params["ps"] = device.params["ps"], device.params["pd"]
    return [drain, gate, source, body], params


def merge(netlist):
    """Merge parallel fingers and MiM units, drop shorted devices, keep resistor strips."""
    groups = {}
    kept = []
    dropped = []
    for device in netlist.devices:
        if len(set(device.nodes)) == 1:
            dropped.append(device)
            continue
        if RESISTOR.fullmatch(device.model):
            kept.append(device)
            continue
        if device.model in MOS_MODELS:
            nodes, params = _ordered(device)
        else:
            nodes, params = list(device.nodes), dict(device.params)
        key = (device.model, params["w"], params["l"], *nodes)
        if key not in groups:
            start = {"w": params["w"], "l": params["l"]}
            start.update({size: 0.0 for size in SIZES if size in params})
            groups[key] = Element(device.name, nodes, device.model, start, device.line, 0)
            kept.append(groups[key])
        merged = groups[key]
        merged.count += device.count
        for size in SIZES:
            if size in params:
                merged.params[size] += params[size] * device.count

    # Give each merged instance its share of the total diffusion
    for device in groups.values():
        for size in SIZES:
            if size in device.params:
                device.params[size] /= device.count
    return Netlist(netlist.cell, netlist.ports, kept, list(netlist.capacitors), list(netlist.resistors)), dropped


def remove_mim_area(netlist, area_af_um2):
    """Take each MiM's area term off the capacitance between its own plates."""
    terms = {}
    names = {}
    for device in netlist.devices:
        if device.model != MIM:
            continue
        pair = frozenset(device.nodes)
        terms[pair] = terms.get(pair, 0.0) + area_af_um2 * 1e-18 * device.params["w"] * device.params["l"] * device.count
        names.setdefault(pair, []).append(device.name)
    capacitors = []
    between = {}
    for capacitor in netlist.capacitors:
        pair = frozenset(capacitor.nodes)
        if pair in terms and len(pair) == 2:
            between.setdefault(pair, []).append(capacitor)
        else:
            capacitors.append(capacitor)

    # Join the pair's capacitors and take the term off their total
    removed = {}
    for pair, term in terms.items():
        found = between.get(pair, [])
        total = sum(capacitor.params["value"] for capacitor in found)
        if total < term:
            raise ExtractionError(
                f"{netlist.cell}: MiM {', '.join(names[pair])} between {' and '.join(sorted(pair))} has "
                f"{total * 1e15:.4g} fF between its plates, less than its area term of {term * 1e15:.4g} fF")
        left = total - term
        removed[pair] = term
        if left > 0:
            first = found[0]
            capacitors.append(Element(first.name, first.nodes, "", {"value": left}, first.line))
    return Netlist(netlist.cell, netlist.ports, netlist.devices, capacitors, netlist.resistors), removed


def _value(value):
    return f"{value:.6g}"


def write(netlist):
    """The netlist's text, devices first."""
    lines = [HEADER.format(cell=netlist.cell).rstrip("\n"), f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
    for device in netlist.devices:
        if device.text:
            lines.append(device.text)
            continue
        params = " ".join(f"{key}={_value(value)}" for key, value in device.params.items())
        if device.model in MOS_MODELS:
            params += f" m={device.count} mult={device.count}"
        elif device.model == MIM:
            params += f" m={device.count} mf={device.count}"
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {params}")
    for capacitor in sorted(netlist.capacitors, key=lambda c: c.line):
        lines.append(capacitor.text or f"{capacitor.name} {' '.join(capacitor.nodes)} {capacitor.params['value']:.6g}")
    lines += [resistor.text for resistor in netlist.resistors]
    lines.append(f".ends {netlist.cell}")
    return "\n".join(lines) + "\n"


def extract(text, area_af_um2, wiring=True):
    """Magic's netlist text in, the project's netlist text out, with what was done.

    Without `wiring` the MiMs' area terms stay, for a netlist that carries no
    wiring capacitance, such as the forecast's split schematic.
    """
    netlist = read(text)
    merged, dropped = merge(netlist)
    corrected, removed = remove_mim_area(merged, area_af_um2) if wiring else (merged, {})
    return write(corrected), {"devices": len(netlist.devices), "merged": len(merged.devices),
                              "dropped": [device.name for device in dropped], "removed": removed}


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m vantil extraction",
                                     description="Merge Magic's extracted netlists for simulation.")
    parser.add_argument("source", type=Path, help="folder of Magic's netlists, from signoff extract")
    parser.add_argument("target", type=Path, help="folder for the project's netlists")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--config", type=Path, help="take the cells from this configuration's [library]")
    parser.add_argument("--no-wiring", action="store_true",
                        help="merge a netlist without wiring capacitance, keeping the MiMs as they are")
    args = parser.parse_args(argv)
    try:
        cells = list(args.cells)
        if args.config is not None:
            try:
                cells += tomllib.loads(args.config.read_text())["library"]["cells"]
            except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
                raise ExtractionError(f"cannot read the cells of {args.config}: {error!r}") from None
        if not cells:
            raise ExtractionError("no cells were named")
        area = mim_area_af_um2()
        args.target.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            path = args.source / f"{cell}.spice"
            if not path.is_file():
                raise ExtractionError(f"{path} is missing: run signoff extract first")
            text, done = extract(path.read_text(), area, wiring=not args.no_wiring)
            (args.target / f"{cell}.spice").write_text(text)
            removed = sum(done["removed"].values()) * 1e15
            print(f"{cell}: {done['devices']} devices in, {done['merged']} out, "
                  f"{len(done['dropped'])} shorted dropped, {removed:.3f} fF of MiM area term removed")
    except ExtractionError as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    return 0
