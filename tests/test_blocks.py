"""CSA block cells drawn from the device table"""

import copy
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from vantil import blocks as B
from vantil import build
from vantil.rules import RuleError
from vantil.schematic import sections

SIGNAL_PATH = ("Input pair in its own n-well, tail", "Degenerated sinks and NMOS cascodes",
               "Cascoded PMOS load")


@pytest.fixture(scope="module")
def drawn():
    return {name: B.build_block(name) for name in B.DRAW}


def changed(name, key, value):
    """A copy of the table with one size of one device changed."""
    table = copy.deepcopy(sections())
    for _, group in table:
        for index, (kind, device, pins, sizes) in enumerate(group):
            if device == name:
                group[index] = (kind, device, pins, {**sizes, key: value})
                return table
    raise KeyError(name)


def diffusion_heights(cell):
    return {rect.height for layer, rect in cell.layout.shapes if layer in ("pdiffusion", "ndiffusion")}


def test_block_ports_are_the_nets_shared_with_the_rest():
    assert B.block_ports("csa_input") == ["fa", "IN", "tail", "fb", "vref_f", "OUT", "VSSA"]
    assert B.block_ports("csa_tail") == ["pbias", "tail", "pcas", "VDDA"]
    assert B.block_ports("csa_load") == ["pg", "OUT", "pcg", "VDDA"]
    assert set(B.block_ports("csa_fold")) == {"fa", "fb", "ng", "OUT", "ncg", "pg", "VDDA", "VSSA"}
    assert B.block_ports("csa_reset") == ["IN", "vref", "pbl", "nb", "OUT", "VDDA", "VSSA"]
    assert B.block_ports("csa_power_on") == ["IN", "hold", "vref_f", "vref", "pbl", "VDDA", "VSSA"]


def test_block_netlist_counts_fingers_with_m():
    text = B.block_netlist("csa_tail")
    assert "XMT1 tm pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=5 L=1 m=55" in text
    assert text.splitlines()[0] == ".subckt csa_tail pbias tail pcas VDDA"


def test_changed_size_changes_netlist_and_drawn_device():
    table = changed("MT1", "W", 6)
    assert "XMT1 tm pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=1 m=55" in B.block_netlist("csa_tail", table)
    assert diffusion_heights(B.parts("csa_tail")["mt1"]) == {5000}
    assert 6000 in diffusion_heights(B.parts("csa_tail", table)["mt1"])
    # This copy changes MT1 alone, so its dummies keep 5 um in the netlist while the
    # generator draws them at 6 um, and LVS would refuse it; the table itself names
    # the width once for both
    assert "XMXT1 tm VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=5 L=1 m=1" in B.block_netlist("csa_tail", table)


def test_changed_count_changes_the_drawn_fingers():
    def fingers(cell):
        return sum(1 for line in cell.spice.splitlines() if line.startswith(("XA", "XB")))

    table = changed("MP6", "mult", 8)
    with pytest.raises(RuleError, match="sizes must be equal"):
        B.parts("csa_load", table)
    table = copy.deepcopy(table)
    for _, group in table:
        for index, (kind, device, pins, sizes) in enumerate(group):
            if device == "MP5":
                group[index] = (kind, device, pins, {**sizes, "mult": 8})
    assert fingers(B.parts("csa_load")["cascodes"]) == 8
    assert fingers(B.parts("csa_load", table)["cascodes"]) == 16
    assert "XMP5 OUT pcg pa VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 m=8" in B.block_netlist("csa_load", table)


def test_unequal_pair_fails():
    with pytest.raises(RuleError, match="M1 and M2"):
        B.parts("csa_input", changed("M2", "L", 0.3))


def test_odd_pair_count_fails_naming_the_rows():
    table = changed("M2", "mult", 27)
    for _, group in table:
        for index, (kind, device, pins, sizes) in enumerate(group):
            if device == "M1":
                group[index] = (kind, device, pins, {**sizes, "mult": 27})
    with pytest.raises(RuleError, match="27 fingers cannot fill two common-centroid rows"):
        B.parts("csa_input", table)


def test_unknown_block_and_device_fail():
    with pytest.raises(KeyError, match="unknown block"):
        B.block_netlist("csa_nokit")
    with pytest.raises(RuleError, match="does not hold"):
        B.block_devices("csa_input", blocks={"csa_input": ("M1", "M99")})


