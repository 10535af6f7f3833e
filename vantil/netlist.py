"""SPICE netlist reading."""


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
