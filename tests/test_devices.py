"""Row generator."""

import itertools
import re

import pytest

from vantil import rules as R
from vantil.cells import lone_pair
from vantil.devices import ShortError, _farthest, latchup_reach, orient, parse_pattern, row, rows, with_dummies
from vantil.magic import NM_PER_UNIT, Layout, Rect
from vantil.primitives import diff_pair, ptap_ring, sink_pair
from vantil.rules import RuleError
from vantil.wiring import pad_sizes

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
    # G is both a drain bus and a gate bus, S a source bus and both taps
    assert [layer for layer, _ in drawn.nets["G"]] == ["metal1", "metal1", "metal2"]
    assert [layer for layer, _ in drawn.nets["S"]] == ["metal1", "metal1", "metal1", "metal2"]
    assert [layer for layer, _ in drawn.nets["OUT"]] == ["metal1"]


def test_every_finger_gets_a_poly_contact():
    drawn = draw(pattern="A B B A A B B A")
    contacts = [rect for layer, rect in drawn.layout.shapes if layer == "polycont"]
    assert len(contacts) == 8


# Diffusion breaks

SPLIT = {"A": ("G", "SA", "DA"), "B": ("G", "SB", "DB")}


def test_split_sources_without_break_fail():
    with pytest.raises(ShortError, match="diffusion break"):
        draw(pattern="A B B A", terminals=SPLIT)


def test_break_gives_each_segment_its_regions():
    regions = orient("A | B B | A", SPLIT)
    print(f"A | B B | A: {regions}")
    assert regions == ["SA", "DA", "DB", "SB", "DB", "DA", "SA"]


def test_mirrored_segments_get_mirrored_regions():
    regions = orient("A A | B B B B | A A", SPLIT)
    assert regions[:3] == regions[-3:][::-1]


def test_break_separates_diffusion():
    drawn = draw(pattern="A | B B | A", terminals=SPLIT)
    diffusion = sorted((rect for layer, rect in drawn.layout.shapes if layer == "ndiffusion"),
                       key=lambda rect: rect.x0)
    assert len(diffusion) == 3
    gaps = [b.x0 - a.x1 for a, b in zip(diffusion, diffusion[1:])]
    print(f"break gaps {gaps} nm")
    assert gaps == [270, 270]
    assert [line.split()[3] for line in drawn.devices] == ["SA", "SB", "SB", "SA"]


@pytest.mark.parametrize("pattern", ["| A B", "A B |", "A | | B", "A || B"])
def test_garbled_break_fails(pattern):
    with pytest.raises(RuleError):
        draw(pattern=pattern, terminals=SPLIT)


def test_sink_pair_is_common_centroid_by_rows():
    cell = sink_pair("probe", fingers=2)
    devices = [line.split() for line in cell.spice.splitlines()[1:-1]]
    active = [d for d in devices if d[2] == "G"]
    print("sinks:", " ".join(d[0] for d in devices))
    assert sum(1 for d in active if d[1] == "DA") == sum(1 for d in active if d[1] == "DB") == 4
    assert {d[3] for d in active if d[1] == "DA"} == {"SA"}
    assert {d[3] for d in active if d[1] == "DB"} == {"SB"}


@pytest.mark.parametrize("fingers", [1, 3, 0])
def test_sink_pair_bad_finger_count_fails(fingers):
    with pytest.raises(RuleError, match="fingers"):
        sink_pair("probe", fingers=fingers)


# Taps on both sides

def test_row_has_tap_above_and_below():
    drawn = draw()
    taps = [rect for layer, rect in drawn.layout.shapes if layer == "psubstratepcontact"]
    gates = [rect for layer, rect in drawn.layout.shapes if layer == "polycont"]
    diffusion = [rect for layer, rect in drawn.layout.shapes if layer == "ndiffusion"]
    assert len(taps) == 2
    low, high = sorted(taps, key=lambda rect: rect.y0)
    assert low.y1 < min(rect.y0 for rect in gates)
    assert high.y0 > max(rect.y1 for rect in diffusion)


def test_ring_row_has_no_tap():
    drawn = draw(tap=False)
    assert not [1 for layer, _ in drawn.layout.shapes if layer == "psubstratepcontact"]


# Latch-up reach, at the widest fingers the signed-off edge cells use

WIDEST = [
    ("LU.2", lambda w: lone_pair("probe", "nfet", w, 150), 26505),
    ("LU.3", lambda w: diff_pair("probe", "pfet", fingers=2, w=w, l=150), 25630),
    ("LU.2.1", lambda w: sink_pair("probe", fingers=2, w=w, l=150), 25085),
]


@pytest.mark.parametrize("rule, make, widest", WIDEST, ids=[w[0] for w in WIDEST])
def test_widest_finger_passes(rule, make, widest):
    make(widest)


