"""Current mirror, p-tap ring and their ports."""

import subprocess
import sys
from pathlib import Path

import pytest

from layout import (CLAIMS, DEVICE_LAYERS, CheckError, Label, Placement, built, claim, claimed_cells,
                    drop_labels, label_problems, labels, mag_ports, mos_devices, off_centre,
                    placement, read_gds, report, shift, subckt_ports)
from vantil.primitives import current_mirror, diff_pair, dnw_enclosure, nwell_ring, ptap_ring
from vantil.primitives.rings import RING_WIDTH
from vantil.rules import RuleError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "ports"

MOS_CELLS = claimed_cells("current_mirror", "diff_pair", "dnw_sinks", "sink_pair")


def built_ports(name):
    return subckt_ports(built(name, "spice").read_text(), name, f"{name}.spice")


# Port labels of the built cells

def test_port_labels_match_subckt(cell_name):
    ports = built_ports(cell_name)
    found = labels(read_gds(built(cell_name, "gds")))
    print(f"{cell_name}: .subckt {ports}, GDS labels "
          f"{[f'{label.text}@{label.layer}/{label.datatype}' for label in found]}")
    assert label_problems(found, ports) == []


def test_port_order_matches_subckt(cell_name):
    ports = built_ports(cell_name)
    order = mag_ports(built(cell_name, "mag").read_text(), f"{cell_name}.mag")
    print(f"{cell_name}: .subckt {ports}, .mag port order {order}")
    assert order == ports


def made_up(*names, layer=68, datatype=5):
    return [Label(name, layer, datatype, 0, 0) for name in names]


def test_label_check_passes_exact_ports():
    assert label_problems(made_up("IN", "OUT", "VSS"), ["IN", "OUT", "VSS"]) == []


@pytest.mark.parametrize("found, problem", [
    (made_up("IN", "VSS"), "port OUT has 0 labels"),
    (made_up("IN", "OUT", "VSS", "G"), "label G on 68/5 is no port"),
    (made_up("IN", "OUT", "OUT", "VSS"), "port OUT has 2 labels"),
    (made_up("IN", "OUT") + made_up("VSS", datatype=20), "label VSS is on 68/20"),
])
def test_label_check_finds_wrong_labels(found, problem):
    problems = label_problems(found, ["IN", "OUT", "VSS"])
    print(f"{[label.text for label in found]}: {problems}")
    assert any(problem in line for line in problems)


def test_label_check_finds_repeated_port():
    assert "port IN is listed 2 times" in label_problems(made_up("IN"), ["IN", "IN"])


def test_gds_without_a_label_fails(cell_name, tmp_path):
    layout = read_gds(built(cell_name, "gds"))
    ports = built_ports(cell_name)
    drop_labels(layout, ports[0])
    layout.write(str(tmp_path / f"{cell_name}.gds"))
    problems = label_problems(labels(read_gds(tmp_path / f"{cell_name}.gds")), ports)
    print(f"{cell_name} without {ports[0]}: {problems}")
    assert f"port {ports[0]} has 0 labels" in problems


@pytest.mark.parametrize("kind", ["gds", "mag", "spice"])
def test_missing_build_file_fails(kind, tmp_path):
    with pytest.raises(CheckError, match="run make first"):
        built("probe", kind, build=tmp_path)


def test_garbled_gds_fails():
    with pytest.raises(CheckError, match="not readable GDS"):
        read_gds(CASES / "garbled_stream.txt")


def test_mag_order_differs_when_swapped():
    order = mag_ports((CASES / "swapped.mag").read_text())
    print(f"swapped.mag: {order}")
    assert order == ["OUT", "IN", "VSS"]


@pytest.mark.parametrize("case, message", [
    ("port_without_label.mag", "without a label"),
    ("port_index_garbled.mag", "port index"),
    ("port_index_clash.mag", "both IN and OUT"),
    ("no_ports.mag", "no ports"),
    ("label_line_short.mag", "cannot read label"),
])
def test_garbled_mag_fails(case, message):
    with pytest.raises(CheckError, match=message):
        mag_ports((CASES / case).read_text(), case)


@pytest.mark.parametrize("case, message", [
    ("two_subckt.spice", "2 .subckt lines"),
    ("no_ports.spice", "no ports"),
])
def test_garbled_subckt_fails(case, message):
    with pytest.raises(CheckError, match=message):
        subckt_ports((CASES / case).read_text(), "probe", case)


# Common-centroid placement of the MOS arrays

def mos_placement(name, layout=None):
    layout = layout or read_gds(built(name, "gds"))
    return placement(layout, "mos", built(name, "spice").read_text())


def test_every_claiming_generator_has_cells():
    for generator in CLAIMS:
        assert claimed_cells(generator), f"no cell of the library calls {generator}"


@pytest.mark.parametrize("name", MOS_CELLS)
def test_mos_array_is_common_centroid(name):
    _, axes = claim(name)
    found = mos_placement(name)
    report(name, found)
    assert len(found.groups) >= 2, f"{name} has matched devices {sorted(found.groups)}"
    assert off_centre(found, axes) == []


@pytest.mark.parametrize("name", MOS_CELLS)
@pytest.mark.parametrize("step, fails", [(5, False), (6, True)])
def test_mos_gates_moved_in_x(name, step, fails):
    for group in sorted(mos_placement(name).groups):
        layout = read_gds(built(name, "gds"))
        shift(layout, mos_placement(name, layout).groups[group], DEVICE_LAYERS["mos"], step, 0)
        problems = off_centre(mos_placement(name, layout), "x")
        print(f"{name}: {group} gates moved {step} nm in x: {problems}")
        assert bool(problems) == fails
        assert all(group in line for line in problems)


@pytest.mark.parametrize("name", [n for n in MOS_CELLS if "y" in claim(n)[1]])
@pytest.mark.parametrize("step, fails", [(5, False), (6, True)])
def test_mos_gates_moved_in_y(name, step, fails):
    # Poly over one diffusion row cannot move a gate in y, so the traced gates are moved
    found = mos_placement(name)
    for group, region in found.groups.items():
        moved = Placement({**found.groups, group: region.moved(0, step)}, found.centre)
        problems = off_centre(moved, "y")
        print(f"{name}: {group} gates moved {step} nm in y: {problems}")
        assert bool(problems) == fails


@pytest.mark.parametrize("name", MOS_CELLS)
def test_mos_gds_without_labels_fails(name):
    layout = read_gds(built(name, "gds"))
    drop_labels(layout)
    with pytest.raises(CheckError, match="labelled nothing"):
        mos_placement(name, layout)


@pytest.mark.parametrize("name", MOS_CELLS)
def test_mos_netlist_of_other_terminals_fails(name):
    # Rename the drain of every matched device to a net that no diffusion carries
    lines = []
    for line in built(name, "spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] == "X" and words[2] not in (words[3], words[4]):
            words[1] += "_UNKNOWN"
        lines.append(" ".join(words))
    with pytest.raises(CheckError, match="matches no device"):
        placement(read_gds(built(name, "gds")), "mos", "\n".join(lines))


@pytest.mark.parametrize("case, message", [
    ("short_instance.spice", "cannot read MOS line"),
    ("no_mos.spice", "no MOS instances"),
])
def test_garbled_mos_netlist_fails(case, message):
    with pytest.raises(CheckError, match=message):
        mos_devices((CASES / case).read_text(), case)


def test_mirror_dummies_are_off():
    cell = current_mirror("probe", "nfet", fingers=2)
    dummies = [line.split() for line in cell.spice.splitlines() if line.startswith("XD")]
    # Dummies are off: gate and source on the rail
    assert len(dummies) == 2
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
