"""Junction leakage of the high-impedance nodes"""

import math
from pathlib import Path

import pytest

from vantil import leakage
from vantil.kit import KitError
from vantil.leakage import NFET, PFET, Junction, LeakageError

CASES = Path(__file__).parent / "cases"
CHARGE = 1.602176634e-19

# Junction parameters of the kit's nshort_model and pshort_model cards at tt
KIT = {NFET: {"js": 2.75e-3, "jsw": 6e-10, "n": 1.2928, "xti": 2.0},
       PFET: {"js": 2.1483e-5, "jsw": 8.04e-10, "n": 1.3632, "xti": 5.2}}


def case(name):
    return (CASES / name).read_text()


def hand_current(model, area_um2, perimeter_um, w_um, temp_c=85.0):
    """BSIM4 saturation current written out with the card's values, gate edge left out."""
    kit = KIT[model]
    tnom, temp = 30 + 273.15, temp_c + 273.15
    gap = lambda t: 1.16 - 7.02e-4 * t * t / (t + 1108)
    kt = lambda t: 8.617087e-5 * t
    rise = math.exp((gap(tnom) / kt(tnom) - gap(temp) / kt(temp) + kit["xti"] * math.log(temp / tnom)) / kit["n"])
    return (area_um2 * 1e-12 * kit["js"] + (perimeter_um - w_um) * 1e-6 * kit["jsw"]) * rise


def leaks_of(name, nets):
    return [leakage.leak(junction) for junction in leakage.junctions(case(name), nets)]


def test_block_finds_the_junctions_on_the_nets():
    found = leakage.junctions(case("leakage_block.spice"), leakage.NETS)
    print(f"leakage_block: {len(found)} junctions")
    assert [(j.device, j.pin, j.net) for j in found] == [
        ("X0", "S", "vm"), ("X1", "D", "vref_f"), ("X2", "D", "vm"), ("X2", "S", "vref_f"),
        ("X3", "D", "rt"), ("X4", "D", "IN"), ("X4", "S", "vref_f"),
        ("X6", "D", "rt"), ("X6", "S", "rt")]
    x3 = found[4]
    assert (x3.model, x3.body, x3.area_um2, x3.perimeter_um, x3.w_um, x3.l_um) == (PFET, "VDDA", 0.1113, 1.37, 0.42, 10)


def test_block_currents_and_signs_at_85c():
    leaks = leaks_of("leakage_block.spice", leakage.NETS)
    by_pin = {(item.junction.device, item.junction.pin): item.into_node_a for item in leaks}
    end = hand_current(NFET, 0.1113, 1.37, 0.42)
    inner = hand_current(NFET, 0.0588, 0.7, 0.42)
    print(f"leakage_block: nfet end {end * 1e15:.2f} fA, inner {inner * 1e15:.2f} fA at 85 C")
    assert by_pin["X1", "D"] == pytest.approx(-inner, rel=1e-9)
    assert by_pin["X4", "D"] == pytest.approx(-end, rel=1e-9)
    assert by_pin["X3", "D"] == pytest.approx(hand_current(PFET, 0.1113, 1.37, 0.42), rel=1e-9)

    # A pfet with its own well on the node carries nothing
    assert by_pin["X6", "D"] == by_pin["X6", "S"] == 0.0

    totals = leakage.node_totals(leaks)
    assert totals["vref_f"][0] == pytest.approx(-(2 * inner + end), rel=1e-9)
    assert totals["vref_f"][1] == pytest.approx(2 * inner + end, rel=1e-9)
    shift = leakage.vref_shift_v(totals["vref_f"][0])
    print(f"leakage_block: VREF shift {shift * 1e3:.3f} mV")
    assert shift == pytest.approx(-(2 * inner + end) * 6e9, rel=1e-9)


def test_sample_junction_by_hand():
    junction = Junction("X1", "D", "vref_f", NFET, "VSSA", 0.1113, 1.37, 0.42, 10)
    current, card = leakage.saturation_current(junction, 85)
    print(f"0.42 x 10 um nfet drain end: {current * 1e15:.2f} fA at 85 C ({card})")
    assert current == pytest.approx(hand_current(NFET, 0.1113, 1.37, 0.42), rel=1e-9)
    assert 0.25e-12 < current < 0.29e-12

    # The gate edge counted in the perimeter would read about 1.3 times high
    with_edge = hand_current(NFET, 0.1113, 1.37 + 0.42, 0.42)
    assert with_edge / current > 1.25


