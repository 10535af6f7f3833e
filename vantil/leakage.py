"""Junction leakage on high-impedance nodes"""

import argparse
import ast
import csv
import io
import math
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

from .kit import KitError, kit_path
from .sizing.tables import TableError, run_ngspice

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MOS_MODELS = (NFET, PFET)
PASSIVE = re.compile(r"sky130_fd_pr__(res_xhigh_po\w*|cap_mim_m3_1)", re.I)
NETS = ("vref_f", "vm", "rt", "IN")
CORNER = "tt"
TEMPERATURE_C = 85.0

# Parallel noise for the CR-RC shaper of the noise budget
CHARGE = 1.602176634e-19
TAU_S = 1e-6
ENC_BUDGET_E = 34.0

# Series resistance of the VREF filter, about 6 Gohm by hand in the VREF paragraph
# of the Design section of the guide "Charge-sensitive amplifier"
VREF_FILTER_OHM = 6e9

ROOT = Path(__file__).resolve().parent.parent

# Floor margin rows of the CSA's specification
SPEC_CONFIG = ROOT / "signoff" / "csa.toml"
MARGIN_COLUMNS = ("row", "where", "value", "unit", "netlist")
FLOOR_ROW = "floor_margin_mv"

# Read the schematic's rows only. signoff run writes no others for csa.toml, and
# a figure of another netlist would need its own limit.
FLOOR_NETLIST = "schematic"

# Constants as ngspice's BSIM4 takes them, so that the hand figure repeats its own
KBOQ = 8.617087e-5
CELSIUS_TO_KELVIN = 273.15
NOMINAL_C = 27.0

DECK = ROOT / "benches" / "junction_leak.sp"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"

# The hand figure repeats BSIM4's own diode equations, so the two agree within
# rounding once gmin's share is taken off. The window is held to 10 %, much
# tighter than a factor of 2, because a perimeter that still counts the gate
# edge reads about 1.3 times high on a 0.42 um finger and must be caught too.
RATIO_WINDOW = (0.9, 1.1)

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)")
GEOMETRY = ("ad", "as", "pd", "ps", "w", "l")
COUNTS = ("nf", "m", "mult")
TUNNELLING = ("jtss", "jtsd", "jtssws", "jtsswd", "jtsswgs", "jtsswgd")


class LeakageError(ValueError):
    """A netlist, kit model or ngspice run that the leakage figures cannot use."""


class Miss(LeakageError):
    """A figure outside its limit."""


@dataclass(frozen=True)
class Junction:
    device: str
    pin: str
    net: str
    model: str
    body: str
    area_um2: float
    perimeter_um: float
    w_um: float
    l_um: float
    fingers: float = 1.0
    count: float = 1.0
    line: int = 0
    cell: str = ""


@dataclass(frozen=True)
class Diode:
    """Junction parameters of one model bin, on the source or the drain side."""
    model: str
    card: str
    area_density: float
    sidewall_density: float
    gate_edge_density: float
    emission: float
    temperature_exponent: float
    tnom_k: float
    gate_edge_m: float
    permod: int


@dataclass(frozen=True)
class Leak:
    junction: Junction
    card: str
    into_node_a: float


# SPICE text

def spice_number(text, what):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise LeakageError(f"{what} is not a number: {text!r}")
    value = float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise LeakageError(f"{what} is not finite: {text!r}")
    return value