def test_signal_path_is_covered_once():
    signal = [section for section in sections() if section[0] in SIGNAL_PATH]
    B.check_coverage(sections=signal)


def test_device_in_no_block_fails():
    blocks = {name: tuple(d for d in devices if d != "MXP2") for name, devices in B.BLOCKS.items()}
    signal = [section for section in sections() if section[0] in SIGNAL_PATH]
    with pytest.raises(RuleError, match="no block: MXP2"):
        B.check_coverage(blocks, signal)


def test_device_in_two_blocks_fails():
    blocks = dict(B.BLOCKS)
    blocks["csa_tail"] = blocks["csa_tail"] + ("M1",)
    signal = [section for section in sections() if section[0] in SIGNAL_PATH]
    with pytest.raises(RuleError, match="M1 in csa_input, csa_tail"):
        B.check_coverage(blocks, signal)


def test_whole_table_is_drawn_exactly_once():
    missing, doubled = B.coverage()
    assert missing == [] and doubled == {}
    B.check_coverage()


def test_interleave_takes_abba_for_a_matched_pair():
    assert B.interleave({"A": 2, "B": 2}) == ["A", "B", "B", "A"]
    assert B.interleave({"A": 4, "B": 4}) == ["A", "B", "B", "A"] * 2


def test_interleave_spreads_unequal_counts_in_pairs():
    fingers = B.interleave({"A": 4, "B": 2, "C": 1})
    assert sorted(fingers) == ["A"] * 4 + ["B"] * 2 + ["C"]
    assert fingers[:2] == ["A", "A"]
    assert fingers.index("B") < len(fingers) - 2
    assert B.interleave({"B": 2, "A": 4}).count("A") == 4


def test_interleave_matches_devices_of_one_gate_only():
    gates = {"A": "g", "B": "g", "C": "h", "D": "h"}
    assert B.interleave({"A": 2, "C": 4, "B": 2}, gates) == ["A", "B", "B", "A"] + ["C"] * 4
    assert B.interleave({"C": 4, "A": 2, "B": 2}, gates) == ["C"] * 4 + ["A", "B", "B", "A"]


def test_second_row_is_mirrored(monkeypatch):
    t = B.devices()
    drawn = {}
    rows = B.rows

    def record(name, kind, patterns, *args, **kwargs):
        drawn["patterns"] = patterns
        return rows(name, kind, patterns, *args, **kwargs)

    monkeypatch.setattr(B, "rows", record)
    B.device_rows("pvr", [t["MPV"], t["MV"], t["MG"]], per_row=6)
    first, second = drawn["patterns"]
    assert second == first[::-1] and first != second


def test_with_breaks_parts_devices_that_share_no_net():
    terminals = {"A": ("g", "VSSA", "x"), "B": ("g", "VSSA", "y"), "C": ("h", "p", "q")}
    assert B.with_breaks(["A", "A", "B", "B"], terminals) == ["A", "A", "B", "B"]
    assert B.with_breaks(["A", "C"], terminals) == ["A", "|", "C"]
    assert B.with_breaks(["C", "A"], terminals) == ["C", "|", "A"]


def test_joined_breaks_only_where_the_ends_share_no_net():
    terminals = {"A": ("g", "VSSA", "x"), "B": ("h", "VSSA", "y"), "C": ("h", "VSSA", "z")}
    assert B.joined(["A", "A"], ["B", "B"], terminals) == ["A", "A", "B", "B"]
    assert B.joined(["A", "A"], ["B", "C", "C", "B"], terminals) == ["A", "A", "|", "B", "C", "C", "B"]
    assert B.joined([], ["B"], terminals) == ["B"]


def test_device_rows_refuse_mixed_sizes():
    t = B.devices()
    with pytest.raises(RuleError, match="MB6 differs from MB2"):
        B.device_rows("mixed", [t["MB2"], t["MB6"]])


def test_device_rows_split_fingers_over_rows():
    cell = B.device_rows("mb2", [B.devices()["MB2"]], per_row=8)
    lines = [line for line in cell.spice.splitlines() if line.startswith("XMB2")]
    assert len(lines) == 16
    rows = {rect.y0 for layer, rect in cell.layout.shapes if layer == "ndiffusion"}
    assert len(rows) == 2


