"""The forecast's netlists: the finger split, its merge and the extracted blocks joined."""

import pytest

from tests.blocks_top import flat_lines, top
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


def test_blocks_join_flat_with_unique_names():
    text = ("* block\n.subckt csa_tail pbias tail pcas VDDA\n"
            "X0 tail pcas tm VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.7 pd=5.28 as=0.7 ps=5.28 m=55 mult=55\n"
            "Cw4 VDDA untied_substrate 1.2e-13\nRfloat0 untied_substrate 0 1e15\n.ends csa_tail\n")
    lines = flat_lines("csa_tail", text)
    print(lines)
    assert lines[0].startswith("X0_csa_tail tail pcas tm VDDA sky130_fd_pr__pfet_01v8 w=5")
    assert lines[1] == "Cw4_csa_tail VDDA untied_substrate_csa_tail 1.2e-13"
    assert lines[2] == "Rfloat0_csa_tail untied_substrate_csa_tail 0 1e15"


def test_blocks_top_refuses_a_missing_block(tmp_path):
    with pytest.raises(ValueError, match="csa_input.spice is missing"):
        top(tmp_path)
