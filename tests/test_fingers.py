"""Finger-split netlist of the extraction forecast"""

from pathlib import Path

import pytest
from fingers import split

from vantil.schematic import sections

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "spice" / "csa.spice"

CASE = (Path(__file__).parent / "cases" / "fingers_cell.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_case_splits_into_fingers_and_dummies():
    text, fingers, dummies = split(CASE)
    lines = devices(text)
    assert (fingers, dummies) == (3 + 2 + 4, 2 + 2)
    nmos = [line for line in lines if line[0].startswith("XN1_")]
    assert [line[0] for line in nmos] == ["XN1_F1", "XN1_F2", "XN1_F3", "XN1_DL", "XN1_DR"]
    assert all(line[1:5] == ["Y", "A", "s", "VSS"] for line in nmos[:3])
    assert all(line[1:5] == ["s", "VSS", "VSS", "VSS"] for line in nmos[3:])
    assert all(line[6:] == ["ad=0.58", "pd=4.58", "as=0.58", "ps=4.58", "w=2", "l=1"] for line in nmos)
    units = [line for line in lines if line[0].startswith("XC1_")]
    assert len(units) == 4 and all(line[4:] == ["w=10", "l=10"] for line in units)


@pytest.mark.parametrize("old, new, message", [
    ("+ mult=3 m=3", "+ mult=3 m=2", "unequal"),
    ("+ mult=3 m=3", "+ mult=three m=three", "unreadable"),
    ("+ mult=3 m=3", "+ L2=1", "no mult"),
    ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_var_lvt", "no rule"),
    ("XR1 s VSS VSS", "XR1 s VSS", "3 pins"),
])
def test_garbled_lines_fail(old, new, message):
    assert old in CASE
    with pytest.raises(ValueError, match=message):
        split(CASE.replace(old, new))


def test_netlist_without_devices_fails():
    with pytest.raises(ValueError, match="no devices"):
        split("* empty\n.subckt cell A\n.ends\n")


def test_leading_continuation_fails():
    with pytest.raises(ValueError, match="continuation"):
        split("+ mult=2\n")


def test_csa_fingers_match_the_device_table():
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: run make netlists first"
    table = [device for _, group in sections() for device in group]
    expected = sum(sizes.get("mult", sizes.get("MF", 1)) for _, _, _, sizes in table)
    text, fingers, dummies = split(SCHEMATIC.read_text())
    mos = sum(1 for kind, *_ in table if kind in ("nfet", "pfet"))
    resistors = sum(1 for kind, *_ in table if kind == "res")
    print(f"{len(table)} devices, {fingers} fingers, strips and units, {dummies} dummies")
    assert fingers == expected
    assert dummies == 2 * (mos + resistors)
    assert len(devices(text)) == fingers + dummies
