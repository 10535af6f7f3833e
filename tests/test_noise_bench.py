"""Noise bench with poly body noise"""

import math
import os
from pathlib import Path

import pytest
from runs import CSA_REPORT

from vantil import noise_bench
from vantil.acceptance import (BODY_TOLERANCE, SLOPE_TOLERANCE, body_error, body_share_e, figure_at,
                               slope_error)
from vantil.noise_bench import BenchError, add_body_noise, figures, header_seed, kit_resistors
from vantil.sizing.enc import K_B, degenerated_sink_enc, pair_slope_e_per_pf

CASES = Path(__file__).parent / "cases" / "noise_bench"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# Hand values at tt, 27 C: the pair's gm and white factor, and the sink MN3 at 65 uA
PAIR_GM_S = 0.75e-3
PAIR_GAMMA = 0.57
TAU_S = 1e-6
SINK_GM_S = 0.94e-3
C_TOTAL_F = 2e-12 + 0.1e-12 + 0.3e-12
INSIDE = 0.99
PAST = 1.01


def kit_body_ohm(w, l, m, rsheet=2000.0):
    """rsheet x leff / weff of res_xhigh_po, with its current-crowding term, over m strips."""
    return rsheet * (l - 0.0592) / ((w - 0.056) - 0.0672 * max(0.69 - w, 0)) / m


def evaluate(expression, values):
    """A generator's SPICE expression in Python, with the case kit's global parameters."""
    text = expression.replace("{", "(").replace("}", ")")
    return eval(text, {"__builtins__": {}}, dict(values, max=max, min=min, abs=abs, sqrt=math.sqrt, log=math.log,
                                                                tanh=math.tanh))


def case_generators(name="cells.spice"):
    kit = kit_resistors(CASES / "header.spice")
    return add_body_noise((CASES / name).read_text(), kit)


def run_main(tmp_path, monkeypatch, deck, header, netlist):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return noise_bench.main([str(deck)])


def kit_header(tmp_path):
    """A header on the kit's combined models at tt, as signoff writes it."""
    parts = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
             "models_fet", "models_diodes", "models_resistors", "models_capacitors"]
    lines = ["* kit header", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {PDK / 'continuous' / part}.spice" for part in parts]
    lines += [f".include {PDK / 'corners' / 'tt.spice'}", ".temp 27", ""]
    header = tmp_path / "header.spice"
    header.write_text("\n".join(lines))
    return header


# Generators

def test_generator_value_matches_kit_formula():
    _, generators = case_generators()
    values = {"sw_sky130_fd_pr__res_xhigh_po_rs": 2000.0, "sw_polycd": 0.0,
              "sw_mm_sky130_fd_pr__res_xhigh_po": 1.0, "mismatch_factor": 1.0, "agauss": lambda *a: 1.0}
    for generator, (w, l, m) in zip(generators, [(1.41, 18, 8), (0.35, 34, 1)]):
        value = evaluate(generator.value, values)
        print(f"{generator.instance}: {value:.2f} ohm, kit formula {kit_body_ohm(w, l, m):.2f} ohm")
        assert value == pytest.approx(kit_body_ohm(w, l, m), rel=1e-9)


def test_generator_sits_across_the_body():
    cells, generators = case_generators()
    assert [g.nodes for g in generators] == [("xr3.t1", "xr3.t2"), ("xrv.t1", "xrv.t2")]
    assert "fbodynoise_xr3 xr3.t1 xr3.t2 vbodynoise_xr3 1" in cells
    assert "vbodynoise_xr3 bodynoise_xr3 0 0" in cells


def test_generator_takes_the_body_temperature_coefficients():
    cells, _ = case_generators()
    cards = [line for line in cells.splitlines() if line.startswith(".model")]
    print(cards)
    assert len(cards) == 1
    assert "tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}" in cards[0]
    assert "tnom = 25" in cards[0]


@pytest.mark.parametrize("name, match", [
    ("cells_garbled.spice", "has 2 nodes"),
    ("cells_unreadable_m.spice", "unreadable m"),
    ("cells_unknown.spice", "does not define"),
])
def test_garbled_resistor_is_refused(name, match):
    with pytest.raises(BenchError, match=match):
        case_generators(name)


def test_header_without_the_resistor_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no resistor\n.param x=1\n")
    with pytest.raises(BenchError, match="no sky130_fd_pr__res_xhigh_po"):
        kit_resistors(header)


# Script

@pytest.mark.parametrize("missing", ["deck", "netlist", "header"])
def test_missing_input_fails(tmp_path, monkeypatch, missing, capsys):
    paths = {"deck": CASES / "bench.spice", "header": CASES / "header.spice",
             "netlist": CASES / "cells.spice"}
    paths[missing] = tmp_path / "absent.spice"
    assert run_main(tmp_path, monkeypatch, paths["deck"], paths["header"], paths["netlist"]) == 1
    assert "absent.spice is missing" in capsys.readouterr().err


def test_unset_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise_bench.main([str(CASES / "bench.spice")]) == 1


def test_garbled_netlist_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, CASES / "bench.spice", CASES / "header.spice",
                    CASES / "cells_garbled.spice") == 1


