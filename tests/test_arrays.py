"""MiM capacitor and poly resistor arrays."""

import klayout.db as kdb
import pytest

from layout import (DEVICE_LAYERS, CheckError, built, centroid, claim, claimed_cells, drop_labels,
                    off_centre, placement, read_gds, report, shift)
from vantil.primitives import mim_array, resistor_array
from vantil.primitives.mim import check_map
from vantil.rules import RuleError


def devices(cell):
    return [line.split() for line in cell.spice.splitlines()[1:-1]]


def test_mim_unit_on_rule_passes():
    assert len(devices(mim_array("probe", unit=1000, groups={"A": 2, "B": 2}))) == 16


def test_mim_unit_below_rule_fails():
    with pytest.raises(RuleError, match="capm.1"):
        mim_array("probe", unit=995, groups={"A": 2, "B": 2})


def test_mim_top_plate_first():
    units = [d for d in devices(mim_array("probe", groups={"A": 2, "B": 2})) if d[0].startswith("XA")]
    assert all(d[1] == "A_TOP" and d[2] == "A_BOT" for d in units)


def test_mim_checkerboard():
    assert check_map(["ABAB", "BABA", "ABAB", "BABA"]) == (4, 4, ["A", "B"])


def test_mim_single_group_for_feedback():
    cell = mim_array("probe", unit=6920, groups={"F": 1})
    assert [p.name for p in cell.ports] == ["F_TOP", "F_BOT", "VSS"]


@pytest.mark.parametrize("groups", [
    {"A": 3, "B": 3},          # odd counts in an even array
    {"A": 1, "B": 3},          # two odd counts in an even array
    {"A": 2, "B": 2, "C": 4},  # three groups
    {"D": 4},                  # the dummy's name
    {"a": 4},                  # lower case
    {"A": 0},
    {"A": 2.0},
    [("A", 2)],
    {},
])
def test_mim_bad_groups_fail(groups):
    with pytest.raises(RuleError):
        mim_array("probe", groups=groups)


@pytest.mark.parametrize("grid", [
    ["AB", "AB"],     # A's centroid sits left of centre
    ["AB", "B"],      # ragged
    ["Ab", "bA"],     # bad name
    [],
    "ABBA",
])
def test_mim_garbled_map_fails(grid):
    with pytest.raises(RuleError):
        mim_array("probe", grid=grid)


def test_resistor_width_on_rule_passes():
    assert len(devices(resistor_array("probe", w=350, groups={"A": 2, "B": 2}))) == 6


@pytest.mark.parametrize("change, rule", [
    ({"w": 345}, "poly.1a"), ({"l": 495}, "rpm.1"), ({"space": 205}, "poly.2")])
def test_resistor_below_rule_fails(change, rule):
    with pytest.raises(RuleError, match=rule):
        resistor_array("probe", **dict({"groups": {"A": 2, "B": 2}}, **change))


@pytest.mark.parametrize("groups", [
    {"A": 2, "B": 4}, {"A": 3, "B": 3}, {"A": 2, "B": 2, "C": 2}, {"D": 2}, {"A": -1}, None])
def test_resistor_bad_groups_fail(groups):
    with pytest.raises(RuleError):
        resistor_array("probe", groups=groups)


@pytest.mark.parametrize("count", [1, 2, 5])
def test_resistor_series_string_is_one_chain(count):
    cell = resistor_array("probe", groups={"A": count}, series=True)
    strips = [d for d in devices(cell) if d[0].startswith("XA")]
    # Walk from A_P to A_N through every strip once
    node, seen = "A_P", set()
    while node != "A_N":
        step = [s for s in strips if node in s[1:3] and s[0] not in seen]
        assert len(step) == 1, f"{node} meets {len(step)} unused strips"
        seen.add(step[0][0])
        node = step[0][1] if step[0][2] == node else step[0][2]
    assert len(seen) == count


def test_resistor_parallel_groups_share_ends():
    cell = resistor_array("probe", groups={"A": 2, "B": 2}, series=False)
    strips = [d for d in devices(cell) if d[0].startswith("XA")]
    assert all(sorted(s[1:3]) == ["A_N", "A_P"] for s in strips)


def test_resistor_dummies_and_body_on_vss():
    cell = resistor_array("probe", groups={"A": 2, "B": 2})
    assert all(d[3] == "VSS" for d in devices(cell))
    assert [d[1:3] for d in devices(cell) if d[0].startswith("XD")] == [["VSS", "VSS"]] * 2


# Common-centroid placement of the built arrays

ARRAY_CELLS = claimed_cells("mim_array", "resistor_array")


def array_placement(name, layout=None):
    kind, _ = claim(name)
    return placement(layout or read_gds(built(name, "gds")), kind)


@pytest.mark.parametrize("name", ARRAY_CELLS)
def test_array_is_common_centroid(name):
    _, axes = claim(name)
    found = array_placement(name)
    report(name, found)
    assert off_centre(found, axes) == []


@pytest.mark.parametrize("name", ARRAY_CELLS)
@pytest.mark.parametrize("step, fails", [(5, False), (6, True)])
def test_array_units_moved(name, step, fails):
    kind, axes = claim(name)
    for axis in axes:
        for group in sorted(array_placement(name).groups):
            layout = read_gds(built(name, "gds"))
            region = array_placement(name, layout).groups[group]
            shift(layout, region, DEVICE_LAYERS[kind], *((step, 0) if axis == "x" else (0, step)))
            problems = off_centre(array_placement(name, layout), axis)
            print(f"{name}: {group} moved {step} nm in {axis}: {problems}")
            assert bool(problems) == fails
            assert not fails or any(group in line for line in problems)


@pytest.mark.parametrize("name", ARRAY_CELLS)
def test_array_gds_without_labels_fails(name):
    layout = read_gds(built(name, "gds"))
    drop_labels(layout)
    with pytest.raises(CheckError, match="no label|expected one"):
        array_placement(name, layout)


def test_array_of_unknown_kind_fails():
    with pytest.raises(CheckError, match="unknown device kind"):
        placement(read_gds(built(ARRAY_CELLS[0], "gds")), "nokit")


@pytest.mark.parametrize("shapes, expected", [
    ([kdb.Box(0, 0, 10, 20)], (5, 10)),
    ([kdb.Box(0, 0, 30, 10), kdb.Box(0, 10, 10, 40)], (10, 15)),
    ([kdb.Box(0, 0, 30, 30), kdb.Box(20, 0, 30, 30)], (15, 15)),
])
def test_centroid_of_known_shapes(shapes, expected):
    region = kdb.Region()
    for box in shapes:
        region.insert(box)
    assert centroid(region) == pytest.approx(expected)


def test_centroid_of_ring_has_hole():
    ring = kdb.Region(kdb.Box(0, 0, 40, 40)) - kdb.Region(kdb.Box(10, 10, 20, 20))
    x, y = centroid(ring)
    # 1600 nm2 at 20 less 100 nm2 at 15
    assert (x, y) == pytest.approx(((1600 * 20 - 100 * 15) / 1500,) * 2)


def test_centroid_of_empty_region_fails():
    with pytest.raises(CheckError, match="no area"):
        centroid(kdb.Region())
