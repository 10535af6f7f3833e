"""CSA acceptance against hand values"""

import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from runs import CSA_REPORT, ROOT

from vantil.acceptance import (CCE_TOLERANCE, CHARGE_AT_S, CREEP_TOLERANCE, ENC_TOLERANCE,
                               GAIN_TOLERANCE, STEP_TOLERANCE, cce_error, cce_hand, cf_from_netlist,
                               check_cce, check_pair, creep_by_windows, creep_error, enc_error,
                               figure_at, gain_error, mim_capacitance_ff, pair_from_netlist,
                               read_waveform, step_error)

REPORT = CSA_REPORT
NETLIST = ROOT / "build" / "spice" / "csa.spice"
SIZING = ROOT / "design" / "csa_sizing.json"
LIMITS = ROOT / "signoff" / "csa.limits.toml"
CASES = Path(__file__).parent / "cases"
CASE_RUNS = CASES / "csa_runs"
SWEEP_RUN = REPORT.parent / "spec" / "sweep" / "tt_temp_27"
FIGURES = ("inject.cce", "inject.cin_ff", "inject.a0_db", "sweep.gain_mv_fc", "noise.enc_e")

# Synthetic values for the tolerance cases
CF_FF = 100.0
CCE = 0.99
A0_DB = 66.0
CIN_FF = 2257.0
ENC_TOTAL = 117.56
INSIDE = 0.99
PAST = 1.01


def sizing():
    return json.loads(SIZING.read_text())


# Real run at tt, 27 C

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    values = {figure: figure_at(REPORT, figure, "tt", 27) for figure in FIGURES}
    for figure, value in values.items():
        print(f"{REPORT}: {figure} = {value:.6g} at tt, 27 C")
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make netlists first"
    cf = cf_from_netlist(NETLIST.read_text())
    unit = mim_capacitance_ff(cf["w"], cf["l"], tmp_path_factory.mktemp("mim"))
    values["cf_ff"] = cf["mf"] * unit
    print(f"XCF: {cf['mf']:g} x {cf['w']:g} x {cf['l']:g} um, {values['cf_ff']:.4g} fF at tt")
    return values


@pytest.fixture(scope="module")
def real_sweep():
    names = ("sweep.gain_mv_fc", "sweep.step_50fc_mv_fc", "sweep.creep_signed_pct")
    values = {figure: figure_at(REPORT, figure, "tt", 27) for figure in names}
    for figure, value in values.items():
        print(f"{REPORT}: {figure} = {value:.6g} at tt, 27 C")
    return values


def test_gain_matches_cce_over_cf(real):
    error, within = gain_error(real["sweep.gain_mv_fc"], real["inject.cce"], real["cf_ff"])
    expected = 1000 * real["inject.cce"] / real["cf_ff"]
    print(f"gain {real['sweep.gain_mv_fc']:.5g} mV/fC, CCE / Cf {expected:.5g} mV/fC, "
          f"error {error * 100:+.2f} %")
    assert within, f"gain is {error * 100:+.2f} % from CCE / Cf"


def test_enc_matches_sizing(real):
    total = sizing()["enc_e"]["27"]["total"]
    error, within = enc_error(real["noise.enc_e"], total)
    print(f"ENC {real['noise.enc_e']:.4g} e-, sizing {total:.4g} e-, error {error * 100:+.1f} %")
    assert within, f"ENC is {error * 100:+.1f} % from the sizing"


# Listed miss: with ncg behind MNF, OUT's step reaches ncg and the fold nodes
# through MN5's gate-drain capacitance, so IN keeps less than Cin / (A Cf)
@pytest.mark.xfail(strict=True, reason="vantil:test:cce_loop_gain in signoff/pending")
def test_cce_matches_loop_gain(real):
    cce, a0_db, cin_ff = real["inject.cce"], real["inject.a0_db"], real["inject.cin_ff"]
    error, within = cce_error(cce, a0_db, real["cf_ff"], cin_ff)
    expected = cce_hand(a0_db, real["cf_ff"], cin_ff)
    print(f"CCE {cce:.6g}, 1 - Cin / (A Cf) {expected:.6g} at A0 {a0_db:.4g} dB and "
          f"Cin {cin_ff:.5g} fF, charge left on IN {error * 100:+.1f} % from Cin / (A Cf)")
    assert within, f"the charge left on IN is {error * 100:+.1f} % from Cin / (A Cf)"


