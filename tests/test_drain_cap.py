"""Drain capacitance of the differential pair against a hand estimate."""

from pathlib import Path

import pytest
from runs import printed, run_files

from vantil.checks.drain_cap import NFET_01V8_TT, NetlistError, estimate

CASE = (Path(__file__).parent / "cases" / "drain_cap_case.spice").read_text()


def test_bench_drain_cap_matches_hand_estimate():
    # Read the tt run that `make` left, with the netlist it simulated
    netlist, log = run_files("diffpair")
    for net in ("DA", "DB"):
        measured = printed(log, f"small_cd{net[1].lower()}_ff")
        # Drains at 1.2 V, VSS at 0 V in the bench
        hand = estimate(netlist, "diffpair_small", net, reverse_v=1.2).total_ff
        print(f"diffpair_small {net}: bench {measured:.2f} fF, hand {hand:.2f} fF")
        assert 0.75 < measured / hand < 1.33


def test_case_sums_both_sides_and_wires():
    result = estimate(CASE, "probe", "DA", reverse_v=0.0)
    # Two drain sides of 0.5 um2, 1 um of free edge and 2 um of gate edge each
    p = NFET_01V8_TT
    junction = 2 * (0.5e-12 * p["cj"] + 1e-6 * p["cjsw"] + 2e-6 * p["cjswg"])
    assert result.junction_ff == pytest.approx(junction * 1e15)
    assert result.overlap_ff == pytest.approx(4e-6 * p["cgdo"] * 1e15)
    assert result.wiring_ff == pytest.approx(3.0)


def test_reverse_bias_lowers_junction():
    low = estimate(CASE, "probe", "DA", reverse_v=0.2).junction_ff
    high = estimate(CASE, "probe", "DA", reverse_v=1.6).junction_ff
    assert high < low


def test_forward_bias_refused():
    with pytest.raises(ValueError):
        estimate(CASE, "probe", "DA", reverse_v=-0.1)


def test_missing_subckt_fails():
    with pytest.raises(NetlistError, match="found 0 times"):
        estimate(CASE, "nokit_pair", "DA", reverse_v=1.0)


def test_net_without_devices_fails():
    with pytest.raises(NetlistError, match="no device"):
        estimate(CASE, "probe", "NOWHERE", reverse_v=1.0)


@pytest.mark.parametrize("bad, good", [
    ("ad=0.5 pd=3 as=0.5 ps=3 w=2", "ad=0.5 pd=3 as=0.5 ps=3 w=x2"),
    ("Cw0 DA VSS 1e-15", "Cw0 DA VSS"),
    ("Cw0 DA VSS 1e-15", "L0 DA VSS 1n"),
    (".ends probe", ""),
])
def test_garbled_netlist_fails(bad, good):
    with pytest.raises(NetlistError):
        estimate(CASE.replace(bad, good, 1), "probe", "DA", reverse_v=1.0)
