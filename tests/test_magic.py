"""Magic Tcl writer."""

import pytest

from vantil.magic import Layout, Rect
from vantil.rules import RuleError


def test_rect_on_grid():
    assert Rect(0, 0, 1000, 5).height == 5


@pytest.mark.parametrize("coords", [(0, 0, 1002, 100), (3, 0, 100, 100), (0, 0, 100.0, 100)])
def test_rect_off_grid_fails(coords):
    with pytest.raises(RuleError):
        Rect(*coords)


def test_empty_rect_fails():
    with pytest.raises(RuleError):
        Rect(0, 0, 0, 100)


def test_paint_writes_internal_units():
    layout = Layout("unit")
    layout.paint("metal1", Rect(0, 0, 1000, 500))
    tcl = layout.tcl()
    assert tcl.splitlines()[0].startswith("# unit")
    assert "box values 0 0 200 100\npaint metal1" in tcl


def test_unknown_layer_fails():
    with pytest.raises(RuleError, match="unknown Magic layer"):
        Layout("bad").paint("nokit_metal", Rect(0, 0, 100, 100))


def test_port_on_poly_fails():
    with pytest.raises(RuleError, match="metal"):
        Layout("bad").port("A", "polysilicon", Rect(0, 0, 100, 100))


def test_port_twice_fails():
    layout = Layout("twice")
    layout.port("A", "metal1", Rect(0, 0, 300, 300))
    with pytest.raises(RuleError, match="twice"):
        layout.port("A", "metal1", Rect(0, 400, 300, 700))


def test_ports_are_numbered_in_order():
    layout = Layout("order")
    layout.paint("metal1", Rect(0, 0, 300, 700))
    layout.port("B", "metal1", Rect(0, 0, 300, 300))
    layout.label("inner", "metal1", Rect(0, 300, 300, 400))
    layout.port("A", "metal1", Rect(0, 400, 300, 700))
    assert [p.name for p in layout.ports()] == ["B", "A"]
    tcl = layout.tcl()
    assert "label B c metal1\nport make 1" in tcl
    assert "label A c metal1\nport make 2" in tcl


def test_instance_off_grid_fails():
    with pytest.raises(RuleError):
        Layout("parent").instance("child", 7, 0)


def test_label_with_space_fails():
    with pytest.raises(RuleError):
        Layout("bad").label("A B", "metal1", Rect(0, 0, 100, 100))
