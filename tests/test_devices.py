"""Row generator."""

import pytest

from vantil.devices import ShortError, orient, parse_pattern, row
from vantil.rules import RuleError

MIRROR = {"A": ("G", "S", "G"), "B": ("G", "S", "OUT")}


def draw(**changes):
    args = dict(name="probe", kind="nfet", pattern="A B B A", terminals=MIRROR,
                w=1000, l=500, body="S")
    args.update(changes)
    return row(**args)


def test_abba_shares_source():
    assert orient("A B B A", MIRROR) == ["G", "S", "OUT", "S", "G"]


def test_width_on_rule_passes():
    assert len(draw(w=420).devices) == 4


def test_width_below_rule_fails():
    with pytest.raises(RuleError, match="difftap.2"):
        draw(w=415)


def test_length_on_rule_passes():
    assert len(draw(l=150).devices) == 4


def test_length_below_rule_fails():
    with pytest.raises(RuleError, match="poly.1a"):
        draw(l=145)


@pytest.mark.parametrize("change", [{"w": 1002}, {"l": 503}, {"w": 1000.0}])
def test_off_grid_fails(change):
    with pytest.raises(RuleError, match="grid|integer"):
        draw(**change)


def test_shorting_pattern_fails():
    pair = {"A": ("G", "SA", "DA"), "B": ("G", "SB", "DB")}
    with pytest.raises(ShortError, match="shorted"):
        draw(pattern="A B", terminals=pair)


def test_shorting_pattern_late_in_row_fails():
    terminals = dict(MIRROR, C=("G", "X", "Y"))
    with pytest.raises(ShortError, match="finger 4"):
        draw(pattern="A B B A C", terminals=terminals)


@pytest.mark.parametrize("terminals", [
    {"A": ("G", "S")},                                    # two terminals
    {"A": ("G", "S", "G")},                               # B missing
    {"A": ("G", "S", "G"), "B": ("G", "S", "1OUT")},      # bad net name
    {"A": ("G", "S", "G"), "B": {"g": "G", "s": "S"}},    # dict without drain
    {"A": ("G", "S", "G"), "B": ("G", "S", "OUT"), "C": ("G", "S", "G")},
    [("G", "S", "G")],
])
def test_garbled_terminal_map_fails(terminals):
    with pytest.raises(RuleError):
        draw(terminals=terminals)


@pytest.mark.parametrize("pattern", ["", "A B-B A", ["A", 3]])
def test_garbled_pattern_fails(pattern):
    with pytest.raises(RuleError):
        parse_pattern(pattern)


def test_unknown_kind_fails():
    with pytest.raises(RuleError, match="nfet or pfet"):
        draw(kind="nokit_fet")


def test_netlist_has_one_line_per_finger():
    lines = draw(kind="pfet").devices
    assert lines[0] == "XA1 G G S S sky130_fd_pr__pfet_01v8 L=0.5 W=1"
    assert [line.split()[0] for line in lines] == ["XA1", "XB1", "XB2", "XA2"]


def test_pfet_row_has_well_and_ntap():
    layers = {layer for layer, _ in draw(kind="pfet").layout.shapes}
    assert {"nwell", "nsubstratendiff", "pdiffusion"} <= layers
    assert "ndiffusion" not in layers


def test_joined_nets_get_metal2():
    drawn = draw()
    # G is both a drain bus and a gate bus, S a source bus and the tap
    assert [layer for layer, _ in drawn.nets["G"]] == ["metal1", "metal1", "metal2"]
    assert [layer for layer, _ in drawn.nets["S"]] == ["metal1", "metal1", "metal2"]
    assert [layer for layer, _ in drawn.nets["OUT"]] == ["metal1"]


def test_every_finger_gets_a_poly_contact():
    drawn = draw(pattern="A B B A A B B A")
    contacts = [rect for layer, rect in drawn.layout.shapes if layer == "polycont"]
    assert len(contacts) == 8