def report_points():
    limits = tomllib.loads(LIMITS.read_text())
    row = next(row for row in limits["spec"] if row["name"] == "cce")
    return [(corner["name"], temp) for corner in limits["corner"] for temp in row["at"]["temp"]]


def test_cce_is_a_fraction_at_every_point():
    points = report_points()
    assert len(points) == 9, f"the cce row has {len(points)} points, not 9"
    refused = []
    for corner, temp in points:
        try:
            cce = check_cce(figure_at(REPORT, "inject.cce", corner, temp))
            print(f"{REPORT}: inject.cce = {cce:.6g} at {corner}, {temp} C")
        except ValueError as error:
            print(f"{corner}, {temp} C: {error}")
            refused.append(f"{corner}, {temp} C")
    assert not refused, f"no CCE of at most 1 at {'; '.join(refused)}"


def test_netlisted_pair_matches_sizing():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make netlists first"
    pair = pair_from_netlist(NETLIST.read_text())
    for name, device in pair.items():
        print(f"{name}: W {device['w']:g} um, L {device['l']:g} um, "
              f"{device['nf'] * device['mult']:g} fingers")
    check_pair(NETLIST.read_text(), sizing()["input_pair"])


def test_schematic_is_current():
    result = subprocess.run([sys.executable, "-m", "vantil", "schematic", "--check"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0


# Tolerances

def gain_for(error):
    return 1000 * CCE / CF_FF * (1 + error)


def cce_for(error):
    return 1 - (1 - cce_hand(A0_DB, CF_FF, CIN_FF)) * (1 + error)


# Each comparison given a value that sits a signed share of its tolerance away
TOLERANCE_CASES = {
    "gain": (GAIN_TOLERANCE, lambda error: gain_error(gain_for(error), CCE, CF_FF)),
    "enc": (ENC_TOLERANCE, lambda error: enc_error(ENC_TOTAL * (1 + error), ENC_TOTAL)),
    "cce": (CCE_TOLERANCE, lambda error: cce_error(cce_for(error), A0_DB, CF_FF, CIN_FF)),
}


@pytest.mark.parametrize("comparison", TOLERANCE_CASES)
@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("share, within", [(INSIDE, True), (PAST, False)], ids=["inside", "past"])
def test_tolerance(comparison, share, within, sign):
    tolerance, compare = TOLERANCE_CASES[comparison]
    error, passed = compare(sign * share * tolerance)
    print(f"{comparison} error {error * 100:+.4f} %: {'pass' if passed else 'fail'}")
    assert passed is within


@pytest.mark.parametrize("factor", [2, 0.5])
def test_factor_of_two_fails(factor):
    assert not gain_error(gain_for(0) * factor, CCE, CF_FF)[1]
    assert not gain_error(gain_for(0), CCE, CF_FF * factor)[1]
    assert not enc_error(ENC_TOTAL * factor, ENC_TOTAL)[1]
    assert not cce_error(cce_for(0), A0_DB, CF_FF, CIN_FF * factor)[1]
    assert not cce_error(cce_for(0), A0_DB - 20 * math.log10(factor), CF_FF, CIN_FF)[1]


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "9.9", True])
def test_comparisons_refuse_garbled_numbers(value):
    for call in (lambda: gain_error(value, CCE, CF_FF), lambda: gain_error(9.9, CCE, value),
                 lambda: enc_error(value, ENC_TOTAL), lambda: enc_error(100.0, value),
                 lambda: cce_error(value, A0_DB, CF_FF, CIN_FF),
                 lambda: cce_error(CCE, value, CF_FF, CIN_FF),
                 lambda: cce_error(CCE, A0_DB, CF_FF, value), lambda: check_cce(value)):
        with pytest.raises(ValueError):
            call()


def test_zero_cf_is_refused():
    with pytest.raises(ValueError, match="above zero"):
        gain_error(9.9, CCE, 0.0)
    with pytest.raises(ValueError, match="above zero"):
        cce_error(CCE, A0_DB, 0.0, CIN_FF)
    with pytest.raises(ValueError, match="above zero"):
        cce_error(CCE, A0_DB, CF_FF, 0.0)


# CCE as a share of the charge