@pytest.mark.parametrize("rule, make, widest", WIDEST, ids=[w[0] for w in WIDEST])
def test_finger_past_widest_fails(rule, make, widest):
    with pytest.raises(RuleError, match=rf"rule {re.escape(rule)} "):
        make(widest + 5)


def test_row_without_tap_fails_reach():
    drawn = draw(tap=False)
    with pytest.raises(RuleError, match="no tap contact.*LU.2"):
        latchup_reach(drawn.layout)


def reach_layout(contacts):
    layout = Layout("probe")
    layout.paint("ndiffusion", Rect(0, 0, 1000, 1000))
    for rect in contacts:
        layout.paint("psubstratepcontact", rect)
    return layout


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_point_takes_nearest_contact(order):
    # Contacts below and above a 20 um diffusion: the worst point is midway
    below, above = Rect(0, -1170, 1000, -1000), Rect(0, 21000, 1000, 21170)
    worst = _farthest(Rect(0, 0, 1000, 20000), [below, above][::order])
    print(f"farthest point {worst} nm")
    assert worst == 11000


def test_reach_just_inside_and_past():
    # The diffusion's lower edge is as far from the contact as the contact's y0
    far = R.LU_PTAP.value - 20
    latchup_reach(reach_layout([Rect(0, far, 1000, far + 170)]))
    with pytest.raises(RuleError, match="LU.2"):
        latchup_reach(reach_layout([Rect(0, far + 5, 1000, far + 175)]))


# NPC gaps over gate length

NPC_MAGIC_CLOSES = 260


def npc_boxes(tcl):
    """NPC as Magic draws it: every poly contact of the Tcl grown by 100 nm."""
    boxes = re.findall(r"^box values (-?\d+) (-?\d+) (-?\d+) (-?\d+)\npaint polycont$", tcl, re.M)
    if not boxes:
        raise ValueError("the Tcl paints no poly contact")
    grow = R.NPC_GROW
    return [tuple(int(v) * NM_PER_UNIT + d for v, d in zip(box, (-grow, -grow, grow, grow)))
            for box in boxes]


def facing_gaps(boxes):
    """Gaps between NPC boxes that face each other and that Magic does not close."""
    gaps = []
    for a, b in itertools.combinations(boxes, 2):
        overlap_y = min(a[3], b[3]) - max(a[1], b[1])
        overlap_x = min(a[2], b[2]) - max(a[0], b[0])
        if overlap_y > 0:
            gap = max(a[0], b[0]) - min(a[2], b[2])
        elif overlap_x > 0:
            gap = max(a[1], b[1]) - min(a[3], b[3])
        else:
            continue
        if NPC_MAGIC_CLOSES < gap:
            gaps.append(gap)
    return gaps


@pytest.mark.parametrize("gap, fails", [(255, False), (260, False), (265, True), (270, False)])
def test_npc_gap_model(gap, fails):
    left = "box values 0 0 34 34\npaint polycont\n"
    right = f"box values {(370 + gap) // 5} 0 {(370 + gap) // 5 + 34} 34\npaint polycont\n"
    short = [g for g in facing_gaps(npc_boxes(left + right)) if g < R.NPC_SPACE.value]
    assert bool(short) == fails


def test_npc_model_needs_contacts():
    with pytest.raises(ValueError, match="no poly contact"):
        npc_boxes("box values 0 0 10 10\npaint polysilicon\n")


def test_no_npc_gap_below_npc2_at_any_length():
    short = {}
    for length in range(150, 505, 5):
        for cell in (diff_pair("probe", "nfet", fingers=4, w=1000, l=length),
                     ptap_ring("probe", w=1025, l=length, fingers=11)):
            gaps = [g for g in facing_gaps(npc_boxes(cell.tcl)) if g < R.NPC_SPACE.value]
            if gaps:
                short[length] = min(gaps)
    print(f"lengths 150 to 500 nm: NPC gaps below 270 nm at {short or 'none'}")
    assert not short


# Quiet nets

QUIET = {"A": ("G", "P", "IN")}


def quiet_row(pattern="A A", kind="pfet", body="VDD", **changes):
    args = dict(name="probe", kind=kind, pattern=pattern, terminals=QUIET, w=600, l=1000,
                body=body, quiet=("IN",), shield="VSS")
    args.update(changes)
    return row(**args)


def metal1(drawn, net):
    return [rect for layer, rect in drawn.nets[net] if layer == "metal1"]


def contacts(drawn, kind="pfet"):
    """Diffusion contacts left to right, each with its region's net."""
    layer = "pdcontact" if kind == "pfet" else "ndcontact"
    found = sorted((rect for name, rect in drawn.layout.shapes if name == layer), key=lambda rect: rect.x0)
    return list(zip(found, drawn.regions[0]))