@pytest.mark.parametrize("name", ["leakage_opposite_np.spice", "leakage_opposite_pn.spice"])
def test_pfet_and_nfet_on_one_node_oppose(name):
    leaks = leaks_of(name, ["node"])
    by_model = {item.junction.model: item.into_node_a for item in leaks}
    nfet = hand_current(NFET, 0.1113, 1.37, 0.42)
    pfet = hand_current(PFET, 1.06, 8.53, 4)
    print(f"{name}: nfet {by_model[NFET] * 1e15:.2f} fA, pfet {by_model[PFET] * 1e15:.2f} fA")
    assert by_model[NFET] == pytest.approx(-nfet, rel=1e-9)
    assert by_model[PFET] == pytest.approx(pfet, rel=1e-9)
    signed, magnitude = leakage.node_totals(leaks)["node"]
    assert signed == pytest.approx(pfet - nfet, rel=1e-9)
    assert magnitude == pytest.approx(pfet + nfet, rel=1e-9)
    assert leakage.largest_leak(leaks).junction.model == PFET


@pytest.mark.parametrize("name, message", [
    ("leakage_garbled.spice", "line 3: ad is not a number"),
    ("leakage_no_ad.spice", "line 3: X0 lacks ad"),
    ("leakage_unknown_model.spice", "line 3: unknown model sky130_fd_pr__nfet_01v8_lvt"),
    ("leakage_continuation.spice", "line 1: continuation"),
    ("leakage_empty.spice", "empty"),
])
def test_unreadable_netlists_raise(name, message):
    print(f"{name}: must be refused")
    with pytest.raises(LeakageError, match=message):
        leakage.junctions(case(name), ["IN"])


def test_net_on_no_line_raises():
    with pytest.raises(LeakageError, match="vreff is on no line"):
        leakage.junctions(case("leakage_block.spice"), ["vreff"])


def test_wrong_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    leakage.kit_models.cache_clear()
    try:
        with pytest.raises(KitError):
            leakage.diode(NFET, 0.42, 10)
    finally:
        leakage.kit_models.cache_clear()


def test_enc_of_one_picoamp():
    enc = leakage.parallel_enc_e(1e-12)
    hand = math.e * math.sqrt(1e-12 * 1e-6 / (4 * CHARGE))
    print(f"parallel ENC of 1 pA: {enc:.4f} e-")
    assert enc == pytest.approx(hand, rel=1e-12)
    assert 3.39 < enc < 3.40
    with pytest.raises(LeakageError):
        leakage.parallel_enc_e(-1e-12)
    with pytest.raises(LeakageError):
        leakage.parallel_enc_e(float("nan"))


def test_enc_budget_limit():
    assert leakage.check_enc_budget(33.99) == pytest.approx(0.01)
    with pytest.raises(LeakageError, match="above the budget"):
        leakage.check_enc_budget(34.01)

    # The current at which the budget is just used up
    limit = (34 / math.e) ** 2 * 4 * CHARGE / 1e-6
    leakage.check_enc_budget(leakage.parallel_enc_e(limit * 0.999))
    with pytest.raises(LeakageError):
        leakage.check_enc_budget(leakage.parallel_enc_e(limit * 1.001))


def test_vref_shift_needs_a_resistance():
    assert leakage.vref_shift_v(1e-13, 6e9) == pytest.approx(6e-4)
    with pytest.raises(LeakageError):
        leakage.vref_shift_v(1e-13, 0)


def test_ratio_window_limits():
    for ratio in (0.901, 1.099):
        assert leakage.ratio_in_window(1.0, ratio) == pytest.approx(ratio)
    for ratio in (0.899, 1.101, -1.0):
        with pytest.raises(LeakageError, match="outside"):
            leakage.ratio_in_window(1.0, ratio)
    with pytest.raises(LeakageError):
        leakage.ratio_in_window(0.0, 1.0)


def test_largest_leak_in_both_orders():
    leaks = leaks_of("leakage_block.spice", ["vref_f"])
    forward = leakage.largest_leak(leaks).junction
    backward = leakage.largest_leak(leaks[::-1]).junction
    assert (forward.device, forward.pin) == (backward.device, backward.pin) == ("X4", "S")
    with pytest.raises(LeakageError):
        leakage.largest_leak([])


