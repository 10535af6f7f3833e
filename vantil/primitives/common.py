"""Cell assembly shared by the primitives."""

from ..magic import Cell
from ..rules import RuleError


def finish(name, layout, ports, devices, reach):
    """Label the ports on metal and return the cell with its netlist."""
    for port in ports:
        if port not in reach:
            raise RuleError(f"{name}: port {port} has no metal to label")
        layer, rect = reach[port][0]
        layout.port(port, layer, rect)
    spice = "\n".join([f".subckt {name} {' '.join(ports)}", *devices, f".ends {name}"]) + "\n"
    return Cell(name=name, tcl=layout.tcl(), spice=spice, ports=layout.ports(),
                bbox=layout.bbox(), layout=layout)
