"""The forecast's finger-split netlist and its merge by the project's extraction."""

import pytest

from tests.fingers import split
from vantil.extraction import extract

SCHEMATIC = """* case
.subckt csa IN OUT VDDA VSSA
XM1 fa IN tail tail sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1 ad='W * 0.29' mult=3 m=3
XR3 VSSA sa VSSA sky130_fd_pr__res_xhigh_po W=1.41 L=18 mult=2 m=2
XCF OUT IN sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
.ends
"""


def test_split_writes_sizes_as_magic_does():
    text, fingers, dummies = split(SCHEMATIC)
    print(text)
    assert (fingers, dummies) == (6, 4)
    assert "XM1_F3 fa IN tail tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.25" in text
    assert "XM1_DL tail tail tail tail sky130_fd_pr__pfet_01v8" in text


def test_merge_gives_back_the_schematic_counts():
    text, _, _ = split(SCHEMATIC)
    merged, done = extract(text, 84.03, wiring=False)
    print(merged)
    assert "XM1_F1 fa IN tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 pd=20.58 as=2.9 ps=20.58 m=3 mult=3" in merged
    assert "XCF_F1 OUT IN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 m=1 mf=1" in merged
    assert merged.count("sky130_fd_pr__res_xhigh_po ") == 2
    assert sorted(done["dropped"]) == ["XM1_DL", "XM1_DR", "XR3_DL", "XR3_DR"]


def test_split_refuses_a_device_without_its_size():
    with pytest.raises(ValueError, match="no W and L"):
        split(SCHEMATIC.replace(" W=10", ""))