def test_ngspice_agrees_with_hand_figure(tmp_path):
    junction = Junction("X1", "D", "vref_f", NFET, "VSSA", 0.1113, 1.37, 0.42, 10)
    print("ngspice: one op of the junction deck at 85 C", flush=True)
    rows = leakage.check_against_ngspice(junction, 85, work=tmp_path)
    for model, hand, simulated, ratio in rows:
        print(f"{model}: hand {hand * 1e15:.3f} fA, ngspice {simulated * 1e15:.3f} fA, ratio {ratio:.5f}")
    assert [row[0] for row in rows] == [NFET, PFET]
    assert rows[0][2] < 0 < rows[1][2]
    assert all(abs(row[3] - 1) < 0.01 for row in rows)


# Several blocks and the floor margin

ROOT = Path(__file__).parent.parent
BUILT_BLOCKS = [ROOT / "build" / "pex" / f"{cell}.spice" for cell in ("csa_vref", "csa_reset", "csa_power_on")]
BUILT_MARGINS = ROOT / "build" / "signoff" / "csa" / "spec" / "values.csv"


def blocks(*names):
    return [(Path(name).stem, case(name)) for name in names]


def test_nets_are_summed_over_blocks():
    nets = list(leakage.NETS)
    alone = leaks_of("leakage_block.spice", nets)
    found = leakage.block_junctions(blocks("leakage_block.spice", "leakage_block_power_on.spice"), nets)
    both = [leakage.leak(junction) for junction in found]
    print(f"two blocks: {len(both)} junctions, {len(alone)} in leakage_block alone")
    assert {item.junction.cell for item in both} == {"leakage_block", "leakage_block_power_on"}

    # The second block adds two short-channel inner ends on vref_f and one end on IN
    inner = leakage.leak(Junction("X0", "D", "vref_f", NFET, "VSSA", 0.0588, 0.7, 0.42, 0.5)).into_node_a
    end = leakage.leak(Junction("X0", "S", "IN", NFET, "VSSA", 0.1113, 1.37, 0.42, 0.5)).into_node_a
    single, summed = leakage.node_totals(alone), leakage.node_totals(both)
    assert summed["vref_f"][0] == pytest.approx(single["vref_f"][0] + 2 * inner, rel=1e-9)
    assert summed["IN"][1] == pytest.approx(single["IN"][1] + abs(end), rel=1e-9)
    assert summed["vm"] == single["vm"] and summed["rt"] == single["rt"]


def test_internal_net_of_one_block_is_not_summed():
    with pytest.raises(LeakageError, match="vm .* no port of leakage_block_internal_vm"):
        leakage.block_junctions(blocks("leakage_block.spice", "leakage_block_internal_vm.spice"), ["vm"])


def test_blocks_refuse_a_net_on_no_line_and_a_garbled_block():
    with pytest.raises(LeakageError, match="rt is on no line of any netlist"):
        leakage.block_junctions(blocks("leakage_block_power_on.spice"), ["IN", "rt"])
    with pytest.raises(LeakageError, match="leakage_garbled: line 3"):
        leakage.block_junctions(blocks("leakage_block.spice", "leakage_garbled.spice"), ["IN"])
    with pytest.raises(LeakageError, match="given twice"):
        leakage.block_junctions(blocks("leakage_block.spice", "leakage_block.spice"), ["IN"])
    with pytest.raises(LeakageError):
        leakage.block_junctions([], ["IN"])


@pytest.mark.parametrize("name", ["leakage_margins_least_first.csv", "leakage_margins_least_last.csv"])
def test_least_floor_margin_at_85c_in_either_order(name):
    margins = leakage.floor_margins(case(name), 85)
    least = leakage.least_floor_margin(margins)
    print(f"{name}: {len(margins)} rows at 85 C, least {least}")

    # The extracted row and the sample rows are left out
    assert sorted(margins) == [(99.5261, "ss temp=85"), (105.422, "ff temp=85")]
    assert least == (99.5261, "ss temp=85")


def test_least_floor_margin_of_a_list_in_both_orders():
    rows = [(60.0, "ff temp=85"), (52.0, "ss temp=85")]
    assert leakage.least_floor_margin(rows) == leakage.least_floor_margin(rows[::-1]) == (52.0, "ss temp=85")
    with pytest.raises(LeakageError):
        leakage.least_floor_margin([])


