"""MiM and resistor unit values against the kit's model parameters."""

from pathlib import Path

import pytest
from runs import printed, run_files

from vantil.checks.drain_cap import subckt_lines
from vantil.passives import KitError, kit_parameters, mim_ff, xhigh_po_ohm

NOKIT = Path(__file__).parent / "cases" / "kit_nokit"


def test_mim_hand_value_matches_bench():
    netlist, log = run_files("mimcap")
    body = subckt_lines(netlist, "mimcap_small")
    units = [line.split() for line in body
             if line.startswith("X") and line.split()[1] == "A_TOP"]
    size = dict(item.split("=") for item in units[0][4:])
    wiring = sum(float(line.split()[3]) for line in body
                 if line.startswith("C") and "A_TOP" in line.split()[1:3])
    hand = len(units) * mim_ff(float(size["w"]), float(size["l"])) + wiring * 1e15
    measured = printed(log, "small_ca_ff")
    print(f"mimcap_small A: {len(units)} units, hand {hand:.2f} fF, bench {measured:.2f} fF")
    assert len(units) == 2
    assert 0.95 < measured / hand < 1.05


def test_resistor_hand_value_matches_bench():
    netlist, log = run_files("resistor")
    body = subckt_lines(netlist, "resistor_small")
    # Wire resistance splits nets into NET__piece names; dummies have both ends on VSS
    strips = [dict(item.split("=") for item in line.split()[5:]) | {"model": line.split()[4]}
              for line in body if line.startswith("X")
              and not all(t.startswith("VSS") for t in line.split()[1:3])]
    assert len(strips) == 4, "two strips in each group"
    width = float(strips[0]["model"].rsplit("_", 1)[1].replace("p", "."))
    hand = 2 * xhigh_po_ohm(width, float(strips[0]["l"]))
    measured = printed(log, "small_ra_ohm")
    print(f"resistor_small A: hand {hand:.0f} ohm, bench {measured:.0f} ohm")
    assert 0.95 < measured / hand < 1.05


def test_mim_corners_bracket_nominal():
    low, nom, high = (mim_ff(5, 5, c) for c in ("low", "nom", "high"))
    assert low < nom < high
    assert nom == pytest.approx(2.0 * 5.15 * 5.15)


def test_resistor_corners_bracket_nominal():
    low, nom, high = (xhigh_po_ohm(0.69, 5.16, c) for c in ("low", "nom", "high"))
    assert low < nom < high


def test_narrow_resistor_has_more_ohms_per_square():
    assert xhigh_po_ohm(0.35, 10) / xhigh_po_ohm(0.69, 10) > 0.69 / 0.35


def test_resistor_without_body_fails():
    with pytest.raises(ValueError):
        xhigh_po_ohm(0.05, 1)


def test_unknown_corner_fails():
    with pytest.raises(KitError):
        kit_parameters("cap", "nokit")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(KitError, match="not found"):
        mim_ff(5, 5, folder=tmp_path)


def test_garbled_parameter_fails():
    with pytest.raises(KitError, match="sw_cap_mim_ca"):
        mim_ff(5, 5, folder=NOKIT)


def test_missing_parameter_fails():
    with pytest.raises(KitError, match="sw_poly_head_res"):
        xhigh_po_ohm(0.69, 5, folder=NOKIT)
