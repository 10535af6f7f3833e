"""CSA noise bench with poly body noise"""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .netlist import SEED, SWITCH

DECK = Path("build") / "benches" / "csa_noise.spice"
CELL = "csa"
KIT_NAME = re.compile(r"sky130_fd_pr__res_xhigh_po\w*$", re.I)
PREFIX = "bodynoise_"
POINTS = {"2p": "", "1p": "_1pf", "3p": "_3pf"}
PAIR = ("xm1", "xm2")
NGSPICE_TIMEOUT = 1800

# The settings of signoff's own decks, which ngspice must read before the deck
SPICEINIT = "\n".join(["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck",
                       "set norefvalue", "set numdgt=10", ""])

TOKEN = re.compile(r"(\w+)\s*=\s*(\{(?:[^{}]|\{[^{}]*\})*\}|'[^']*'|\S+)|(\S+)")
IDENTIFIER = re.compile(r"\b([a-z_]\w*)\b(?!\s*\()")
VOLTAGE = re.compile(r"\bv\s*\([^()]*\)")
FIGURE = re.compile(r"^([\w.]+) = (\S+)\s*$")


class BenchError(RuntimeError):
    """A deck, netlist or kit model that cannot be read, or a run that failed."""


@dataclass
class Subckt:
    name: str
    ports: list
    params: dict
    lines: list


@dataclass
class Generator:
    instance: str
    path: str
    nodes: tuple
    value: str
    model: str


# SPICE text

def logical_lines(text, lower=True):
    """Lines with continuations joined and comments dropped, by default in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError("the text starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines] if lower else lines


def split(line):
    """Positional words and name=value parameters of one line."""
    words, params = [], {}
    for match in TOKEN.finditer(line):
        if match[1]:
            params[match[1]] = strip_quotes(match[2])
        else:
            words.append(match[3])
    return words, params


def strip_quotes(value):
    if value[:1] in "{'" and value[-1:] in "}'":
        return value[1:-1].strip()
    return value


def subckts(lines):
    """Every .subckt of the lines by name; nested definitions are not expected."""
    found, current = {}, None
    for line in lines:
        if line.startswith(".subckt"):
            words, params = split(line)
            if len(words) < 2:
                raise BenchError(f"unreadable subckt line: {line}")
            current = Subckt(words[1], words[2:], params, [])
            found[current.name] = current
        elif line.startswith(".ends"):
            current = None
        elif current is not None:
            if line.startswith(".param"):
                current.params.update(split(line[len(".param"):])[1])
            else:
                current.lines.append(line)
    return found


def included_files(header):
    """The header and every file that it includes, depth first."""
    seen, order = set(), []

    def visit(path):
        path = Path(path)
        if path in seen:
            return
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        seen.add(path)
        order.append(path)
        for line in logical_lines(path.read_text(errors="replace"), lower=False):
            words = line.split()
            if words[0].lower() in (".include", ".inc", ".lib") and len(words) > 1:
                target = Path(os.path.expandvars(words[1].strip("'\"")))
                visit(target if target.is_absolute() else path.parent / target)
    visit(header)
    return order


def kit_resistors(header):
    """The kit's res_xhigh_po subckts that the header brings in, by name."""
    found = {}
    for path in included_files(header):
        text = path.read_text(errors="replace")
        if "xhigh_po" not in text:
            continue
        for name, definition in subckts(logical_lines(text)).items():
            if KIT_NAME.match(name):
                found[name] = definition
    if not found:
        raise BenchError(f"{header} brings in no sky130_fd_pr__res_xhigh_po model")
    return found


# Body resistance

def expand(expression, params, depth=0):
    """The expression with every subckt parameter replaced by its own expansion."""
    if depth > 20:
        raise BenchError(f"the parameters of {expression} refer to each other in a loop")

    def replace(match):
        name = match[1]
        if name not in params:
            return name
        return f"({expand(params[name], params, depth + 1)})"
    return IDENTIFIER.sub(replace, expression)


def body(definition):
    """The voltage-dependent resistor of a kit subckt and its model card, if it has one."""
    found = []
    for line in definition.lines:
        words, params = split(line)
        if not words[0].startswith("r"):
            continue
        value = params.get("r") or (words[3] if len(words) > 3 else "")
        if VOLTAGE.search(value):
            found.append((words, params, value))
    if not found:
        return None
    if len(found) > 1:
        raise BenchError(f"{definition.name} holds {len(found)} voltage-dependent resistors")
    words, params, value = found[0]
    card = ""
    if "r" in params and len(words) > 3:
        cards = [line for line in definition.lines if line.startswith(f".model {words[3]} ")]
        card = cards[0].split(None, 3)[3] if cards else ""
    own = " ".join(f"{key}={{{params[key]}}}" for key in ("tc1", "tc2", "tnom") if key in params)
    return words[1:3], VOLTAGE.sub("0", value), own or card