@pytest.mark.parametrize("cce", [1.0, 1 - 1e-9, 0.9913])
def test_cce_up_to_one_passes(cce):
    assert check_cce(cce) == cce


@pytest.mark.parametrize("cce", [1 + 1e-9, 1.0055])
def test_cce_above_one_is_refused(cce):
    with pytest.raises(ValueError, match="above 1"):
        check_cce(cce)


def test_case_run_above_one_is_refused():
    cce = figure_at(CASES / "csa_report_run.json", "inject.cce", "ss", -40, CASE_RUNS)
    with pytest.raises(ValueError, match="above 1"):
        check_cce(cce)


def test_case_run_without_cce_is_refused():
    with pytest.raises(ValueError, match="prints no cce"):
        check_cce(figure_at(CASES / "csa_report_run.json", "inject.cce", "ff", -40, CASE_RUNS))


# Report and run logs

def test_case_run_reads():
    assert figure_at(CASES / "csa_report_run.json", "inject.cce", "tt", 27, CASE_RUNS) == 0.99
    assert figure_at(CASES / "csa_report_run.json", "inject.cce", "tt", 85, CASE_RUNS) == 0.98


@pytest.mark.parametrize("report, match", [
    ("csa_report_missing.json", "missing"),
    ("csa_report_garbled.json", "not readable JSON"),
    ("csa_report_no_spec.json", "no spec section"),
])
def test_broken_report_is_refused(report, match):
    with pytest.raises(ValueError, match=match):
        figure_at(CASES / report, "inject.cce", "tt", 27, CASE_RUNS)


@pytest.mark.parametrize("figure, corner, temp, match", [
    ("sweep.gain_mv_fc", "tt", 27, "no bench sweep"),
    ("inject.cce", "ss", 27, "no run at ss"),
    ("inject.cce", "tt", -40, "no run at tt"),
    ("inject.ringing_pct", "tt", 27, "prints no ringing_pct"),
    ("inject.a0_db", "tt", 27, "not finite"),
    ("inject.rise_ns", "tt", 27, "not a number"),
    ("inject.phase_margin_deg", "tt", 27, "2 times"),
    ("cce", "tt", 27, "BENCH.NAME"),
    ("inject.cce", "tt", "27", "temperature"),
])
def test_missing_or_garbled_point_is_refused(figure, corner, temp, match):
    with pytest.raises(ValueError, match=match):
        figure_at(CASES / "csa_report_run.json", figure, corner, temp, CASE_RUNS)


# Netlist cases

def test_sized_pair_case_passes():
    check_pair((CASES / "csa_pair_sized.spice").read_text(), sizing()["input_pair"])


@pytest.mark.parametrize("case, match", [
    ("csa_pair_wide.spice", "XM2 w_um is 336"),
    ("csa_pair_fingers.spice", "XM1 fingers_per_device is 26"),
])
def test_changed_pair_is_refused(case, match):
    with pytest.raises(ValueError, match=match):
        check_pair((CASES / case).read_text(), sizing()["input_pair"])


def test_cf_case_reads():
    assert cf_from_netlist((CASES / "csa_pair_sized.spice").read_text()) == {
        "w": 6.9, "l": 6.9, "mf": 1.0}


@pytest.mark.parametrize("text, match", [
    ((CASES / "csa_cf_garbled.spice").read_text(), "unreadable W"),
    ("* empty\n.subckt csa IN OUT VDDA VSSA\n.ends\n", "0 instances called XCF"),
    ("XCF OUT IN sky130_fd_pr__cap_mim_m3_2 W=6.9 L=6.9 MF=1\n", "is not a"),
    ("XCF OUT IN sky130_fd_pr__cap_mim_m3_1 W=6.9 MF=1\n", "no L"),
])
def test_broken_cf_is_refused(text, match):
    with pytest.raises(ValueError, match=match):
        cf_from_netlist(text)


def test_broken_pair_is_refused():
    with pytest.raises(ValueError, match="0 instances called XM1"):
        pair_from_netlist((CASES / "csa_cf_garbled.spice").read_text())
    with pytest.raises(ValueError, match="no MULT"):
        pair_from_netlist("XM1 a b c c sky130_fd_pr__pfet_01v8 L=0.25 W=10\n"
                          "XM2 a b c c sky130_fd_pr__pfet_01v8 L=0.25 W=10 mult=28\n")


