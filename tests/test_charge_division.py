"""Charge division: closed form and an ngspice bench around an ideal amplifier."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vantil.sizing.charge import collected_fraction, injected_ratio

DECK = Path(__file__).parent / "cases" / "charge_division.sp"


@pytest.mark.parametrize("c_det, expected", [(10e-12, 0.99), (500e-12, 0.67)])
def test_closed_form(c_det, expected):
    ratio = injected_ratio(1000, 1e-12, c_det)
    print(f"Cdet {c_det * 1e12:.0f} pF: Qi/Qs = {ratio:.4f}")
    assert round(ratio, 2) == expected


def run_bench(tmp_path, c_det):
    assert shutil.which("ngspice"), "ngspice is not installed"
    text = DECK.read_text()
    assert text.count(".param cdet = 10p") == 1, "the bench has no cdet parameter line"
    deck = text.replace(".param cdet = 10p", f".param cdet = {c_det}")
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^ratio = ([-0-9.eE+]+)$", result.stdout, re.M)
    assert len(found) == 1, f"the bench printed no ratio:\n{result.stdout}"
    return float(found[0])


@pytest.mark.parametrize("c_det, farads", [("10p", 10e-12), ("500p", 500e-12)])
def test_ideal_amplifier_bench(tmp_path, c_det, farads):
    measured = run_bench(tmp_path, c_det)
    closed = injected_ratio(1000, 1e-12, farads)
    print(f"Cdet {c_det}: bench {measured:.4f}, closed form {closed:.4f}")
    assert measured == pytest.approx(closed, rel=5e-3)


def test_same_definition_as_the_csa_bench():
    # -10 fC moves a 10 pF detector by -10 uV: a hundredth of the charge stayed behind
    assert collected_fraction(10e-12, -10e-6, -10e-15) == pytest.approx(0.99)


@pytest.mark.parametrize("args", [(0, 1e-12, 1e-12), (1000, 0, 1e-12), (1000, 1e-12, -1e-12)])
def test_bad_values_fail(args):
    with pytest.raises(ValueError):
        injected_ratio(*args)


def test_zero_charge_fails():
    with pytest.raises(ValueError):
        collected_fraction(10e-12, 1e-6, 0)
