"""The project's extraction: merged fingers, dropped dummies and the MiM area term."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vantil.extraction import ExtractionError, extract, merge, mim_area_af_um2, read, remove_mim_area

ROOT = Path(__file__).resolve().parent.parent
MAGIC = ROOT / "build" / "magic"
OWN = ROOT / "build" / "pex"
UNITS = ROOT / "tests" / "cases" / "mim_units.toml"
BLOCKS_REPORT = ROOT / "build" / "signoff" / "csa_blocks" / "report.json"
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"

AREA = 84.03
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def netlist(*lines, ports="a b c d"):
    return "\n".join(["* case", f".subckt cell {ports}", *lines, ".ends cell"]) + "\n"


def capacitance(text, one, other):
    """Total capacitance between two nets over a netlist's C lines."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and {words[1], words[2]} == {one, other}:
            total += float(words[3])
    return total


def built(path):
    assert path.is_file(), f"{path} is missing: run make first"
    return path.read_text()


# The tech file

def test_area_term_is_read_from_the_default_variant():
    assert mim_area_af_um2() == pytest.approx(AREA)


def test_tech_file_without_the_term_fails(tmp_path):
    tech = tmp_path / "sky130A.tech"
    tech.write_text("extract\n style ngspice variants ()\n variants ()\n defaultareacap allm4 metal4 8.42\nend\n")
    with pytest.raises(ExtractionError, match="found 0"):
        mim_area_af_um2(tech)


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="cannot read the Magic tech file"):
        mim_area_af_um2(tmp_path / "none.tech")


# Merging

FINGER = f"{PFET} ad=1.4 pd=10.28 as=2.65 ps=20.53 w=10 l=0.25"


def test_fingers_with_drain_and_source_swapped_merge():
    text = netlist(f"X0 a b c d {FINGER}",
                   f"X1 c b a d {FINGER}",
                   f"X2 a b c d {FINGER}")
    merged, dropped = merge(read(text))
    assert dropped == [] and len(merged.devices) == 1
    device = merged.devices[0]
    print(device)
    assert device.count == 3 and device.nodes == ["a", "b", "c", "d"]

    # Keep the diffusion in total: two fingers give a=1.4, one gives a=2.65
    assert device.params["ad"] * 3 == pytest.approx(1.4 * 2 + 2.65)
    assert device.params["as"] * 3 == pytest.approx(2.65 * 2 + 1.4)
    assert device.params["pd"] * 3 == pytest.approx(10.28 * 2 + 20.53)
    line = extract(text, AREA)[0].splitlines()[3]
    assert line.endswith("m=3 mult=3"), line


def test_fingers_of_other_sizes_or_nets_stay_apart():
    text = netlist(f"X0 a b c d {FINGER}",
                   f"X1 a b c d {FINGER.replace('l=0.25', 'l=0.5')}",
                   f"X2 a c c d {FINGER}")
    merged, _ = merge(read(text))
    assert sorted(device.count for device in merged.devices) == [1, 1, 1]


def test_shorted_dummy_is_dropped_and_a_tied_one_kept():
    text = netlist(f"X0 d d d d {FINGER}", f"X1 a d d d {FINGER}")
    merged, dropped = merge(read(text))
    assert [device.name for device in dropped] == ["X0"]
    assert [device.name for device in merged.devices] == ["X1"]


def test_resistor_strips_stay_strips():
    strip = "sky130_fd_pr__res_xhigh_po_0p35 l=28.8"
    text = netlist(f"X0 a b d {strip}", f"X1 a b d {strip}")
    out, done = extract(text, AREA)
    assert done["merged"] == 2
    assert f"X0 a b d {strip}" in out and f"X1 a b d {strip}" in out


def test_ngspice_ignores_m_on_a_lone_strip(tmp_path):
    assert LIB.is_file(), f"{LIB} is missing"
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "strip.sp").write_text(
        "* one strip with m=1 and one with m=2\n"
        f".lib {LIB} tt\n"
        "V1 a 0 1\nX1 a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=10 m=1\n"
        "V2 b 0 1\nX2 b 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=10 m=2\n"
        ".control\nop\nprint -i(V1)\nprint -i(V2)\n.endc\n.end\n")
    currents = run(tmp_path, "strip.sp", ("v1", "v2"))
    print(f"m=1: {currents['v1']:.6e} A, m=2: {currents['v2']:.6e} A")
    assert currents["v2"] == pytest.approx(currents["v1"], rel=1e-9)


def test_untied_substrate_resistors_are_kept():
    text = netlist("X0 a b d sky130_fd_pr__res_xhigh_po_0p35 l=7.5", "Cw0 a untied_substrate 1e-15",
                   "Rfloat0 untied_substrate 0 1e15", "Rsubstrate untied_substrate 0 1m")
    out, _ = extract(text, AREA)
    assert "Rfloat0 untied_substrate 0 1e15" in out and "Rsubstrate untied_substrate 0 1m" in out
    assert "Cw0 a untied_substrate 1e-15" in out


