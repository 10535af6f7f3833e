"""CSA aggressor bench against hand values"""

from pathlib import Path

import pytest
from runs import CSA_REPORT, ROOT

from vantil.acceptance import (BOUNCE_FACTOR, PERIOD_CHARGE_RANGE, aggressor_elements, bounce_error,
                               bounce_hand_mv, figure_at, period_charge_error)

REPORT = CSA_REPORT
DECK = ROOT / "build" / "benches" / "csa_aggressor.spice"
CASES = Path(__file__).parent / "cases"
FIGURES = ("bounce_mv", "peak_ma", "slew_ma_ns", "period_pc")
VDD = 1.8

# The return model and the logic that the specification states
STATED = dict(r_ohm=1.0, l_nh=1.0, inverters=16, load_ff=20.0)


@pytest.fixture(scope="module")
def deck():
    assert DECK.is_file(), f"{DECK} is missing: run make netlists first"
    return DECK.read_text()


@pytest.fixture(scope="module")
def real():
    values = {name: figure_at(REPORT, f"aggressor.{name}", "tt", 27) for name in FIGURES}
    for name, value in values.items():
        print(f"{REPORT}: aggressor.{name} = {value:.6g} at tt, 27 C")
    return values


def test_deck_holds_the_stated_return_and_logic(deck):
    elements = aggressor_elements(deck)
    assert elements == pytest.approx(STATED)


def test_bounce_matches_r_i_plus_l_di_dt(real, deck):
    elements = aggressor_elements(deck)
    hand = bounce_hand_mv(real["peak_ma"], real["slew_ma_ns"], elements["r_ohm"], elements["l_nh"])
    ratio, within = bounce_error(real["bounce_mv"], real["peak_ma"], real["slew_ma_ns"],
                                 elements["r_ohm"], elements["l_nh"])
    print(f"bounce {real['bounce_mv']:.4g} mV, R i + L di/dt {hand:.4g} mV, ratio {ratio:.3f}")
    assert within, f"bounce is {ratio:.3f} times R i + L di/dt"


def test_period_charge_covers_the_loads(real, deck):
    elements = aggressor_elements(deck)
    ratio, within = period_charge_error(real["period_pc"], VDD, elements["inverters"], elements["load_ff"])
    print(f"period charge {real['period_pc']:.4g} pC, {ratio:.3f} times N C VDD")
    assert within, f"one period carries {ratio:.3f} times the loads' charge"


# Cases around the limits; the hand value is 1 x 10 mA + 1 x 300 mA/ns = 310 mV

@pytest.mark.parametrize("bounce, within", [
    (310 * BOUNCE_FACTOR * 0.99, True),
    (310 * BOUNCE_FACTOR * 1.01, False),
    (310 / BOUNCE_FACTOR * 1.01, True),
    (310 / BOUNCE_FACTOR * 0.99, False),
    (310 * 2, False),
    (310 / 2, False),
])
def test_bounce_factor(bounce, within):
    assert bounce_error(bounce, 10, 300, 1, 1)[1] is within


def test_bounce_of_logic_that_never_toggles_fails_on_its_charge():
    # A quiet bench: 0.13 mA of CSA current through 1 ohm, no slope to speak of
    ratio, within = bounce_error(0.13, 0.13, 1e-6, 1, 1)
    assert within
    assert not period_charge_error(0.0, VDD, 16, 20)[1]


@pytest.mark.parametrize("ratio, within", [
    (PERIOD_CHARGE_RANGE[0] * 1.01, True),
    (PERIOD_CHARGE_RANGE[0] * 0.99, False),
    (PERIOD_CHARGE_RANGE[1] * 0.99, True),
    (PERIOD_CHARGE_RANGE[1] * 1.01, False),
    (0.5, False),
])
def test_period_charge_range(ratio, within):
    loads_pc = 16 * 20 * VDD / 1000
    assert period_charge_error(ratio * loads_pc, VDD, 16, 20)[1] is within


@pytest.mark.parametrize("args", [
    (0, 10, 300, 1, 1), (-310, 10, 300, 1, 1), (float("nan"), 10, 300, 1, 1),
    ("310", 10, 300, 1, 1), (310, None, 300, 1, 1), (310, 10, 0, 1, 1), (310, 10, 300, 1, 0),
])
def test_bounce_refuses_garbled_figures(args):
    with pytest.raises(ValueError):
        bounce_error(*args)


def test_period_charge_refuses_garbled_figures():
    with pytest.raises(ValueError):
        period_charge_error("0.7", VDD, 16, 20)
    with pytest.raises(ValueError):
        period_charge_error(0.7, VDD, 0, 20)


def test_elements_of_a_case_deck():
    elements = aggressor_elements((CASES / "aggressor_deck.spice").read_text())
    assert elements == pytest.approx(dict(r_ohm=1.0, l_nh=1.0, inverters=2, load_ff=20.0))


@pytest.mark.parametrize("old, new, message", [
    ("Lret ret1 ret2 1n", "* no inductor", "elements lret"),
    ("Rret vssa ret1 1 ", "Rret vssa ret1 one ", "not a SPICE number"),
    ("Cy[1] y[1] vssa 20f", "Cy[1] y[1] vssa 40f", "loads differ"),
    ("Cy[1] y[1] vssa 20f", "* no load", "2 inverters but 1 loads"),
    ("y[1] sky130_fd_sc_hd__inv_4", "y[1] sky130_fd_sc_hd__buf_4", "1 inverters but 2 loads"),
])
def test_elements_refuse_a_changed_deck(old, new, message):
    text = (CASES / "aggressor_deck.spice").read_text()
    assert old in text
    with pytest.raises(ValueError, match=message):
        aggressor_elements(text.replace(old, new))


def test_elements_refuse_a_deck_without_inverters():
    with pytest.raises(ValueError, match="no sky130_fd_sc_hd__inv_4"):
        aggressor_elements("* empty\nRret vssa ret1 1\nLret ret1 0 1n\n")
