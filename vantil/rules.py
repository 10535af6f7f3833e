"""SKY130 layout rules used by the generators."""

from dataclasses import dataclass

GRID = 5


@dataclass(frozen=True)
class Rule:
    name: str
    value: int
    what: str


class RuleError(ValueError):
    """A size or placement that breaks a named rule."""


# Diffusion and tap
DIFF_WIDTH = Rule("difftap.1", 150, "diffusion width")
FET_WIDTH = Rule("difftap.2", 420, "transistor width")
DIFF_SPACE = Rule("difftap.3", 270, "diffusion spacing")
NWELL_PDIFF = Rule("difftap.8", 180, "n-well enclosure of p-diffusion")
NWELL_NDIFF_SPACE = Rule("difftap.9", 340, "n-diffusion spacing to n-well")
NWELL_NTAP = Rule("difftap.10", 180, "n-well enclosure of n-tap")
PTAP_NWELL_SPACE = Rule("difftap.11", 130, "p-tap spacing to n-well")

# Poly
POLY_WIDTH = Rule("poly.1a", 150, "gate length and poly width")
POLY_SPACE = Rule("poly.2", 210, "poly spacing")
POLY_DIFF_SPACE = Rule("poly.4", 75, "poly spacing to diffusion")
DIFF_PAST_GATE = Rule("poly.7", 250, "diffusion extension past a gate")
POLY_ENDCAP = Rule("poly.8", 130, "poly extension past diffusion")

# Local interconnect contacts
LICON = Rule("licon.1", 170, "contact size")
LICON_SPACE = Rule("licon.2", 170, "contact spacing")
DIFF_LICON = Rule("licon.5a", 40, "diffusion enclosure of contact")
DIFF_LICON_END = Rule("licon.5c", 60, "diffusion enclosure of contact in one direction")
TAP_LICON_END = Rule("licon.7", 120, "tap enclosure of contact in one direction")
POLY_LICON = Rule("licon.8", 50, "poly enclosure of poly contact")
POLY_LICON_END = Rule("licon.8a", 80, "poly enclosure of poly contact in one direction")
LICON_GATE_SPACE = Rule("licon.11", 55, "diffusion contact spacing to gate")
PCON_DIFF_SPACE = Rule("licon.14", 190, "poly contact spacing to diffusion")
PCON_PDIFF_SPACE = Rule("licon.9", 235, "poly contact spacing to p-diffusion")

# Local interconnect
LI_WIDTH = Rule("li.1", 170, "local interconnect width")
LI_SPACE = Rule("li.3", 170, "local interconnect spacing")
LI_LICON_END = Rule("li.5", 80, "local interconnect enclosure of contact in one direction")
LI_AREA = Rule("li.6", 56100, "local interconnect area (nm2)")

# Metal 1 and its contacts
MCON = Rule("ct.1", 170, "mcon size")
MCON_SPACE = Rule("ct.2", 190, "mcon spacing")
M1_WIDTH = Rule("m1.1", 140, "metal 1 width")
M1_SPACE = Rule("m1.2", 140, "metal 1 spacing")
M1_MCON = Rule("m1.4", 30, "metal 1 enclosure of mcon")
M1_MCON_END = Rule("m1.5", 60, "metal 1 enclosure of mcon in one direction")
M1_AREA = Rule("m1.6", 83000, "metal 1 area (nm2)")

# Via 1 and metal 2
VIA1 = Rule("via.1a", 150, "via 1 size")
VIA1_SPACE = Rule("via.2", 170, "via 1 spacing")
M1_VIA1 = Rule("via.4a", 55, "metal 1 enclosure of via 1")
M1_VIA1_END = Rule("via.5a", 85, "metal 1 enclosure of via 1 in one direction")
M2_WIDTH = Rule("m2.1", 140, "metal 2 width")
M2_SPACE = Rule("m2.2", 140, "metal 2 spacing")
M2_VIA1 = Rule("m2.4", 55, "metal 2 enclosure of via 1")
M2_VIA1_END = Rule("m2.5", 85, "metal 2 enclosure of via 1 in one direction")

# Via 2, metal 3, via 3 and metal 4; Magic draws a via with the least
# enclosure of both metals inside its box, so its box is the cut plus that
M3_WIDTH = Rule("m3.1", 300, "metal 3 width")
M3_SPACE = Rule("m3.2", 300, "metal 3 spacing")
M4_WIDTH = Rule("m4.1", 300, "metal 4 width")
M4_SPACE = Rule("m4.2", 300, "metal 4 spacing")
M2_AREA = Rule("m2.6", 67600, "metal 2 area (nm2)")
M3_AREA = Rule("m3.6", 240000, "metal 3 area (nm2)")
M4_AREA = Rule("m4.4a", 240000, "metal 4 area (nm2)")
VIA1_BOX = Rule("via.1a", 260, "via 1 box, the cut with via.4a on both metals")
VIA1_END = Rule("via.5a", 30, "metal 1 and metal 2 past a via 1 box in one direction")
VIA2_BOX = Rule("via2.1a", 280, "via 2 box, the cut with via2.4 on both metals")
M2_VIA2_END = Rule("via2.4a", 45, "metal 2 past a via 2 box in one direction")
M3_VIA2 = Rule("m3.4", 25, "metal 3 past a via 2 box")
VIA3_BOX = Rule("via3.1", 320, "via 3 box, the cut with via3.4 on both metals")
M3_VIA3_END = Rule("via3.5", 30, "metal 3 past a via 3 box in one direction")
M4_VIA3 = Rule("m4.3", 5, "metal 4 past a via 3 box")
WIDE = 3005            # m1.3b to m4.5b: metal wider than 3 um needs more spacing
M12_WIDE_SPACE = Rule("m2.3b", 280, "metal 1 and metal 2 spacing beside metal wider than 3 um")
M34_WIDE_SPACE = Rule("m3.3d", 400, "metal 3 and metal 4 spacing beside metal wider than 3 um")

# Nitride poly cut; Magic draws NPC 100 nm around every poly contact and
# closes gaps up to 260 nm, so a gap between 250 and 270 nm is kept out
NPC_SPACE = Rule("npc.2", 270, "NPC spacing")
NPC_GROW = 100
NPC_CLOSED = 250

# Latch-up reach of a tap contact, as far as Magic's full rules grow it
LU_PTAP = Rule("LU.2", 14915, "n-diffusion distance to a p-tap contact")
LU_PTAP_DNW = Rule("LU.2.1", 14915, "n-diffusion distance to a p-tap contact in deep n-well")
LU_NTAP = Rule("LU.3", 14915, "p-diffusion distance to an n-tap contact")

# Wells
NWELL_WIDTH = Rule("nwell.1", 840, "n-well width")
NWELL_SPACE = Rule("nwell.2a", 1270, "n-well spacing")


def on_grid(value, what):
    """Return value as nanometres, refusing a non-integer or off-grid value."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise RuleError(f"{what} must be an integer number of nanometres, got {value!r}")
    if value % GRID:
        raise RuleError(f"{what} = {value} nm is off the {GRID} nm grid")
    return value


def require(value, rule, what=None):
    """Refuse a value below a rule, naming the rule."""
    on_grid(value, what or rule.what)
    if value < rule.value:
        raise RuleError(
            f"{what or rule.what} = {value} nm is below rule {rule.name} "
            f"({rule.what}, {rule.value} nm)")
    return value


def snap_up(value):
    """Round a length up to the grid."""
    return -(-value // GRID) * GRID


def um(nm):
    """A length in nm as micrometres for a netlist, without trailing zeros."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