def test_resistor_on_the_body_is_tied_to_its_ring():
    cell = B.lone_resistor("rb", B.devices()["RB"])
    vssa = [rect for layer, rect in cell.reach["VSSA"] if layer == "metal1"]
    rb = [rect for layer, rect in cell.reach["rb"] if layer == "metal1"]
    right = max(vssa, key=lambda rect: (rect.x1, rect.height))
    assert any(rect.x1 >= right.x0 and rect.height < right.height for rect in vssa)
    assert all(rect.x1 < right.x0 for rect in rb)


def test_stacked_parts_sit_in_columns():
    for block in B.STACKS:
        a = B.assembled(block)
        assert [key for key in a.placed] == [key for key, _, _ in B.STACKS[block]]
        columns = B._columns(block, {key: cell for key, (cell, _, _) in a.placed.items()}, list(a.placed))
        assert len(columns) == B.COLUMNS.get(block, 1)
        right = None
        for column in columns:
            boxes = [cell.bbox.moved(x, y) for cell, x, y in (a.placed[key] for key in column)]
            assert len({box.x0 for box in boxes}) == 1, block
            assert right is None or boxes[0].x0 > right
            right = max(box.x1 for box in boxes)
            for low, high in zip(boxes, boxes[1:]):
                assert high.y0 - low.y1 == B.STACK_GAP, block


def test_columns_split_at_about_equal_heights():
    a = B.assembled("csa_bias")
    cells = {key: cell for key, (cell, _, _) in a.placed.items()}
    heights = [sum(cells[key].bbox.height for key in column) for column in B._columns("csa_bias", cells, list(cells))]
    assert max(heights) < 0.5 * sum(heights)


@pytest.mark.parametrize("block", sorted(B.SENSITIVE))
def test_sensitive_nets_stay_in_the_parts_at_the_foot(block):
    a = B.assembled(block)
    keys, nets = B.SENSITIVE[block]
    top = max(cell.bbox.moved(x, y).y1 for key, (cell, x, y) in a.placed.items() if key in keys)
    for key, (cell, _, _) in a.placed.items():
        if key not in keys:
            assert not set(nets) & {port.name for port in cell.ports}, f"{block}: {key} holds {nets}"
    for layer, rect, net in a.wiring.shapes:
        if net in nets:
            assert rect.y1 <= top, f"{block}: {net} on {layer} reaches {rect.y1} above {top}"
    cell = a.cell()
    for port in cell.ports:
        if port.name in nets:
            assert port.rect.y0 == cell.bbox.y0, f"{block}: port {port.name} is not at the foot"


def followers_beside(block, net):
    """Nets that follow VDDA within 2 um of a net's metal 1 to 3, by layer."""
    a = B.assembled(block)
    near = {layer: a.wiring.nets_near(net, layer, 2000) & B.FOLLOW_VDDA
            for layer in ("metal1", "metal2", "metal3")}
    return {layer: sorted(nets) for layer, nets in near.items() if nets}


@pytest.mark.parametrize("block, net", [("csa_vref", "vref_f"), ("csa_power_on", "vref_f"),
                                        ("csa_power_on", "IN")])
def test_sensitive_net_has_no_vdda_follower_beside_it(block, net):
    assert followers_beside(block, net) == {}


def test_reset_in_has_no_vdda_follower_beside_it():
    assert followers_beside("csa_reset", "IN") == {}


@pytest.mark.parametrize("key", ["mroa1", "mrpb1"])
def test_reset_outputs_keep_in_short_at_the_left_end(key):
    cell = B.parts("csa_reset")[key]
    (bus,) = [rect for layer, rect in cell.reach["IN"] if layer == "metal1"]
    box = cell.bbox
    print(f"{key}: IN bus {bus.x0}..{bus.x1} in a part {box.x0}..{box.x1}")
    assert "VSSA" in [port.name for port in cell.ports]
    assert bus.x0 - box.x0 < 500 and bus.x1 < box.x0 + box.width / 3