def logical_lines(text, where="netlist"):
    """(first line number, text) with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise LeakageError(f"{where} line {number}: continuation with no line before it: {stripped!r}")
            if lines[-1][1].split()[0].lower() == ".end":
                raise LeakageError(f"{where} line {number}: continuation of .end: {stripped!r}")
            lines[-1][1] += " " + stripped[1:].strip()
        else:
            lines.append([number, stripped])
    return [(number, line) for number, line in lines]


def split_element(line):
    """Positional words and key=value parameters of an element line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional, params = [], {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            key = key.lower()
            if not key or not value or "=" in value:
                raise LeakageError(f"garbled parameter {word!r}")
            if key in params:
                raise LeakageError(f"parameter {key} is given twice")
            params[key] = value
        elif params:
            raise LeakageError(f"word {word!r} follows the parameters")
        else:
            positional.append(word)
    return positional, params


# Netlist

def netlist_scale(lines):
    """Metres per unit of w and l: the netlist's own .option scale, or the kit's 1 um."""
    scale = 1e-6
    for number, line in lines:
        words = line.split()
        if words[0].lower() in (".option", ".options"):
            _, params = split_element(" ".join(words[1:]))
            if "scale" in params:
                scale = spice_number(params["scale"], f"line {number}: scale")
                if scale <= 0:
                    raise LeakageError(f"line {number}: scale must be above zero")
    return scale


def read_netlist(text, nets, cell=""):
    """The junctions on nets, every net named on a line, and the subckt ports."""
    wanted = {net.lower() for net in nets}
    if not wanted:
        raise LeakageError("no nets were asked for")
    lines = logical_lines(text)
    if not lines:
        raise LeakageError("the netlist is empty")
    scale = netlist_scale(lines)
    length, area = scale / 1e-6, (scale / 1e-6) ** 2
    subckts = {line.split()[1].lower() for _, line in lines
               if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}

    found, seen, ports, elements = [], set(), set(), 0
    for number, line in lines:
        words = line.split()
        head = words[0].lower()

        # Read directives for their ports only
        if head.startswith("."):
            if head == ".subckt":
                if len(words) < 2:
                    raise LeakageError(f"line {number}: .subckt without a name: {line!r}")
                names = [word.lower() for word in words[2:] if "=" not in word]
                seen.update(names)
                ports.update(names)
            elif head not in (".ends", ".end", ".option", ".options"):
                raise LeakageError(f"line {number}: cannot read directive {words[0]}: {line!r}")
            continue

        try:
            positional, params = split_element(line)
        except LeakageError as error:
            raise LeakageError(f"line {number}: {error}: {line!r}") from None
        elements += 1

        # Skip capacitors, resistors and the kit's passives
        if head[0] in "cr":
            if len(positional) < 3:
                raise LeakageError(f"line {number}: a two-terminal element needs two nodes: {line!r}")
            seen.update(word.lower() for word in positional[1:3])
            continue
        if head[0] not in "xm" or len(positional) < 3:
            raise LeakageError(f"line {number}: cannot read element: {line!r}")
        model = positional[-1]
        nodes = positional[1:-1]
        seen.update(node.lower() for node in nodes)
        if PASSIVE.fullmatch(model):
            continue
        if model.lower() in subckts:
            raise LeakageError(f"line {number}: {positional[0]} instantiates {model} of this file; "
                               "only flat netlists can be read")
        if model not in MOS_MODELS:
            raise LeakageError(f"line {number}: unknown model {model}: {line!r}")
        if len(nodes) != 4:
            raise LeakageError(f"line {number}: a MOS needs 4 nodes (D G S B), {positional[0]} has {len(nodes)}")

        # Read the MOS geometry
        missing = [key for key in GEOMETRY if key not in params]
        if missing:
            raise LeakageError(f"line {number}: {positional[0]} lacks {', '.join(missing)}: {line!r}")
        values = {key: spice_number(params[key], f"line {number}: {key}") for key in GEOMETRY}
        counts = {key: spice_number(params[key], f"line {number}: {key}") for key in COUNTS if key in params}
        if values["w"] <= 0 or values["l"] <= 0 or any(values[key] < 0 for key in ("ad", "as", "pd", "ps")):
            raise LeakageError(f"line {number}: {positional[0]} has a negative size or a zero w or l")
        if any(value <= 0 for value in counts.values()):
            raise LeakageError(f"line {number}: {positional[0]} has a count that is not above zero")
        count = counts.get("m", 1.0)

        # Refuse a mult that differs from m. The kit's subckt passes mult to its
        # mismatch term only, so the current would follow m alone.
        if "mult" in counts and counts["mult"] != count:
            raise LeakageError(f"line {number}: {positional[0]} has mult={counts['mult']:g} but m={count:g}")

        drain, _, source, body = nodes
        for pin, net, area_key, perimeter_key in (("D", drain, "ad", "pd"), ("S", source, "as", "ps")):
            if net.lower() in wanted:
                found.append(Junction(positional[0], pin, net, model, body,
                                      values[area_key] * area, values[perimeter_key] * length,
                                      values["w"] * length, values["l"] * length,
                                      counts.get("nf", 1.0), count, number, cell))

    if not elements:
        raise LeakageError("the netlist holds no devices")
    return found, seen, ports


def refuse_absent(nets, seen, where="the netlist"):
    absent = [net for net in nets if net.lower() not in seen]
    if absent:
        raise LeakageError(f"{'net' if len(absent) == 1 else 'nets'} {', '.join(absent)} "
                           f"{'is' if len(absent) == 1 else 'are'} on no line of {where}")


def junctions(text, nets):
    """Every MOS drain and source of the netlist that lies on one of nets."""
    found, seen, _ = read_netlist(text, nets)
    refuse_absent(nets, seen)
    return found


def block_junctions(netlists, nets):
    """The junctions on nets over several block netlists, given as (cell, text) pairs.

    A net is summed by name over the blocks, so a net that lies in more than one
    of them must be a port of each. An internal net of the same name would be
    another node.
    """
    if not netlists:
        raise LeakageError("no netlist was given")
    cells = [cell for cell, _ in netlists]
    if len(set(cells)) != len(cells):
        raise LeakageError(f"a netlist is given twice among {', '.join(cells)}")
    found, seen, holders = [], set(), {}
    for cell, text in netlists:
        try:
            more, named, ports = read_netlist(text, nets, cell)
        except LeakageError as error:
            raise LeakageError(f"{cell}: {error}") from None
        found += more
        seen |= named
        for net in nets:
            if net.lower() in named:
                holders.setdefault(net, []).append((cell, net.lower() in ports))
    refuse_absent(nets, seen, "any netlist")

    # Refuse a net that is internal to one of the blocks that share it
    for net, cells_of_net in holders.items():
        internal = [cell for cell, is_port in cells_of_net if not is_port]
        if len(cells_of_net) > 1 and internal:
            raise LeakageError(f"net {net} lies in {', '.join(cell for cell, _ in cells_of_net)} "
                               f"but is no port of {', '.join(internal)}, so it cannot be summed")
    return found


# Kit models

def evaluate(expression, params, depth=0):
    """A kit parameter expression at its nominal value, with the Monte Carlo draws at their mean."""
    if depth > 30:
        raise LeakageError(f"kit parameters refer to each other in a loop at {expression!r}")
    text = expression.replace("{", "(").replace("}", ")").replace("'", "").replace("^", "**").lower()
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise LeakageError(f"cannot read kit expression {expression!r}") from None
    functions = {"exp": math.exp, "sqrt": math.sqrt, "log": math.log, "ln": math.log, "abs": abs,
                 "min": min, "max": max, "pow": math.pow, "agauss": lambda mean, *_: mean,
                 "gauss": lambda mean, *_: mean}

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in params:
                raise LeakageError(f"kit expression {expression!r} uses unknown parameter {node.id}")
            return evaluate(params[node.id], params, depth + 1)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp):
            operations = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                          ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
                          ast.Pow: lambda a, b: a ** b}
            if type(node.op) in operations:
                return operations[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in functions:
            return float(functions[node.func.id](*[value(argument) for argument in node.args]))
        raise LeakageError(f"cannot evaluate kit expression {expression!r}")
    return value(tree)


def assignments(text):
    """name -> expression pairs of a .param or .model body."""
    depth, starts = 0, []
    for index, character in enumerate(text):
        if character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        elif depth == 0:
            match = ASSIGNMENT.match(text, index)
            if match and (index == 0 or not (text[index - 1].isalnum() or text[index - 1] == "_")):
                starts.append(match)
    pairs = {}
    for k, match in enumerate(starts):
        end = starts[k + 1].start() if k + 1 < len(starts) else len(text)
        pairs[match[1].lower()] = text[match.end():end].strip()
    return pairs


def library_files(path, section, seen=None):
    """The .param lines and included files of a section of the kit's model library."""
    seen = seen if seen is not None else set()
    text = path.read_text(errors="replace")
    match = re.search(rf"^\.lib\s+{re.escape(section)}[ \t]*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if not match:
        raise LeakageError(f"{path} has no section {section}")
    params, files = [], []
    for _, line in logical_lines(match[1], str(path)):
        words = [word.strip("\"'") for word in line.split()]
        head = words[0].lower()
        if head == ".param":
            params.append(line[len(words[0]):])
        elif head in (".include", ".inc") and len(words) > 1:
            files.append(path.parent / words[1])
        elif head == ".lib" and len(words) > 2 and (words[1], words[2]) not in seen:
            seen.add((words[1], words[2]))
            more_params, more_files = library_files(path.parent / words[1], words[2], seen)
            params += more_params
            files += more_files
    return params, files


@lru_cache(maxsize=4)
def kit_models(corner=CORNER):
    """Parameters, MOS subckts and model cards of the kit's library at a corner.

    Only the files that the section includes are read, not the files that they
    include in turn, because the continuous FET models sit in a file that the
    section names itself.
    """
    library = kit_path("libs.tech", "combined", "sky130.lib.spice", what="kit model library")
    section_params, files = library_files(library, corner)
    params, subckts, cards = {}, {}, {}
    for text in section_params:
        params.update(assignments(text))
    for path in files:
        if not path.is_file():
            raise LeakageError(f"the kit's {corner} section includes {path}, which is missing")
        inside = None
        for number, line in logical_lines(path.read_text(errors="replace"), str(path)):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt" and len(words) > 1:
                inside = words[1]
                subckts.setdefault(inside, [])
            elif head == ".ends":
                inside = None
            elif head == ".param" and inside is None:
                params.update(assignments(line[len(words[0]):]))
            elif head == ".model" and len(words) > 2:
                cards[words[1].lower()] = " ".join(words[3:])
            elif inside is not None and head.startswith("m"):
                subckts[inside].append(words)
    return params, subckts, cards


@lru_cache(maxsize=256)
def card_parameters(text):
    return assignments(text)


def base_model(model, subckts):
    """The BSIM4 card family behind one of the kit's MOS subckts."""
    if model not in subckts:
        raise LeakageError(f"the kit's {CORNER} library defines no subckt {model}")
    inner = [words for words in subckts[model] if len(words) > 5]
    if len(inner) != 1:
        raise LeakageError(f"the kit's {model} holds {len(inner)} MOS lines, not one")
    return inner[0][5].lower()


def in_range(value, low, high, closed):
    at_low = math.isclose(value, low, rel_tol=1e-9)
    at_high = math.isclose(value, high, rel_tol=1e-9)
    if closed:
        return at_low or at_high or low < value < high
    return (at_low or value > low) and value < high and not at_high


def diode(model, w_um, l_um, fingers=1.0, pin="D", corner=CORNER):
    """The junction parameters of the bin that ngspice takes for this device."""
    params, subckts, cards = kit_models(corner)
    base = base_model(model, subckts)
    family = {name: card_parameters(cards[name]) for name in cards
              if re.fullmatch(rf"{re.escape(base)}\.\d+", name)}
    if not family:
        raise LeakageError(f"the kit has no model cards {base}.N for {model}")

    # Take the bin as ngspice does: half-open ranges first, closed ranges only if none fits
    length, width = l_um * 1e-6, w_um * 1e-6 / fingers
    chosen = None
    for closed in (False, True):
        for name, card in family.items():
            limits = [evaluate(card[key], params) for key in ("lmin", "lmax", "wmin", "wmax")]
            if in_range(length, *limits[:2], closed) and in_range(width, *limits[2:], closed):
                chosen = name, card
                break
        if chosen:
            break
    if not chosen:
        raise LeakageError(f"no bin of {base} holds w={w_um:g} um per finger, l={l_um:g} um")
    name, card = chosen

    def get(key, default=None):
        if key in card:
            return evaluate(card[key], params)
        if default is None:
            raise LeakageError(f"{name} has no {key}")
        return default

    # Refuse cards whose junction current this hand model does not cover
    if get("level", 0.0) not in (14.0, 54.0):
        raise LeakageError(f"{name} is not a BSIM4 card")
    if get("mtrlmod", 0.0) != 0:
        raise LeakageError(f"{name} sets mtrlmod, which changes the band gap's temperature law")
    if any(get(key, 0.0) != 0 for key in TUNNELLING):
        raise LeakageError(f"{name} has trap-assisted tunnelling currents, which are not counted")
    permod = int(get("permod", 1.0))
    if permod not in (0, 1):
        raise LeakageError(f"{name} has permod={permod}")

    # Fill the defaults as BSIM4 does, the drain side from the source side
    jss, jsws, jswgs = get("jss", 1e-4), get("jsws", 0.0), get("jswgs", 0.0)
    njs, xtis = get("njs", 1.0), get("xtis", 3.0)
    if pin == "D":
        jss, jsws, jswgs = get("jsd", jss), get("jswd", jsws), get("jswgd", jswgs)
        njs, xtis = get("njd", njs), get("xtid", xtis)
    wint = get("wint", 0.0)
    dwc = get("dwc", wint)
    dwj = get("dwj", dwc)

    # Find the width of the gate edge, BSIM4's weffCJ
    new_l = length + get("xl", 0.0)
    new_w = width + get("xw", 0.0)
    along_l, along_w = new_l ** get("wln", 1.0), new_w ** get("wwn", 1.0)
    dwj += get("wlc", 0.0) / along_l + get("wwc", 0.0) / along_w + get("wwlc", 0.0) / (along_l * along_w)
    gate_edge = new_w - 2 * dwj
    if gate_edge <= 0:
        raise LeakageError(f"{name} leaves no junction width at w={w_um:g} um")
    return Diode(model, name, jss, jsws, jswgs, njs, xtis, get("tnom", NOMINAL_C) + CELSIUS_TO_KELVIN,
                 gate_edge, permod)


# Junction current

def temperature_factor(parameters, temp_c):
    """BSIM4's rise of the saturation current densities from tnom to temp_c."""
    temp_k = temp_c + CELSIUS_TO_KELVIN
    if temp_k <= 0:
        raise LeakageError(f"temperature {temp_c} C is below absolute zero")
    tnom = parameters.tnom_k
    band_gap_nominal = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108.0)
    band_gap = 1.16 - 7.02e-4 * temp_k ** 2 / (temp_k + 1108.0)
    exponent = band_gap_nominal / (KBOQ * tnom) - band_gap / (KBOQ * temp_k)
    exponent += parameters.temperature_exponent * math.log(temp_k / tnom)
    return math.exp(exponent / parameters.emission)


def saturation_current(junction, temp_c=TEMPERATURE_C, corner=CORNER):
    """Reverse saturation current of one junction in amperes, times its count."""
    parameters = diode(junction.model, junction.w_um, junction.l_um, junction.fingers, junction.pin, corner)
    area = junction.area_um2 * 1e-12
    perimeter = junction.perimeter_um * 1e-6
    if parameters.permod == 1 and perimeter > 0:
        perimeter -= parameters.gate_edge_m * junction.fingers

    # Clamp a perimeter shorter than the gate edge to zero, as BSIM4 4.7 does. The
    # kit's version 4.5 would keep it negative.
    perimeter = max(perimeter, 0.0)

    # A junction with no area and no perimeter is the other half of a shared diffusion.
    # BSIM4 4.5 would give it 1e-14 A, which is a simulator artefact and is not counted.
    if area <= 0 and perimeter <= 0:
        return 0.0, parameters.card
    density = (area * parameters.area_density + perimeter * parameters.sidewall_density
               + parameters.gate_edge_m * junction.fingers * parameters.gate_edge_density)
    return junction.count * density * temperature_factor(parameters, temp_c), parameters.card


def leak(junction, temp_c=TEMPERATURE_C, corner=CORNER):
    """The junction's current into its node, with both sides reverse biased.

    An n+ diffusion leaks into the p-substrate, so it draws current out of a node
    above VSSA. A p+ diffusion in an n-well on VDDA pushes current into the node.
    A diffusion on its own body net has no bias and carries nothing.
    """
    current, card = saturation_current(junction, temp_c, corner)
    if junction.body.lower() == junction.net.lower():
        current = 0.0
    sign = -1.0 if junction.model == NFET else 1.0
    return Leak(junction, card, sign * current)


def node_totals(leaks):
    """net -> (signed current into the node, sum of magnitudes) in amperes."""
    totals = {}
    for item in leaks:
        signed, magnitude = totals.get(item.junction.net, (0.0, 0.0))
        totals[item.junction.net] = (signed + item.into_node_a, magnitude + abs(item.into_node_a))
    return totals


def largest_leak(leaks):
    """The junction with the largest current, the first in the netlist on a tie."""
    if not leaks:
        raise LeakageError("there is no junction to choose from")
    return max(leaks, key=lambda item: (abs(item.into_node_a), -item.junction.line))


# Figures for the CSA

def parallel_enc_e(current_a, tau_s=TAU_S):
    """ENC in electrons of a shot-noise current on IN, ENC^2 = (e^2/8) 2 q I tau / q^2."""
    if not (isinstance(current_a, (int, float)) and math.isfinite(current_a)) or current_a < 0:
        raise LeakageError(f"shot-noise current must be a sum of magnitudes, not {current_a!r}")
    if not tau_s > 0:
        raise LeakageError(f"shaping time must be above zero, not {tau_s!r}")
    return math.sqrt(math.e ** 2 / 8 * 2 * CHARGE * current_a * tau_s) / CHARGE


def check_enc_budget(enc_e, budget_e=ENC_BUDGET_E):
    """Refuse an ENC above the budget of the reset and switches; return the margin."""
    if not (isinstance(enc_e, (int, float)) and math.isfinite(enc_e)) or enc_e < 0:
        raise LeakageError(f"ENC must be a number of electrons, not {enc_e!r}")
    if enc_e > budget_e:
        raise Miss(f"parallel ENC {enc_e:.2f} e- is above the budget of {budget_e:g} e-")
    return budget_e - enc_e


def vref_shift_v(current_into_a, resistance_ohm=VREF_FILTER_OHM):
    """Shift of the filtered VREF for a net current into vref_f through the filter resistance."""
    if not (isinstance(resistance_ohm, (int, float)) and resistance_ohm > 0 and math.isfinite(resistance_ohm)):
        raise LeakageError(f"filter resistance must be above zero, not {resistance_ohm!r}")
    if not (isinstance(current_into_a, (int, float)) and math.isfinite(current_into_a)):
        raise LeakageError(f"current into vref_f is not a number: {current_into_a!r}")
    return current_into_a * resistance_ohm


def check_vref_shift(shift_v, margin_mv):
    """Refuse a VREF shift whose magnitude is not below the margin; return what is left in mV."""
    if not (isinstance(shift_v, (int, float)) and math.isfinite(shift_v)):
        raise LeakageError(f"VREF shift is not a number: {shift_v!r}")
    if not (isinstance(margin_mv, (int, float)) and math.isfinite(margin_mv)):
        raise LeakageError(f"floor margin is not a number: {margin_mv!r}")
    shift_mv = abs(shift_v) * 1e3
    if not shift_mv < margin_mv:
        raise Miss(f"VREF shift {shift_mv:.4f} mV is not below the {margin_mv:.4f} mV "
                   "that the floor margin leaves")
    return margin_mv - shift_mv


# Floor margin

def where_temperature(where):
    """The temperature in C of a where field such as "ss temp=85"."""
    words = where.split()
    if not words or "=" in words[0]:
        raise LeakageError(f"where {where!r} does not begin with a corner")
    settings = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value or key in settings:
            raise LeakageError(f"cannot read where {where!r}")
        settings[key] = value
    if "temp" not in settings:
        raise LeakageError(f"where {where!r} gives no temperature")
    return spice_number(settings["temp"], f"temperature of {where!r}")


def floor_margins(text, temp_c=TEMPERATURE_C, source="values.csv"):
    """(value in mV, where) of the schematic's floor_margin_mv rows at temp_c, in file order."""
    try:
        rows = list(csv.reader(io.StringIO(text), strict=True))
    except csv.Error as error:
        raise LeakageError(f"{source}: {error}") from None
    if not rows:
        raise LeakageError(f"{source} is empty")
    if tuple(rows[0]) != MARGIN_COLUMNS:
        raise LeakageError(f"{source} line 1: columns are {','.join(rows[0])}, not {','.join(MARGIN_COLUMNS)}")

    found = []
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(MARGIN_COLUMNS):
            raise LeakageError(f"{source} line {number}: {len(fields)} fields, not {len(MARGIN_COLUMNS)}")
        row = dict(zip(MARGIN_COLUMNS, (field.strip() for field in fields)))
        if row["row"] != FLOOR_ROW:
            continue

        # Skip the Monte Carlo samples, which have their own row and limit
        if "sample" in row["where"].split():
            continue
        if row["netlist"] != FLOOR_NETLIST:
            continue
        try:
            temperature = where_temperature(row["where"])
            value = float(row["value"])
        except (LeakageError, ValueError) as error:
            raise LeakageError(f"{source} line {number}: {error}") from None
        if not math.isfinite(value):
            raise LeakageError(f"{source} line {number}: value {row['value']!r} is not finite")
        if row["unit"] != "mV":
            raise LeakageError(f"{source} line {number}: unit {row['unit']!r}, not mV")
        if math.isclose(temperature, temp_c, abs_tol=1e-9):
            found.append((value, row["where"]))

    if not found:
        raise LeakageError(f"{source} has no {FLOOR_NETLIST} {FLOOR_ROW} row at {temp_c:g} C")
    return found


def least_floor_margin(margins):
    """The least (value in mV, where), the first in the file on a tie."""
    if not margins:
        raise LeakageError("there is no floor margin to choose from")
    return min(margins, key=lambda item: item[0])


def floor_limit_mv(config=SPEC_CONFIG):
    """The least floor_margin_mv that the specification allows, in mV."""
    config = Path(config)
    if not config.is_file():
        raise LeakageError(f"{config} is missing")
    try:
        specs = tomllib.loads(config.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise LeakageError(f"{config}: {error}") from None
    matching = [spec for spec in specs if isinstance(spec, dict) and spec.get("name") == FLOOR_ROW]
    if len(matching) != 1:
        raise LeakageError(f"{config} names {FLOOR_ROW} in {len(matching)} [[spec]] tables, not one")
    spec = matching[0]
    limit = spec.get("min")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
        raise LeakageError(f"{config}: {FLOOR_ROW} has no numeric min")
    if spec.get("unit") != "mV":
        raise LeakageError(f"{config}: {FLOOR_ROW} is in {spec.get('unit')!r}, not mV")
    return float(limit)


# ngspice figure

def deck_value(deck, pattern, what):
    found = re.findall(pattern, deck, re.M | re.I)
    if len(found) != 1:
        raise LeakageError(f"{DECK.name} gives {what} {len(found)} times, not once")
    return spice_number(found[0], what)


def junction_deck(junction, temp_c, corner=CORNER):
    """The bench deck with the junction's geometry and the kit's models after its title."""
    if not DECK.is_file():
        raise LeakageError(f"{DECK} is missing")
    deck = DECK.read_text()
    title, _, rest = deck.partition("\n")
    if not title.startswith("*"):
        raise LeakageError(f"{DECK.name} does not begin with a title line")
    geometry = (f".param drain_w={junction.w_um:.6g} drain_l={junction.l_um:.6g} "
                f"drain_area={junction.area_um2:.6g} drain_perimeter={junction.perimeter_um:.6g} "
                f"fingers={junction.fingers:.6g}")
    rest, replaced = re.subn(r"^\.param\s+drain_w=.*$", geometry, rest, flags=re.M)
    if replaced != 1:
        raise LeakageError(f"{DECK.name} has {replaced} .param lines for the drain geometry, not one")
    library = kit_path("libs.tech", "combined", "sky130.lib.spice", what="kit model library")
    return f"{title}\n.lib {library} {corner}\n.temp {temp_c:g}\n{rest}"


def printed(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise LeakageError(f"the ngspice log prints {name} {len(found)} times, not once")
    return spice_number(found[0], name)


def simulated_leakage(junction, temp_c=TEMPERATURE_C, work=None, corner=CORNER):
    """Drain current of the junction's geometry on either kind, into the drain node, in amperes."""
    deck = junction_deck(junction, temp_c, corner)
    gmin = deck_value(deck, r"^\.options?\s.*\bgmin\s*=\s*(\S+)", "gmin")
    reverse = deck_value(deck, r"^\.param\s+reverse_v\s*=\s*(\S+)\s*$", "reverse_v")
    with tempfile.TemporaryDirectory(prefix="junction_leak_", dir=work) as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        try:
            log = run_ngspice(deck, folder)
        except (TableError, subprocess.TimeoutExpired) as error:
            raise LeakageError(f"junction deck: {error}") from None

    # Take gmin's share off, which flows beside each reverse-biased junction
    shunt = gmin * reverse
    nfet = printed(log, "nfet_drain_fa") * 1e-15 + shunt
    pfet = printed(log, "pfet_drain_fa") * 1e-15 - shunt
    return {NFET: nfet, PFET: pfet}


def ratio_in_window(hand, simulated, window=RATIO_WINDOW):
    """The simulated over the hand figure, which must lie within the window."""
    for value, what in ((hand, "hand figure"), (simulated, "ngspice figure")):
        if not (isinstance(value, (int, float)) and math.isfinite(value)) or value == 0:
            raise LeakageError(f"{what} is not a non-zero number: {value!r}")
    ratio = simulated / hand
    if not window[0] <= ratio <= window[1]:
        raise LeakageError(f"ngspice gives {simulated:.4g} A against {hand:.4g} A by hand, a ratio of "
                           f"{ratio:.3f} outside {window[0]:g} to {window[1]:g}")
    return ratio


def check_against_ngspice(junction, temp_c=TEMPERATURE_C, work=None, corner=CORNER):
    """Hand and ngspice figures of the junction's drain geometry on both kinds at one finger count.

    The hand figure is taken with the drain's own parameters and no body tie to
    the node, because the deck reverse-biases each drain against its body.
    """
    simulated = simulated_leakage(junction, temp_c, work, corner)
    rows = []
    for model, value in simulated.items():
        probe = replace(junction, model=model, pin="D", count=1.0)
        current, _ = saturation_current(probe, temp_c, corner)
        hand = -current if model == NFET else current
        rows.append((model, hand, value, ratio_in_window(hand, value)))
    return rows


# Command line

def report(leaks, nets, temp_c):
    """Print every junction and the totals of each net; return the totals by lowered net."""
    print(f"{'cell':<14} {'device':<8} {'pin':<3} {'net':<8} {'area (um2)':>10} {'perim. (um)':>11} "
          f"{'bin':<20} {f'leak at {temp_c:g} C (fA)':>22}")
    for net in nets:
        for item in (leak for leak in leaks if leak.junction.net.lower() == net.lower()):
            junction = item.junction
            print(f"{junction.cell:<14} {junction.device:<8} {junction.pin:<3} {junction.net:<8} "
                  f"{junction.area_um2:>10.4f} {junction.perimeter_um:>11.3f} {item.card:<20} "
                  f"{item.into_node_a * 1e15:>22.3f}")

    totals = {}
    for net, value in node_totals(leaks).items():
        signed, magnitude = totals.get(net.lower(), (0.0, 0.0))
        totals[net.lower()] = (signed + value[0], magnitude + value[1])
    print()
    print(f"{'net':<8} {'junctions':>9} {'into node (fA)':>15} {'magnitudes (fA)':>16}")
    for net in nets:
        signed, magnitude = totals.get(net.lower(), (0.0, 0.0))
        count = sum(1 for item in leaks if item.junction.net.lower() == net.lower())
        print(f"{net:<8} {count:>9} {signed * 1e15:>15.3f} {magnitude * 1e15:>16.3f}")
    print()
    return totals


def main(args):
    parser = argparse.ArgumentParser(prog="python -m vantil leakage",
                                     description="Junction leakage on the CSA's high-impedance nodes")
    parser.add_argument("netlists", type=Path, nargs="+", metavar="netlist",
                        help="Magic-extracted SPICE netlist of a block; each net is summed over them")
    parser.add_argument("--margins", type=Path, required=True,
                        help="values.csv that signoff run signoff/csa.toml writes")
    parser.add_argument("--floor-limit", type=float,
                        help=f"least {FLOOR_ROW} in mV (default the min of its [[spec]] in signoff/csa.toml)")
    parser.add_argument("--temp", type=float, default=TEMPERATURE_C, help="temperature in C")
    parser.add_argument("--resistance", type=float, default=VREF_FILTER_OHM, help="VREF filter resistance in ohm")
    parser.add_argument("--tau", type=float, default=TAU_S, help="CR-RC shaping time in s")
    parser.add_argument("--budget", type=float, default=ENC_BUDGET_E, help="ENC budget in e-")
    parser.add_argument("--ngspice", action="store_true", help="check the largest junction against ngspice")
    options = parser.parse_args(args)
    nets = list(NETS)
    try:
        # Read the floor margin and its limit
        print(f"leakage: reading {options.margins}", flush=True)
        if not options.margins.is_file():
            raise LeakageError(f"{options.margins} is missing")
        margins = floor_margins(options.margins.read_text(errors="replace"), options.temp, str(options.margins))
        floor_mv, corner = least_floor_margin(margins)
        if options.floor_limit is None:
            limit_mv, limit_source = floor_limit_mv(), SPEC_CONFIG.relative_to(ROOT)
        else:
            limit_mv, limit_source = options.floor_limit, "--floor-limit"
        if not math.isfinite(limit_mv):
            raise LeakageError(f"floor limit {limit_mv} is not a number")
        margin_mv = floor_mv - limit_mv
        print(f"leakage: least {FLOOR_ROW} at {options.temp:g} C is {floor_mv:g} mV ({corner}, "
              f"{FLOOR_NETLIST}) of {len(margins)} rows; limit {limit_mv:g} mV from {limit_source}", flush=True)

        # Read the blocks
        netlists = []
        for path in options.netlists:
            print(f"leakage: reading {path}", flush=True)
            if not path.is_file():
                raise LeakageError(f"{path} is missing")
            netlists.append((path.stem, path.read_text(errors="replace")))
        found = block_junctions(netlists, nets)
        print(f"leakage: {len(found)} junctions on {', '.join(nets)} in {len(netlists)} netlists; "
              f"kit {CORNER} models", flush=True)
        leaks = [leak(junction, options.temp) for junction in found]
        totals = report(leaks, nets, options.temp)

        # Hold both figures against their limits
        into_vref = totals.get("vref_f", (0.0, 0.0))[0]
        shift = vref_shift_v(into_vref, options.resistance)
        enc = parallel_enc_e(totals.get("in", (0.0, 0.0))[1], options.tau)
        print(f"VREF shift: {abs(shift) * 1e3:.4f} mV ({into_vref * 1e15:.3f} fA into vref_f through "
              f"{options.resistance:.3g} ohm), limit below {margin_mv:.4f} mV "
              f"({floor_mv:g} mV at {corner} minus {limit_mv:g} mV)")
        print(f"parallel ENC on IN: {enc:.3f} e- rms (CR-RC, tau {options.tau * 1e6:g} us), "
              f"limit at most {options.budget:g} e-")
        misses = []
        for check, value, limit in ((check_vref_shift, shift, margin_mv), (check_enc_budget, enc, options.budget)):
            try:
                check(value, limit)
            except Miss as miss:
                misses.append(str(miss))

        if options.ngspice:
            largest = largest_leak(leaks).junction
            print(f"leakage: ngspice check of {largest.cell} {largest.device} {largest.pin} "
                  f"at {options.temp:g} C", flush=True)
            for model, hand, simulated, ratio in check_against_ngspice(largest, options.temp):
                print(f"{model}: hand {hand * 1e15:.3f} fA, ngspice {simulated * 1e15:.3f} fA, ratio {ratio:.4f}")
    except (LeakageError, KitError, OSError) as error:
        print(f"leakage: error: {error}", file=sys.stderr)
        return 1

    for miss in misses:
        print(f"leakage: miss {miss}")
    if misses:
        return 1
    print("leakage: pass")
    return 0