def test_quiet_net_takes_the_inner_diffusion():
    assert orient("A A", QUIET) == ["IN", "P", "IN"]
    assert orient("A A", QUIET, quiet=("IN",)) == ["P", "IN", "P"]
    drawn = quiet_row()
    print(f"regions {drawn.regions}")
    assert drawn.regions == [["P", "IN", "P"]]


def test_dummies_sit_on_the_other_net_of_a_quiet_row():
    pattern, terminals = with_dummies(["A", "A"], QUIET, gate="VDD", source="VDD", quiet=("IN",))
    assert terminals["DL"][2] == terminals["DR"][2] == "P"
    drawn = quiet_row(pattern=pattern, terminals=terminals)
    assert drawn.regions == [["VDD", "P", "IN", "P", "VDD"]]


@pytest.mark.parametrize("fingers", [4, 6])
def test_quiet_bus_spans_only_its_contacts(fingers):
    drawn = quiet_row(pattern=["A"] * fingers)
    (bus,) = metal1(drawn, "IN")
    mine = [rect for rect, net in contacts(drawn) if net == "IN"]
    others = [rect for rect, net in contacts(drawn) if net != "IN"]
    print(f"{fingers} fingers: IN bus {bus.x0}..{bus.x1}, IN contacts {[rect.x0 for rect in mine]}")
    assert bus.x1 == max(rect.x1 for rect in mine) + R.M1_MCON_END.value
    assert bus.x0 == min(rect.x0 for rect in mine) - R.M1_MCON_END.value
    assert all(rect.x1 < bus.x0 or rect.x0 > bus.x1 for rect in (others[0], others[-1]))


def test_lone_quiet_contact_holds_an_exit_via():
    (bus,) = metal1(quiet_row(), "IN")
    print(f"IN bus {bus.width} nm wide")
    assert bus.width >= R.VIA1_BOX.value + pad_sizes("metal1", "metal2")["metal1"] // 2


@pytest.mark.parametrize("kind, body", [("pfet", "VDD"), ("nfet", "VSS")])
def test_shield_lies_between_quiet_bus_and_every_neighbour(kind, body):
    drawn = quiet_row(kind=kind, body=body)
    (bus,) = metal1(drawn, "IN")
    shields = metal1(drawn, "VSS")
    neighbours = [(net, rect) for net in drawn.nets if net not in ("IN", "VSS") for rect in metal1(drawn, net)]
    print(f"{kind}: IN bus at {bus.y0}..{bus.y1}, shields {[(rect.y0, rect.y1) for rect in shields]}")
    for net, rect in neighbours:
        assert min(abs(rect.y0 - bus.y1), abs(bus.y0 - rect.y1)) >= 2000, net
        low, high = (rect, bus) if rect.y1 <= bus.y0 else (bus, rect)
        between = [s for s in shields if low.y1 < s.y0 and s.y1 < high.y0 and s.x0 <= bus.x0 and s.x1 >= bus.x1]
        assert between, f"no shield between IN and {net}"
    # The n-row's own tap strap is the shield net and may sit beside the quiet bus
    if body == "VSS":
        assert min(rect.y0 for rect in shields if rect.y0 > bus.y1) - bus.y1 == 405


def test_shield_lines_are_joined():
    drawn = quiet_row()
    assert [layer for layer, _ in drawn.nets["VSS"]] == ["metal1", "metal1", "metal2"]


def test_quiet_net_only_at_an_end_fails():
    with pytest.raises(RuleError, match="quiet net IN cannot sit on an inner diffusion of A"):
        quiet_row(pattern="A")
    with pytest.raises(RuleError, match="quiet net IN cannot sit on an inner diffusion of A"):
        quiet_row(pattern="A A A")


@pytest.mark.parametrize("changes, message", [
    ({"shield": None}, "need a shield net"),
    ({"quiet": ("VDD",)}, "cannot be the row's shield or body net"),
    ({"quiet": "IN"}, "not one string"),
    ({"terminals": {"A": ("IN", "P", "Q")}, "quiet": ("IN",)}, "is the gate of A"),
])
def test_garbled_quiet_request_fails(changes, message):
    with pytest.raises(RuleError, match=message):
        quiet_row(**changes)


def test_quiet_net_in_two_rows_fails():
    with pytest.raises(RuleError, match="lies in 2 rows"):
        rows("probe", "pfet", ["A A", "A A"], QUIET, 600, 1000, body="VDD", quiet=("IN",), shield="VSS")


def test_quiet_net_may_take_an_end_when_allowed():
    drawn = quiet_row(pattern="A", inner=False)
    (bus,) = metal1(drawn, "IN")
    (contact,) = [rect for rect, net in contacts(drawn) if net == "IN"]
    print(f"regions {drawn.regions}, IN bus {bus.x0}..{bus.x1}")
    assert bus.x1 == contact.x1 + R.M1_MCON_END.value
    assert len(metal1(drawn, "VSS")) == 2
