"""Cell assembly shared by the primitives."""

import re

from ..devices import latchup_reach
from ..magic import Cell
from ..rules import RuleError

GROUP = re.compile(r"^[A-Z][A-Z0-9]*$")


def check_groups(groups):
    """Refuse a group map that is not name -> positive count; D is the dummies'."""
    if not isinstance(groups, dict) or not groups:
        raise RuleError("give groups as a dict of name -> count")
    for group, count in groups.items():
        if not isinstance(group, str) or not GROUP.match(group) or group == "D":
            raise RuleError(f"bad group name {group!r}")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise RuleError(f"group {group}: count must be a positive integer")
    return sorted(groups)


def even_fingers(name, fingers):
    """Refuse a finger count that cannot fill ABBA order."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise RuleError(f"{name}: fingers must be an even count of at least 2, got {fingers!r}")


def finish(name, layout, ports, devices, reach):
    """Label the ports on metal and return the cell with its netlist."""
    latchup_reach(layout)
    for port in ports:
        if port not in reach:
            raise RuleError(f"{name}: port {port} has no metal to label")
        layer, rect = reach[port][0]
        layout.port(port, layer, rect)
    spice = "\n".join([f".subckt {name} {' '.join(ports)}", *devices, f".ends {name}"]) + "\n"
    return Cell(name=name, tcl=layout.tcl(), spice=spice, ports=layout.ports(),
                bbox=layout.bbox(), layout=layout, reach=reach)
