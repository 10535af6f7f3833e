"""Block wiring: widths, spacings and via stacks"""

import pytest

from vantil.magic import Layout, Rect
from vantil.rules import RuleError
from vantil.wiring import Wiring, pad_sizes


def wiring(obstacles=()):
    return Wiring(Layout("wires"), obstacles=list(obstacles))


@pytest.mark.parametrize("layer, least, rule", [
    ("metal1", 140, "m1.1"), ("metal2", 140, "m2.1"), ("metal3", 300, "m3.1"), ("metal4", 300, "m4.1")])
def test_width_below_rule_fails_naming_it(layer, least, rule):
    wiring().path("A", layer, [(0, 0), (5000, 0)], width=least)
    with pytest.raises(RuleError, match=rule):
        wiring().path("A", layer, [(0, 0), (5000, 0)], width=least - 10)


def test_width_off_the_centre_grid_fails():
    with pytest.raises(RuleError, match="10 nm"):
        wiring().path("A", "metal3", [(0, 0), (5000, 0)], width=305)


def test_slanted_segment_fails():
    with pytest.raises(RuleError, match="x.3a"):
        wiring().path("A", "metal2", [(0, 0), (1000, 1000)])


@pytest.mark.parametrize("layer", ["locali", "polysilicon", "metal5"])
def test_other_layers_fail(layer):
    with pytest.raises(RuleError, match="wires run on"):
        wiring().path("A", layer, [(0, 0), (1000, 0)])


def test_path_extends_square_past_its_ends():
    rects = wiring().path("A", "metal3", [(0, 0), (1000, 0), (1000, 2000)])
    assert rects[0] == Rect(-150, -150, 1150, 150)
    assert rects[1] == Rect(850, -150, 1150, 2150)


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_spacing_just_short_fails_in_either_order(first, second):
    w = wiring()
    w.path(first, "metal3", [(0, 0), (5000, 0)])
    with pytest.raises(RuleError, match="m3.2"):
        w.path(second, "metal3", [(0, 595), (5000, 595)])
    w.path(second, "metal3", [(0, 600), (5000, 600)])


def test_wide_metal_needs_wide_spacing():
    w = wiring()
    w.path("A", "metal3", [(0, 0), (10000, 0)], width=3010)
    with pytest.raises(RuleError, match="m3.3d"):
        w.path("B", "metal3", [(0, 1505 + 395 + 150), (10000, 1505 + 395 + 150)])
    w.path("B", "metal3", [(0, 1505 + 400 + 150), (10000, 1505 + 400 + 150)])


def test_same_net_may_touch():
    w = wiring()
    w.path("A", "metal2", [(0, 0), (5000, 0)])
    w.path("A", "metal2", [(2000, 0), (2000, 3000)])


def test_shape_of_no_net_may_not_be_touched():
    w = wiring([("metal2", Rect(0, 1000, 5000, 1300), None)])
    with pytest.raises(RuleError, match="no net"):
        w.path("A", "metal2", [(2000, 0), (2000, 3000)])


def test_part_metal_of_the_same_net_may_be_touched():
    w = wiring([("metal1", Rect(0, 1000, 5000, 1340), "A")])
    w.via("A", 2000, 1170, "metal1", "metal3")
    with pytest.raises(RuleError, match="net A"):
        w.via("B", 3000, 1170, "metal1", "metal3")


def test_via_pads_by_hand():
    # via 1 box 260 with 30 of metal 1 and metal 2 past it; via 2 box 280
    # with 45 of metal 2; metal 3 for its 0.24 um2 least area, 490 square
    assert pad_sizes("metal1", "metal3") == {"metal1": 320, "metal2": 370, "metal3": 490}
    # via 3 box 320 with 30 of metal 3 past it; metal 4 for its area
    assert pad_sizes("metal3", "metal4") == {"metal3": 490, "metal4": 490}


def test_via_stack_paints_every_cut():
    w = wiring()
    w.via("A", 0, 0, "metal1", "metal4")
    painted = {layer for layer, _ in w.layout.shapes}
    assert {"via1", "via2", "via3", "metal1", "metal2", "metal3", "metal4"} <= painted


@pytest.mark.parametrize("bottom, top", [("metal3", "metal1"), ("metal2", "metal2"), ("locali", "metal2")])
def test_via_stack_must_go_up_between_metals(bottom, top):
    with pytest.raises(RuleError, match="via stack"):
        wiring().via("A", 0, 0, bottom, top)


def test_off_grid_via_fails():
    with pytest.raises(RuleError, match="grid"):
        wiring().via("A", 2, 0, "metal1", "metal2")


def test_nets_near():
    w = wiring([("metal1", Rect(0, 0, 5000, 340), "IN"), ("metal1", Rect(0, 540, 5000, 880), "B"),
                ("metal1", Rect(0, 3000, 5000, 3340), "C")])
    assert w.nets_near("IN", "metal1", 1000) == {"B"}
    assert w.nets_near("IN", "metal1", 3000) == {"B", "C"}
