"""SPICE netlist reading."""

import re

# A deck's or header's ngspice seed, and the kit's mismatch switch (prefix, value)
SEED = re.compile(r"^\s*\.options?\b[^\n]*?\bseed\s*=\s*(\S+)", re.I | re.M)
SWITCH = re.compile(r"^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)(\S+)", re.I | re.M)


def spice_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("the netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines
