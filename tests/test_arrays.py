"""MiM capacitor and poly resistor arrays."""

import pytest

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


def test_mim_odd_array_puts_odd_group_in_centre():
    cell = mim_array("probe", groups={"A": 1, "B": 2}, dummies=False)
    assert [d[0] for d in devices(cell)] == ["XB1", "XA1", "XB2"]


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