def body_generator(definition, instance_params, kit, prefix=""):
    """Body nodes (under prefix), zero-bias value and tc card of one kit instance."""
    params = dict(definition.params)
    params.update({key: value for key, value in instance_params.items() if key != "m"})
    # Leave out the kit's mismatch draw, which the instance has already made
    params["mc_mm_switch"] = "0"
    found = body(definition)
    if found:
        nodes, value, card = found
        return tuple(prefix + node for node in nodes), expand(value, params), card
    inner = [split(line) for line in definition.lines if line.startswith("x")]
    inner = [(words, child) for words, child in inner if words[-1] in kit]
    if len(inner) != 1:
        raise BenchError(f"{definition.name} has no body resistor of its own or in one kit subckt")
    words, child = inner[0]
    child = {key: f"({expand(value, params)})" for key, value in child.items()}
    return body_generator(kit[words[-1]], child, kit, f"{prefix}{words[0]}.")


def add_body_noise(netlist, kit):
    """The netlist with a noise generator across the body of every res_xhigh_po instance."""
    out, generators, models = [], [], {}
    for line in logical_lines(netlist):
        out.append(line)
        if not line.startswith("x"):
            continue
        words, params = split(line)
        if not KIT_NAME.match(words[-1]):
            continue
        if words[-1] not in kit:
            raise BenchError(f"{words[0]} is a {words[-1]}, which the kit does not define")
        if len(words) != len(kit[words[-1]].ports) + 2:
            raise BenchError(f"{words[0]} has {len(words) - 2} nodes, "
                             f"{words[-1]} has {len(kit[words[-1]].ports)}")
        try:
            count = float(params.get("m", "1"))
        except ValueError as error:
            raise BenchError(f"{words[0]} has an unreadable m: {params['m']}") from error
        if not math.isfinite(count) or count <= 0:
            raise BenchError(f"{words[0]} has m = {params['m']}")
        nodes, value, card = body_generator(kit[words[-1]], params, kit, f"{words[0]}.")
        model = models.setdefault(card, f"{PREFIX}model{len(models)}")
        name = f"{PREFIX}{words[0]}"
        value = f"({value})/{count:g}"
        generators.append(Generator(words[0], name, nodes, value, model))

        # Short a plain resistor of the body's value and copy its noise current across the body
        out += [f"r{name} {name} 0 {model} r={{{value}}}",
                f"v{name} {name} 0 0",
                f"f{name} {nodes[0]} {nodes[1]} v{name} 1"]
    cards = [f".model {name} r {card}".rstrip() for card, name in models.items()]
    return "\n".join(["* The cells with a noise generator across each poly body"] + cards + out + [""]), generators


# Deck

def header_seed(header, expected):
    """Hold the header's ngspice seed to signoff's SIGNOFF_SEED.

    Without a seed of its own, ngspice draws the kit's mismatch from a seed of the
    process, so a sample would differ from run to run and from signoff's other benches.
    A nominal run has an empty SIGNOFF_SEED; its header must then switch the kit's
    mismatch off, and its seed draws nothing. Returns the seed, or None for such a run.
    """
    if expected == "":
        switches = [value for _, value in SWITCH.findall(header)]
        if switches != ["0"]:
            raise BenchError(f"SIGNOFF_SEED is empty, but the header sets MC_MM_SWITCH to {switches}, not once to 0")
        return None
    found = SEED.findall(header)
    if len(found) != 1:
        raise BenchError(f"the header sets the seed {len(found)} times, not once")
    try:
        seed, wanted = int(found[0]), int(expected)
    except ValueError as error:
        raise BenchError(f"the seed {found[0]!r} or SIGNOFF_SEED {expected!r} is not a whole number") from error
    if seed != wanted:
        raise BenchError(f"the header sets seed {seed}, but SIGNOFF_SEED is {wanted}")
    return seed


def bench_deck(deck, header, netlist_name, cells):
    """The bench deck on the header and the copied netlist, without its own cells."""
    lines = deck.splitlines()
    if not lines or not any(line.strip().lower().startswith(".control") for line in lines):
        raise BenchError("the bench deck holds no .control block")
    body, skipping = [], False
    for line in lines[1:]:
        word = line.strip().lower().split(None, 2)
        if word[:1] == [".subckt"] and len(word) > 1 and word[1] in cells:
            skipping = True
        elif skipping and word[:1] == [".ends"]:
            skipping = False
        elif not skipping and word[:1] != [".end"]:
            body.append(line)
    return "\n".join(["* CSA noise with the poly body noise", f".include {header}",
                      f".include {netlist_name}"] + body + [".end", ""])