# The MiM area term

def test_area_term_comes_off_the_plates_in_either_order():
    for cap in ("Cw0 a b 20e-15", "Cw0 b a 20e-15"):
        text = netlist(f"X0 a b {MIM} l=10 w=10", f"X1 a b {MIM} l=10 w=10", cap, "Cw1 a c 2e-15")
        corrected, removed = remove_mim_area(merge(read(text))[0], AREA)
        left = {frozenset(c.nodes): c.params["value"] for c in corrected.capacitors}
        print(f"{cap}: {left}")
        assert left[frozenset("ab")] == pytest.approx(20e-15 - 2 * 100 * AREA * 1e-18)
        assert left[frozenset("ac")] == pytest.approx(2e-15)
        assert sum(removed.values()) == pytest.approx(2 * 100 * AREA * 1e-18)


def test_units_merge_with_m_and_mf():
    text = netlist(f"X0 a b {MIM} l=10 w=10", f"X1 a b {MIM} l=10 w=10", "Cw0 a b 20e-15")
    out, _ = extract(text, AREA)
    assert f"X0 a b {MIM} w=10 l=10 m=2 mf=2" in out


def test_mim_just_short_of_its_term_fails():
    term = 100 * AREA * 1e-18
    text = netlist(f"X7 a b {MIM} l=10 w=10", f"Cw0 a b {term * 0.999:.6e}")
    with pytest.raises(ExtractionError, match="MiM X7 between a and b"):
        extract(text, AREA)
    extract(netlist(f"X7 a b {MIM} l=10 w=10", f"Cw0 a b {term * 1.001:.6e}"), AREA)


def test_mim_with_no_capacitance_between_its_plates_fails():
    with pytest.raises(ExtractionError, match="MiM X0"):
        extract(netlist(f"X0 a b {MIM} l=10 w=10", "Cw0 a c 20e-15"), AREA)


# Refusals

@pytest.mark.parametrize("line, message", [
    ("X0 a b c d sky130_fd_pr__nfet_05v0_nvt ad=1 pd=1 as=1 ps=1 w=1 l=1", "X0 is of unknown model"),
    ("X0 a b c sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1", "needs 4 nodes"),
    (f"X0 a b c d {PFET} ad=1 pd=1 as=1 w=1 l=1", "lacks ps"),
    (f"X0 a b c d {PFET} ad=1 pd=1 as=1 ps=1 w=1 l=1 nf=2", "unknown nf"),
    (f"X0 a b c d {PFET} ad=1 pd=1 as=1 ps=1 w=1 l=1 m=2 mult=3", "mult or mf that differs"),
    (f"X0 a b c d {PFET} ad=1 pd=1 as=1 ps=1 w=one l=1", "not a number"),
    ("Cw0 a b", "needs two nodes and a value"),
    ("Lw0 a b 1n", "cannot read element"),
    (".option scale=1e-6", "cannot read directive"),
])
def test_garbled_line_fails_naming_it(line, message):
    text = netlist(f"X9 a b c d {FINGER}", line)
    with pytest.raises(ExtractionError, match=message) as caught:
        extract(text, AREA)
    assert "line 4" in str(caught.value)


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    ("* nothing\n.subckt cell a b\n.ends cell\n", "holds no devices"),
    ("* wiring only\n.subckt cell a b\nCw0 a b 1e-15\n.ends cell\n", "holds no devices"),
    (f"* cut short\n.subckt cell a b c d\nX0 a b c d {FINGER}\n", "has no .ends"),
])
def test_empty_or_cut_netlist_fails(text, message):
    with pytest.raises(ExtractionError, match=message):
        extract(text, AREA)


# Extracted cells