def test_vref_filter_keeps_vref_f_short_at_its_end():
    cell = B.parts("csa_vref")["mpr"]
    (bus,) = [rect for layer, rect in cell.reach["vref_f"] if layer == "metal1"]
    print(f"mpr: vref_f bus {bus.x0}..{bus.x1} in a part {cell.bbox.x0}..{cell.bbox.x1}")
    assert bus.width < cell.bbox.width / 10
    assert len([rect for layer, rect in cell.reach["VSSA"] if layer == "metal1"]) == 3


def test_part_without_metal_to_leave_from_fails():
    a = B.Assembly("csa_vref")
    cell = B.parts("csa_vref")["cv"]
    bare = B.Cell(name="bare", tcl="", spice="", ports=[], bbox=cell.bbox, layout=cell.layout,
                  reach={"vref_f": [layer_rect for layer_rect in cell.reach["vref_f"] if layer_rect[0] == "metal3"]})
    a.placed["cv"] = (bare, 0, 0)
    with pytest.raises(RuleError, match="no metal 1, metal 2 or MiM strap of net vref_f"):
        B._exit(a, "cv", "vref_f")


def test_ports_sit_on_the_block_edge(drawn):
    for name, cell in drawn.items():
        box = cell.bbox
        for port in cell.ports:
            rect = port.rect
            on_edge = rect.y1 == box.y1 or rect.y0 == box.y0 or rect.x0 == box.x0 or rect.x1 == box.x1
            assert on_edge, f"{name}: port {port.name} at {rect} is inside {box}"
        assert [port.name for port in cell.ports] == B.block_ports(name)


def test_metal4_only_on_mim_tops(drawn):
    for name, cell in drawn.items():
        assert not [rect for layer, rect in cell.layout.shapes if layer == "metal4"], name
        for part in cell.subcells:
            has_mim = any(layer == "mimcap" for layer, _ in part.layout.shapes)
            has_m4 = any(layer == "metal4" for layer, _ in part.layout.shapes)
            assert has_mim or not has_m4, f"{name}: {part.name} has metal 4 and no MiM"


def test_no_mim_over_the_pair(drawn):
    cell = drawn["csa_input"]
    placed = {part.name: part for part in cell.subcells}
    at = {name: (x, y) for name, x, y in cell.layout.instances}
    pair = placed["csa_input_pair"].bbox.moved(*at["csa_input_pair"])
    mims = [rect.moved(*at["csa_input_cf"]) for layer, rect in placed["csa_input_cf"].layout.shapes
            if layer == "mimcap"]
    assert mims
    assert all(rect.x1 <= pair.x0 or rect.x0 >= pair.x1 or rect.y1 <= pair.y0 or rect.y0 >= pair.y1
               for rect in mims)


def test_in_has_no_vdda_follower_beside_it():
    assert followers_beside("csa_input", "IN") == {}


def test_follower_beside_in_is_found():
    a = B.assembled("csa_input")
    bus = a.reach("pair", "IN")[0]
    a.wiring.obstacles.append(("metal1", bus.moved(0, -540), "pbias"))
    assert "pbias" in a.wiring.nets_near("IN", "metal1", 2000)


def test_renamed_refuses_unknown_net():
    cell = B.parts("csa_input")["pair"]
    with pytest.raises(RuleError, match="no net nokit"):
        B.renamed(cell, "copy", {"nokit": "IN"})


def test_sign_off_lists_every_block():
    config = tomllib.loads((Path(__file__).parent.parent / "signoff" / "csa_blocks.toml").read_text())
    assert config["library"]["cells"] == list(B.DRAW)


def test_magic_places_parts_at_their_origins(tmp_path):
    # Build one block in Magic and read its GDS back with klayout.db
    build.build(["csa_tail"], out=tmp_path, jobs=2)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "csa_tail.gds"))
    top = layout.cell("csa_tail")
    placed = {layout.cell(inst.cell_index).name: (round(inst.trans.disp.x * layout.dbu * 1000),
                                                  round(inst.trans.disp.y * layout.dbu * 1000))
              for inst in top.each_inst()}
    expected = {name: (x, y) for name, x, y in B.build_block("csa_tail").layout.instances}
    assert placed == expected
    labels = [shape.text.string for shape in top.shapes(layout.find_layer(70, 5)).each() if shape.is_text()]
    assert sorted(labels) == sorted(B.block_ports("csa_tail"))