@pytest.mark.parametrize("w, l", [(0, 6.9), (6.9, float("nan")), ("6.9", 6.9)])
def test_mim_refuses_garbled_size(w, l):
    with pytest.raises(ValueError):
        mim_capacitance_ff(w, l)


def test_cce_comparison_refuses_a_cce_of_one():
    with pytest.raises(ValueError, match="no charge"):
        cce_error(1.0, A0_DB, CF_FF, CIN_FF)


# Sweep bench: the step per fC at 50 fC and the creep

def test_step_at_50fc_matches_gain(real_sweep):
    error, within = step_error(real_sweep["sweep.step_50fc_mv_fc"], real_sweep["sweep.gain_mv_fc"])
    print(f"step per fC at 50 fC {real_sweep['sweep.step_50fc_mv_fc']:.5g} mV/fC, gain "
          f"{real_sweep['sweep.gain_mv_fc']:.5g} mV/fC, error {error * 100:+.2f} %")
    assert within


def test_creep_matches_its_waveform(real_sweep):
    times, values = read_waveform(SWEEP_RUN / "creep_out.txt")
    by_windows = creep_by_windows(times, values)
    error, within = creep_error(real_sweep["sweep.creep_signed_pct"], by_windows)
    print(f"creep {real_sweep['sweep.creep_signed_pct']:+.4g} %, by windows of the waveform "
          f"{by_windows:+.4g} %, error {error * 100:+.2f} %")
    assert within


def write_wave(path, step=10e-3, creep_pct=2.0, stop=10.5e-6):
    """OUT of 1 fC: flat, a step at 500 ns, then a linear creep to 10.5 us."""
    lines = []
    for k in range(2101):
        time = stop * k / 2100
        value = 0.6
        if time > CHARGE_AT_S:
            value += step * (1 + creep_pct / 100 * (time - CHARGE_AT_S - 200e-9) / 9.8e-6)
        lines.append(f" {time:.10e}  {value:.10e} ")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("creep_pct", [2.0, -0.3])
def test_creep_by_windows_reads_a_made_waveform(tmp_path, creep_pct):
    by_windows = creep_by_windows(*read_waveform(write_wave(tmp_path / "wave.txt", creep_pct=creep_pct)))
    print(f"made creep {creep_pct:+.3g} %, read {by_windows:+.4g} %")
    assert creep_error(creep_pct, by_windows)[1]
    assert not creep_error(2 * creep_pct, by_windows)[1]
    assert not creep_error(-creep_pct, by_windows)[1]


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("share, within", [(INSIDE, True), (PAST, False)], ids=["inside", "past"])
def test_sweep_tolerances(share, within, sign):
    assert step_error(9.9 * (1 + sign * share * STEP_TOLERANCE), 9.9)[1] is within
    assert creep_error(2.0 * (1 + sign * share * CREEP_TOLERANCE), 2.0)[1] is within


@pytest.mark.parametrize("factor", [2, 0.5])
def test_sweep_factor_of_two_fails(factor):
    assert not step_error(9.9 * factor, 9.9)[1]
    assert not creep_error(2.0 * factor, 2.0)[1]


@pytest.mark.parametrize("text, match", [
    (None, "missing"),
    ("", "no waveform"),
    (" 0.0 0.6\n 1e-9 0.6 0.1\n", "not a time and a value"),
    (" 0.0 0.6\n 1e-9 nan\n", "not finite"),
    (" 0.0 0.6\n 1e-9 0.6\n 1e-9 0.6\n", "does not follow"),
    (" 0.0 0.6\n 5e-6 0.6\n", "does not cover"),
])
def test_broken_waveform_is_refused(tmp_path, text, match):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=match):
        creep_by_windows(*read_waveform(path))


def test_flat_waveform_is_refused(tmp_path):
    with pytest.raises(ValueError, match="does not step"):
        creep_by_windows(*read_waveform(write_wave(tmp_path / "wave.txt", step=0.0)))


@pytest.mark.parametrize("value", [float("nan"), None, "2.0", True])
def test_sweep_comparisons_refuse_garbled_numbers(value):
    for call in (lambda: step_error(value, 9.9), lambda: step_error(9.9, value),
                 lambda: creep_error(value, 2.0), lambda: creep_error(2.0, value)):
        with pytest.raises(ValueError):
            call()