def run_ngspice(deck, folder):
    """Run the deck in folder on one thread and return its log."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "noise.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT, env=env)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice ran longer than {NGSPICE_TIMEOUT} s in {folder}") from error
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode or errors:
        raise BenchError(f"ngspice failed in {folder}: " + "; ".join(errors[:3] or [f"exit {result.returncode}"]))
    return log


# Figures

def blocks(log):
    """The values printed after each 'cdet = ' line of the log, by detector capacitance."""
    found, current = {}, None
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name == "cdet":
            if text in found:
                raise BenchError(f"the log prints cdet = {text} twice")
            point, current = text, found.setdefault(text, {})
            continue
        if current is None:
            continue
        try:
            value = float(text)
        except ValueError as error:
            raise BenchError(f"{name} = {text} at cdet = {point} is not a number") from error
        if not math.isfinite(value):
            raise BenchError(f"{name} = {text} at cdet = {point} is not finite")
        current[name] = value
    return found


def figures(log, generators):
    """Every printed figure of the bench, and the ENC of each body at 2 pF."""
    found = blocks(log)
    if set(found) != set(POINTS):
        raise BenchError(f"the log holds the points {sorted(found)}, not {sorted(POINTS)}")
    out, bodies = {}, {}
    for point, suffix in POINTS.items():
        values = found[point]
        for key in ("onoise_uv", "shaper_peak_uv_per_e"):
            if key not in values:
                raise BenchError(f"the log prints no {key} at cdet = {point}")
        peak = values["shaper_peak_uv_per_e"]
        if peak <= 0:
            raise BenchError(f"the shaper peak at cdet = {point} is {peak}")
        total = values["onoise_uv"] * 1e-6
        share = {}
        for generator in generators:
            keys = [key for key in values if key.startswith("onoise_total_r.")
                    and key.endswith("." + f"r{generator.path}")]
            if len(keys) != 1:
                raise BenchError(f"the log prints {len(keys)} noise totals of r{generator.path} "
                                 f"at cdet = {point}")
            share[generator.instance] = values[keys[0]]
        heads = total ** 2 - sum(v ** 2 for v in share.values())
        if heads < 0:
            raise BenchError(f"the bodies make more noise than the total at cdet = {point}")
        pair = pair_share(values)
        if pair is not None:
            out[f"enc{suffix}_pair_e"] = pair * 1e6 / peak
        out[f"enc{suffix}_e"] = total * 1e6 / peak
        out[f"enc{suffix}_heads_only_e"] = math.sqrt(heads) * 1e6 / peak
        if point == "2p":
            out["onoise_uv"] = values["onoise_uv"]
            out["shaper_peak_uv_per_e"] = peak
            bodies = {name: value * 1e6 / peak for name, value in share.items()}
    out["enc_slope_e_pf"] = (out["enc_3pf_e"] - out["enc_1pf_e"]) / 2
    if "enc_1pf_pair_e" in out and "enc_3pf_pair_e" in out:
        out["enc_pair_slope_e_pf"] = (out["enc_3pf_pair_e"] - out["enc_1pf_pair_e"]) / 2
    return out, bodies


def pair_share(values):
    """The input pair's own output noise, when the netlist names M1 and M2 as the schematic does."""
    shares = []
    for device in PAIR:
        keys = [key for key in values if key.startswith("onoise_total.m.")
                and key.split(".")[-2] == device and key.count(".") == 4]
        if len(keys) > 1:
            raise BenchError(f"the log prints {len(keys)} noise totals of {device}")
        if not keys:
            return None
        shares.append(values[keys[0]])
    return math.sqrt(sum(value ** 2 for value in shares))


def main(argv):
    deck_path = Path(argv[0]) if argv else DECK
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"noise_bench: {error.args[0]} is not set; run the bench from signoff", file=sys.stderr)
        return 1
    try:
        for path in (deck_path, header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        if "SIGNOFF_SEED" in os.environ:
            seed = header_seed(header.read_text(), os.environ["SIGNOFF_SEED"])
            print(f"noise_bench: seed {seed if seed is not None else 'none, nominal run'}", flush=True)
        netlist_text = netlist.read_text()
        kit = kit_resistors(header)
        cells, generators = add_body_noise(netlist_text, kit)
        print(f"noise_bench: {len(generators)} poly bodies get a noise generator", flush=True)
        (folder / "cells_body_noise.spice").write_text(cells)
        names = set(subckts(logical_lines(netlist_text))) | {CELL}
        deck = bench_deck(deck_path.read_text(), header, "cells_body_noise.spice", names)
        print(f"noise_bench: running ngspice in {folder}", flush=True)
        log = run_ngspice(deck, folder)
        out, bodies = figures(log, generators)
    except (BenchError, OSError, UnicodeDecodeError) as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(bodies.items(), key=lambda item: -item[1]):
        print(f"noise_bench: body of {name}, {value:.2f} e- rms at 2 pF")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0
