"""Current mirror, p-tap ring and their ports."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from vantil.cells import build_cell
from vantil.primitives import current_mirror, diff_pair, dnw_enclosure, nwell_ring, ptap_ring
from vantil.primitives.rings import RING_WIDTH
from vantil.rules import RuleError

ROOT = Path(__file__).resolve().parent.parent


def tcl_ports(tcl):
    """Labels that the Tcl makes into ports, in port order."""
    found = re.findall(r"^label (\S+) c \S+\nport make (\d+)$", tcl, re.M)
    return [name for name, _ in sorted(found, key=lambda item: int(item[1]))]


def subckt_ports(spice):
    header = [line for line in spice.splitlines() if line.startswith(".subckt")]
    assert len(header) == 1
    return header[0].split()[2:]


def test_port_labels_equal_subckt(cell_name):
    cell = build_cell(cell_name)
    print(f"{cell_name}: {subckt_ports(cell.spice)}")
    assert tcl_ports(cell.tcl) == subckt_ports(cell.spice)
    assert [port.name for port in cell.ports] == subckt_ports(cell.spice)


def test_mirror_abba_with_dummies():
    cell = current_mirror("probe", "nfet", fingers=2)
    names = [line.split()[0] for line in cell.spice.splitlines()[1:-1]]
    assert names == ["XDL1", "XA1", "XB1", "XB2", "XA2", "XDR1"]
    dummies = [line.split() for line in cell.spice.splitlines() if line.startswith("XD")]
    # Dummies are off: gate and source on the rail
    assert all(d[2] == "VSS" and d[3] == "VSS" for d in dummies)


def test_mirror_without_diode_has_gate_port():
    cell = current_mirror("probe", "pfet", fingers=2, diode=False)
    assert subckt_ports(cell.spice) == ["IN", "OUT", "G", "VDD"]


@pytest.mark.parametrize("fingers", [0, 3, True, "2"])
def test_mirror_bad_finger_count_fails(fingers):
    with pytest.raises(RuleError, match="fingers"):
        current_mirror("probe", fingers=fingers)


def test_ring_width_on_rule_passes():
    assert ptap_ring("probe", width=RING_WIDTH.value).ports[-1].name == "VSS"


def test_ring_width_below_rule_fails():
    with pytest.raises(RuleError, match="licon.7"):
        ptap_ring("probe", width=RING_WIDTH.value - 5)


def test_ring_width_off_grid_fails():
    with pytest.raises(RuleError, match="grid"):
        ptap_ring("probe", width=RING_WIDTH.value + 2)


def test_ring_encloses_device():
    cell = ptap_ring("probe", fingers=2)
    taps = [rect for layer, rect in cell.layout.shapes if layer == "psubstratepdiff"]
    diffusion = [rect for layer, rect in cell.layout.shapes if layer == "ndiffusion"]
    outer = taps[0]
    for rect in taps[1:]:
        outer = outer.union(rect)
    inner_x0 = max(rect.x1 for rect in taps if rect.x1 < diffusion[0].x0)
    inner_x1 = min(rect.x0 for rect in taps if rect.x0 > diffusion[0].x1)
    assert outer.contains(diffusion[0])
    assert inner_x0 < diffusion[0].x0 and diffusion[0].x1 < inner_x1
    # Four sides, each with contacts
    assert len(taps) == 4
    assert len([1 for layer, _ in cell.layout.shapes if layer == "psubstratepcontact"]) == 4


@pytest.mark.parametrize("fingers", [0, -1, 1.5])
def test_ring_bad_finger_count_fails(fingers):
    with pytest.raises(RuleError, match="fingers"):
        ptap_ring("probe", fingers=fingers)


def test_pair_is_common_centroid():
    cell = diff_pair("probe", "pfet", fingers=2)
    names = [line.split()[0] for line in cell.spice.splitlines()[1:-1]]
    assert names == ["XDL11", "XA1", "XB1", "XB2", "XA2", "XDR11",
                     "XDL21", "XB3", "XA3", "XA4", "XB4", "XDR21"]


def test_pmos_pair_body_is_common_source():
    cell = diff_pair("probe", "pfet", fingers=2)
    assert subckt_ports(cell.spice) == ["DA", "DB", "GA", "GB", "CS"]
    assert all(line.split()[4] == "CS" for line in cell.spice.splitlines()[1:-1])


def test_nmos_pair_body_is_vss():
    cell = diff_pair("probe", "nfet", fingers=2)
    assert subckt_ports(cell.spice)[-1] == "VSS"
    dummies = [line.split() for line in cell.spice.splitlines() if line.startswith("XD")]
    assert dummies and all(d[2] == "VSS" for d in dummies)


def test_pair_drains_have_equal_regions():
    cell = diff_pair("probe", "nfet", fingers=4)
    drains = [line.split()[1] for line in cell.spice.splitlines()[1:-1]]
    assert drains.count("DA") == drains.count("DB")


@pytest.mark.parametrize("fingers", [1, 3, 0, "2"])
def test_pair_bad_finger_count_fails(fingers):
    with pytest.raises(RuleError, match="fingers"):
        diff_pair("probe", fingers=fingers)


def test_pair_width_below_rule_fails():
    with pytest.raises(RuleError, match="difftap.2"):
        diff_pair("probe", w=415)


def test_pair_unknown_kind_fails():
    with pytest.raises(RuleError, match="nfet or pfet"):
        diff_pair("probe", kind="nokit")


def test_nwell_ring_width_on_rule_passes():
    cell = nwell_ring("probe", width=RING_WIDTH.value)
    layers = {layer for layer, _ in cell.layout.shapes}
    assert {"nwell", "nsubstratendiff", "nsubstratencontact", "pdiffusion"} <= layers


def test_nwell_ring_width_below_rule_fails():
    with pytest.raises(RuleError, match="licon.7"):
        nwell_ring("probe", width=RING_WIDTH.value - 5)


def test_nwell_ring_well_covers_device():
    cell = nwell_ring("probe", fingers=2)
    wells = [rect for layer, rect in cell.layout.shapes if layer == "nwell"]
    diffusion = [rect for layer, rect in cell.layout.shapes if layer == "pdiffusion"]
    assert any(well.contains(diffusion[0]) for well in wells)


def dnw_probe(**changes):
    args = dict(name="probe", patterns=[["M", "M"]], terminals={"M": ("G", "S", "D")},
                w=1000, l=500, ports=["D", "G", "S"])
    args.update(changes)
    return dnw_enclosure(**args)


def test_dnw_ports_end_with_wells():
    assert subckt_ports(dnw_probe().spice) == ["D", "G", "S", "VPW", "VNW"]


def test_dnw_encloses_ring_rules():
    cell = dnw_probe()
    deep = [rect for layer, rect in cell.layout.shapes if layer == "dnwell"]
    wells = [rect for layer, rect in cell.layout.shapes if layer == "nwell"]
    taps = [rect for layer, rect in cell.layout.shapes if layer == "psubstratepdiff"]
    assert len(deep) == 1
    outer = wells[0]
    for rect in wells[1:]:
        outer = outer.union(rect)
    # N-well reaches 0.4 um past the deep n-well; the p-tap lies inside it
    assert outer.x0 == deep[0].x0 - 400 and outer.y1 == deep[0].y1 + 400
    assert all(deep[0].contains(tap) for tap in taps)


def test_dnw_ring_width_below_rule_fails():
    with pytest.raises(RuleError, match="licon.7"):
        dnw_probe(width=RING_WIDTH.value - 5)


def test_dnw_garbled_terminals_fail():
    with pytest.raises(RuleError):
        dnw_probe(terminals={"M": ("G", "S")})


def test_dnw_unknown_port_fails():
    with pytest.raises(RuleError, match="no metal"):
        dnw_probe(ports=["D", "G", "X"])


def test_output_does_not_depend_on_hash_seed():
    script = ("import hashlib; from vantil.cells import CELLS, EDGES, build_cell; "
              "print(hashlib.sha256(''.join(build_cell(n).tcl + build_cell(n).spice "
              "for n in [*CELLS, *EDGES]).encode()).hexdigest())")
    digests = set()
    for seed in ("1", "2", "3"):
        result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                                check=True, cwd=ROOT, env={"PYTHONHASHSEED": seed})
        digests.add(result.stdout)
    assert len(digests) == 1