def magic_units(tmp_path):
    """Magic's own netlists of the bare units, from signoff extract."""
    assert shutil.which("signoff"), "signoff is not installed"
    result = subprocess.run(["signoff", "extract", str(UNITS.relative_to(ROOT)), "--to", str(tmp_path / "x"),
                             "--out", str(tmp_path / "o")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return {cell: (tmp_path / "x" / f"{cell}.spice").read_text() for cell in ("csa_input_cf", "csa_vref_cvm")}


def test_bare_units_keep_no_more_than_their_edges(tmp_path):
    # Bound each unit by the tech file's metal 4 edge over metal 3 (70.52 aF/um) round it
    texts = magic_units(tmp_path)
    for cell, top, bottom, side in (("csa_input_cf", "OUT", "IN", 6.9), ("csa_vref_cvm", "vm", "VSSA", 10.0)):
        before = capacitance(texts[cell], top, bottom)
        after = capacitance(extract(texts[cell], AREA)[0], top, bottom)
        edge = 70.52e-18 * 4 * side
        print(f"{cell} ({side} um): {before * 1e15:.3f} fF from Magic, {after * 1e15:.3f} fF left, "
              f"edge term {edge * 1e15:.3f} fF")
        assert before - after == pytest.approx(AREA * 1e-18 * side * side)
        assert 0 < after <= edge
    assert capacitance(extract(texts["csa_input_cf"], AREA)[0], "OUT", "IN") < 1.5e-15


@pytest.mark.parametrize("cell, bias", [
    ("csa_input", {"fa": 0.4, "IN": 0.7, "tail": 1.45, "fb": 0.45, "vref_f": 0.72, "OUT": 0.9, "VSSA": 0}),
    ("csa_reset", {"IN": 0.7, "vref": 0.72, "pbl": 1.0, "nb": 0.6, "OUT": 0.9, "VDDA": 1.8, "VSSA": 0}),
])
def test_merged_block_draws_the_port_currents_of_its_fingers(tmp_path, cell, bias):
    fingers = built(MAGIC / f"{cell}.spice").replace(f".subckt {cell} ", ".subckt fingers ")
    merged = built(OWN / f"{cell}.spice").replace(f".subckt {cell} ", ".subckt merged ")
    ports = re.search(r"^\.subckt merged (.*)$", merged, re.M)[1].split()
    lines = ["* per-finger and merged netlists at one operating point", f".lib {LIB} tt", fingers, merged,
             ".options reltol=1e-7 abstol=1e-16 vntol=1e-9"]
    for kind in ("fingers", "merged"):
        lines.append(f"X{kind} {' '.join(f'{kind}_{port}' for port in ports)} {kind}")
        lines += [f"V{kind}_{port} {kind}_{port} 0 {bias[port]}" for port in ports]
    lines += [".control", "op", *[f"print -i(v{kind}_{port.lower()})" for kind in ("fingers", "merged")
                                  for port in ports], ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "op.sp").write_text("\n".join(lines) + "\n")
    currents = run(tmp_path, "op.sp", [f"v{kind}_{port.lower()}" for kind in ("fingers", "merged")
                                         for port in ports])
    for port in ports:
        one, other = currents[f"vfingers_{port.lower()}"], currents[f"vmerged_{port.lower()}"]
        print(f"{cell} {port}: fingers {one:.9e} A, merged {other:.9e} A")
        assert other == pytest.approx(one, rel=1e-6, abs=1e-18)
    assert max(abs(value) for value in currents.values()) > 1e-6, "no port draws any current"


def run(folder, deck, names):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert LIB.is_file(), f"{LIB} is missing"
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    found = {name.lower(): float(value) for name, value in
             re.findall(r"^-i\((\w+)\) = ([-0-9.eE+]+)$", result.stdout, re.M)}
    missing = [name for name in names if name not in found]
    assert not missing, f"ngspice printed no current for {missing}:\n{result.stdout}"
    return found


def test_power_on_holds_magic_capacitance_less_the_area_terms():
    # Stand in for signoff's half-of-Magic check, which CT's 16 units of 10 um fail
    magic, own = built(MAGIC / "csa_power_on.spice"), built(OWN / "csa_power_on.spice")
    totals = [sum(float(line.split()[3]) for line in text.splitlines() if line[:1] in "Cc")
              for text in (magic, own)]
    hand = 16 * 10 * 10 * AREA * 1e-18
    print(f"csa_power_on: Magic {totals[0] * 1e15:.3f} fF, own {totals[1] * 1e15:.3f} fF, "
          f"16 area terms {hand * 1e15:.3f} fF")
    assert totals[0] - totals[1] == pytest.approx(hand, rel=1e-4)
    assert len(re.findall(rf"^X\S+ tmr VSSA {MIM} w=10 l=10 m=16 mf=16$", own, re.M)) == 1


def test_feedback_capacitance_matches_a_hand_figure():
    # Hand: the kit's MiM at 6.9 um drawn, 0.025 um narrower in silicon
    # (camimc 2.00 fF/um2, cpmimc 0.19 fF/um at typical), plus the top plate's
    # tab over the bottom plate's 0.14 um rim (0.4 x 0.14 um2 at 84.03 aF/um2).
    # The 1.5 fF window catches the 4.0 fF area term kept or taken twice.
    side = 6.9 - 0.025
    hand = 2.00 * side * side + 0.19 * 4 * side + 0.4 * 0.14 * AREA * 1e-3
    report = json.loads(built(BLOCKS_REPORT))
    figure = report["figures"]["spec.cf_ff"]
    print(f"cf at tt: {figure:.3f} fF from the cf bench on the project's extraction, hand {hand:.3f} fF")
    assert figure == pytest.approx(hand, abs=1.5)