def test_one_resistor_makes_4ktr(tmp_path, monkeypatch, capsys):
    """A kit resistor alone on IN: heads and body together make 4kT R over 1 kHz."""
    header = kit_header(tmp_path)
    assert run_main(tmp_path, monkeypatch, CASES / "bench.spice", header, CASES / "cells_one.spice") == 0
    out = capsys.readouterr().out
    print(out)
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    expected = math.sqrt(4 * K_B * 300.15 * kit_body_ohm(1.41, 18, 8) * 1000) * 1e6
    assert float(printed["enc_e"]) == pytest.approx(expected, rel=0.02)
    assert float(printed["enc_heads_only_e"]) < 0.1 * expected


# Seed

SEEDED = "* tt temp=27.0 sample 7\n.param MC_MM_SWITCH=1\n.option seed=7 \n.temp 27.0\n"


def test_header_seed_matches_signoff_seed():
    assert header_seed(SEEDED, "7") == 7
    assert header_seed(SEEDED.replace(".option", ".OPTIONS"), "7") == 7


def test_nominal_run_needs_the_mismatch_off():
    # Signoff leaves SIGNOFF_SEED empty in a run without mismatch
    nominal = SEEDED.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0").replace("seed=7", "seed=1")
    assert header_seed(nominal, "") is None
    with pytest.raises(BenchError, match="not once to 0"):
        header_seed(SEEDED, "")
    with pytest.raises(BenchError, match="not once to 0"):
        header_seed(nominal.replace(".param MC_MM_SWITCH=0\n", ""), "")
    with pytest.raises(BenchError, match="not once to 0"):
        header_seed(nominal + ".param MC_MM_SWITCH=0\n", "")


@pytest.mark.parametrize("header, seed, match", [
    (SEEDED, "8", "seed 7, but SIGNOFF_SEED is 8"),
    (SEEDED.replace(".option seed=7 \n", ""), "7", "0 times"),
    (SEEDED + ".option seed=7\n", "7", "2 times"),
    (SEEDED.replace("seed=7", "seed=x7"), "7", "not a whole number"),
    (SEEDED, "seven", "not a whole number"),
])
def test_header_seed_refuses(header, seed, match):
    with pytest.raises(BenchError, match=match):
        header_seed(header, seed)


def test_header_without_the_seed_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert run_main(tmp_path, monkeypatch, CASES / "bench.spice", CASES / "header.spice",
                    CASES / "cells.spice") == 1
    assert "sets the seed 0 times" in capsys.readouterr().err


# Log reading

def test_case_log_reads():
    _, generators = case_generators("cells_one.spice")
    out, bodies = figures((CASES / "run.log").read_text(), generators)
    assert out["enc_e"] == pytest.approx(160)
    assert out["enc_heads_only_e"] == pytest.approx(2 * math.sqrt(80 ** 2 - 30 ** 2))
    assert out["enc_slope_e_pf"] == pytest.approx((240 - 200) / 2)
    assert bodies == {"xr3": pytest.approx(60)}


def pair_lines(point_values):
    """Add the pair's noise totals to the case log, as the schematic's netlist names them."""
    log = (CASES / "run.log").read_text()
    for point, (m1, m2) in point_values.items():
        log = log.replace(f"cdet = {point}\n", f"cdet = {point}\n"
                          f"onoise_total.m.xdut.xm1.msky130_fd_pr__pfet_01v8 = {m1}\n"
                          f"onoise_total.m.xdut.xm2.msky130_fd_pr__pfet_01v8 = {m2}\n")
    return log


def test_pair_share_reads():
    _, generators = case_generators("cells_one.spice")
    log = pair_lines({"2p": (3e-5, 4e-5), "1p": (3e-6, 4e-6), "3p": (6e-5, 8e-5)})
    out, _ = figures(log, generators)
    assert out["enc_pair_e"] == pytest.approx(100)
    assert out["enc_1pf_pair_e"] == pytest.approx(10)
    assert out["enc_pair_slope_e_pf"] == pytest.approx((200 - 10) / 2)


