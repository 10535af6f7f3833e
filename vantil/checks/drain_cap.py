"""Hand estimate of a drain net's capacitance from an extracted netlist."""

import re
from dataclasses import dataclass

# nfet_01v8 at tt, from the kit's model card (junction and overlap terms)
NFET_01V8_TT = {
    "cj": 1.35e-3,        # F/m2, cjs
    "mj": 0.44,           # mjs
    "pb": 0.729,          # pbs, V
    "cjsw": 3.67354204e-11,   # F/m, cjsws
    "cjswg": 2.38232788e-10,  # F/m, cjswgs
    "mjswg": 0.8,         # mjswgs
    "pbswg": 0.95578,     # pbswgs, V
    "cgdo": 2.449068e-10,     # F/m
}

DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$")
CAP = re.compile(r"^C\S+\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")


class NetlistError(ValueError):
    """An extracted netlist that cannot be read."""


@dataclass
class Estimate:
    junction_ff: float
    overlap_ff: float
    wiring_ff: float

    @property
    def total_ff(self):
        return self.junction_ff + self.overlap_ff + self.wiring_ff


def subckt_lines(text, name):
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise NetlistError(f"subcircuit {name} found {len(starts)} times")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith(".ends"):
            return body
        body.append(line)
    raise NetlistError(f"subcircuit {name} has no .ends")


def estimate(text, subckt, net, reverse_v, params=NFET_01V8_TT):
    """Junction, overlap and wiring capacitance of `net` with the rest at AC ground."""
    if reverse_v < 0:
        raise ValueError("the drain junction must be reverse biased")
    area = perimeter = gate_edge = 0.0
    wiring = 0.0
    devices = 0
    for line in subckt_lines(text, subckt):
        if not line.strip() or line.startswith("*") or line.startswith("R"):
            continue
        if line.startswith("X"):
            match = DEVICE.match(line)
            if not match:
                raise NetlistError(f"unparsed device line: {line}")
            drain, _, source, _, _, rest = match.groups()
            values = dict(item.split("=", 1) for item in rest.split())
            try:
                width = float(values["w"]) * 1e-6
                sides = [(drain, "ad", "pd"), (source, "as", "ps")]
                for terminal, a, p in sides:
                    if terminal == net:
                        area += float(values[a]) * 1e-12
                        perimeter += float(values[p]) * 1e-6 - width
                        gate_edge += width
                        devices += 1
            except (KeyError, ValueError) as error:
                raise NetlistError(f"device line lacks w, ad, pd, as or ps: {line}") from error
        elif line.startswith("C"):
            match = CAP.match(line)
            if not match:
                raise NetlistError(f"unparsed capacitor line: {line}")
            a, b, value = match.groups()
            if net in (a, b) and a != b:
                wiring += float(value)
        else:
            raise NetlistError(f"unexpected line: {line}")
    if not devices:
        raise NetlistError(f"no device has a terminal on {net}")
    p = params
    junction = (area * p["cj"] * (1 + reverse_v / p["pb"]) ** -p["mj"]
                + perimeter * p["cjsw"]
                + gate_edge * p["cjswg"] * (1 + reverse_v / p["pbswg"]) ** -p["mjswg"])
    overlap = gate_edge * p["cgdo"]
    return Estimate(junction * 1e15, overlap * 1e15, wiring * 1e15)