@pytest.mark.parametrize("name, message", [
    ("leakage_margins_no_hot.csv", "no schematic floor_margin_mv row at 85 C"),
    ("leakage_margins_garbled_value.csv", "line 3: could not convert"),
    ("leakage_margins_short_row.csv", "line 3: 4 fields, not 5"),
    ("leakage_margins_no_header.csv", "line 1: columns are"),
    ("leakage_margins_no_temperature.csv", "line 3: .* gives no temperature"),
    ("leakage_margins_empty.csv", "is empty"),
])
def test_unreadable_margins_raise(name, message):
    print(f"{name}: must be refused")
    with pytest.raises(LeakageError, match=message):
        leakage.floor_margins(case(name), 85, name)


def test_floor_limit_from_the_spec():
    assert leakage.floor_limit_mv() == 50
    with pytest.raises(LeakageError, match="in 0 \\[\\[spec\\]\\] tables"):
        leakage.floor_limit_mv(CASES / "leakage_spec_no_floor.toml")
    with pytest.raises(LeakageError, match="missing"):
        leakage.floor_limit_mv(CASES / "leakage_spec_absent.toml")


def test_vref_shift_limits():
    margin = 99.5261 - 50
    for shift in (49.52e-3, -49.52e-3):
        assert leakage.check_vref_shift(shift, margin) == pytest.approx(margin - 49.52)
    for shift in (49.53e-3, -49.53e-3, margin * 1e-3):
        with pytest.raises(leakage.Miss, match="not below"):
            leakage.check_vref_shift(shift, margin)

    # A floor margin already under its limit leaves no room at all
    with pytest.raises(leakage.Miss):
        leakage.check_vref_shift(0.0, -1.0)
    with pytest.raises(LeakageError):
        leakage.check_vref_shift(float("nan"), margin)


def test_enc_limit_is_a_miss():
    leakage.check_enc_budget(33.999)
    with pytest.raises(leakage.Miss):
        leakage.check_enc_budget(34.001)


def run_command(capsys, *args):
    status = leakage.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured.out, captured.err


PLANTED = [CASES / "leakage_block.spice", CASES / "leakage_block_power_on.spice"]


def test_command_passes_planted_blocks(capsys):
    status, out, _ = run_command(capsys, *PLANTED, "--margins", CASES / "leakage_margins_least_last.csv")
    assert status == 0
    assert "limit below 49.5261 mV (99.5261 mV at ss temp=85 minus 50 mV)" in out
    assert out.splitlines()[-1] == "leakage: pass"


def test_command_misses_a_tight_margin(capsys):
    status, out, _ = run_command(capsys, *PLANTED, "--margins", CASES / "leakage_margins_tight.csv")
    assert status == 1
    misses = [line for line in out.splitlines() if line.startswith("leakage: miss")]
    assert len(misses) == 1 and misses[0].startswith("leakage: miss VREF shift")
    assert "leakage: pass" not in out


def test_command_misses_the_enc_budget(capsys):
    status, out, _ = run_command(capsys, *PLANTED, "--margins", CASES / "leakage_margins_least_first.csv",
                                 "--budget", "1")
    assert status == 1
    assert any(line.startswith("leakage: miss parallel ENC") for line in out.splitlines())
    assert "leakage: pass" not in out


@pytest.mark.parametrize("args, message", [
    ([CASES / "leakage_block_absent.spice"], "leakage_block_absent.spice is missing"),
    (["--margins", CASES / "leakage_margins_absent.csv"], "leakage_margins_absent.csv is missing"),
    (["--margins", CASES / "leakage_margins_garbled_value.csv"], "could not convert"),
    (["--margins", CASES / "leakage_margins_no_hot.csv"], "no schematic floor_margin_mv row at 85 C"),
])
def test_command_fails_on_missing_or_garbled_input(capsys, args, message):
    margins = [] if "--margins" in args else ["--margins", CASES / "leakage_margins_least_first.csv"]
    status, out, err = run_command(capsys, *PLANTED, *args, *margins)
    assert status == 1
    assert message in err
    assert "leakage: pass" not in out and "leakage: miss" not in out


def test_built_blocks_hold_against_the_floor_margin(capsys):
    missing = [str(path) for path in BUILT_BLOCKS + [BUILT_MARGINS] if not path.is_file()]
    if missing:
        pytest.fail(f"run make first: {', '.join(missing)} missing")
    status, out, _ = run_command(capsys, *BUILT_BLOCKS, "--margins", BUILT_MARGINS)
    assert status == 0
    assert out.splitlines()[-1] == "leakage: pass"