def test_pair_share_left_out_without_the_pair():
    _, generators = case_generators("cells_one.spice")
    out, _ = figures((CASES / "run.log").read_text(), generators)
    assert "enc_pair_slope_e_pf" not in out
    out, _ = figures(pair_lines({"2p": (3e-5, 4e-5), "1p": (3e-6, 4e-6)}), generators)
    assert "enc_pair_slope_e_pf" not in out


def test_pair_share_refuses_two_totals():
    _, generators = case_generators("cells_one.spice")
    log = pair_lines({"2p": (3e-5, 4e-5)}).replace(
        "cdet = 2p\n", "cdet = 2p\nonoise_total.m.xlg.xm1.msky130_fd_pr__pfet_01v8 = 1e-5\n")
    with pytest.raises(BenchError, match="2 noise totals of xm1"):
        figures(log, generators)


@pytest.mark.parametrize("edit, match", [
    (lambda log: log.replace("cdet = 3p", "cdet = 4p"), "not"),
    (lambda log: log.replace("onoise_uv = 100", "onoise_uv = nan"), "not finite"),
    (lambda log: log.replace("onoise_uv = 100", "onoise_uv = 1oo"), "not a number"),
    (lambda log: log.replace("shaper_peak_uv_per_e = 0.5\ncdet = 1p", "cdet = 1p"), "no shaper_peak"),
    (lambda log: log.replace("rbodynoise_xr3 = 2e-05", "rbodynoise_xr4 = 2e-05"), "0 noise totals"),
    (lambda log: (CASES / "run_excess.log").read_text() + log.split("cdet = 2p", 1)[1].split("\n", 4)[4]
     .replace("cdet = 2p", ""), "more noise"),
])
def test_garbled_log_is_refused(edit, match):
    _, generators = case_generators("cells_one.spice")
    with pytest.raises(BenchError, match=match):
        figures(edit((CASES / "run.log").read_text()), generators)


# Hand values and tolerances

def test_hand_slope_is_about_30_e_per_pf():
    slope = pair_slope_e_per_pf(PAIR_GM_S, PAIR_GAMMA, TAU_S)
    print(f"pair alone: {slope:.2f} e-/pF")
    assert slope == pytest.approx(30.1, abs=0.1)


def sink_hand_e():
    return degenerated_sink_enc(kit_body_ohm(1.41, 18, 8), SINK_GM_S, PAIR_GM_S, TAU_S, C_TOTAL_F)


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("share, within", [(INSIDE, True), (PAST, False)], ids=["inside", "past"])
def test_tolerance(sign, share, within):
    hand = pair_slope_e_per_pf(PAIR_GM_S, PAIR_GAMMA, TAU_S)
    assert slope_error(hand * (1 + sign * share * SLOPE_TOLERANCE), hand)[1] is within
    heads = 130.0
    body = sink_hand_e() * (1 + sign * share * BODY_TOLERANCE)
    assert body_error(math.hypot(heads, body), heads, sink_hand_e())[1] is within


@pytest.mark.parametrize("factor", [2, 0.5])
def test_factor_of_two_fails(factor):
    hand = pair_slope_e_per_pf(PAIR_GM_S, PAIR_GAMMA, TAU_S)
    assert not slope_error(hand * factor, hand)[1]
    assert not body_error(math.hypot(130.0, sink_hand_e() * factor), 130.0, sink_hand_e())[1]


@pytest.mark.parametrize("enc, heads", [(130.0, 140.0), (float("nan"), 130.0), (140.0, None)])
def test_body_share_refuses_garbled_figures(enc, heads):
    with pytest.raises(ValueError):
        body_share_e(enc, heads)


# Real run at tt, 27 C

def test_slope_matches_pair_alone():
    slope = figure_at(CSA_REPORT, "noise.enc_pair_slope_e_pf", "tt", 27)
    total = figure_at(CSA_REPORT, "noise.enc_slope_e_pf", "tt", 27)
    hand = pair_slope_e_per_pf(PAIR_GM_S, PAIR_GAMMA, TAU_S)
    error, within = slope_error(slope, hand)
    print(f"the pair's share of the ENC slope {slope:.4g} e-/pF, by hand {hand:.4g} e-/pF, "
          f"error {error * 100:+.1f} %; the whole slope is {total:.4g} e-/pF")
    assert within


def test_body_noise_matches_sink_resistors():
    enc = figure_at(CSA_REPORT, "noise.enc_e", "tt", 27)
    heads = figure_at(CSA_REPORT, "noise.enc_heads_only_e", "tt", 27)
    hand = sink_hand_e()
    error, within = body_error(enc, heads, hand)
    print(f"bodies add {body_share_e(enc, heads):.4g} e-, R3 and R4 by hand {hand:.4g} e-, "
          f"error {error * 100:+.1f} %")
    assert within
