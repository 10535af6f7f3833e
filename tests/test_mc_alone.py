"""Lone runs of Monte Carlo samples"""

import shutil
import subprocess

import pytest

from vantil import mc, mc_alone
from vantil.acceptance import printed_value

# Each bench prints its figures from one mismatch draw of 30 around zero
FIGURES = {
    "op": {"baseline_mv": "600 + draw", "vref_mv": "450 + draw", "output_margin_mv": "300 - draw",
           "floor_margin_mv": "90 + draw"},
    "sweep": {"gain_mv_fc": "10 + draw / 100", "nonlinearity_pct": "0.1 + draw / 1000"},
    "noise": {"enc_e": "130 + draw / 10"},
}
CELLS = ".param draw = {agauss(0, 30, 1) * MC_MM_SWITCH}\n"
POINT = "tt_temp_27.0"

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def deck(bench, switch, seed):
    lines = [f"* run of {bench}", f".param MC_MM_SWITCH={switch}", f".option seed={seed} ", ".include cells.spice",
             "v1 1 0 {draw}", "r1 1 0 1", ".control", "op"]
    for name, expression in FIGURES[bench].items():
        lines += [f"let {name} = {expression.replace('draw', 'v(1)')}", f'echo "{name} = $&{name}"']
    return "\n".join(lines + [".endc", ".end", ""])


def ngspice(folder):
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    (folder / "run.log").write_text(result.stdout + result.stderr)


def fake_run(root, count):
    """A run folder as signoff sim leaves it, each sample simulated with its own seed."""
    spec = root / "spec"
    (root / "spice").mkdir(parents=True)
    (root / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    for bench in FIGURES:
        for name, switch, seed in [(POINT, 0, 1)] + [(f"{POINT}_sample_{n}", 1, n) for n in range(1, count + 1)]:
            folder = spec / bench / name
            folder.mkdir(parents=True)
            (folder / "run.sp").write_text(deck(bench, switch, seed))
            (folder / "cells.spice").write_text(CELLS)
            shutil.copy(root / "spice" / ".spiceinit", folder)
            ngspice(folder)
    return spec


def figure(folder, name):
    return printed_value(mc.bench_log(folder).read_text(), name)


# Deck text

def test_lone_text_switches_mismatch_on_and_sets_the_seed():
    text = mc_alone.lone_text(deck("op", 0, 1), 37, "op")
    print(text)
    assert ".param MC_MM_SWITCH=1\n" in text and ".option seed=37 \n" in text
    assert text == deck("op", 1, 37)


@pytest.mark.parametrize("edit, match", [
    (lambda text: text.replace(".param MC_MM_SWITCH=0\n", ""), "no MC_MM_SWITCH"),
    (lambda text: text.replace(".option seed=1 \n", ""), "0 times"),
    (lambda text: text + ".option seed=2\n", "2 times"),
])
def test_lone_text_refuses_a_garbled_deck(edit, match):
    with pytest.raises(ValueError, match=match):
        mc_alone.lone_text(edit(deck("op", 0, 1)), 5, "op")


def test_pairs_are_read_and_garbled_ones_refused():
    assert mc_alone.parse_pairs(["op:12", "noise:3"]) == [("op", 12), ("noise", 3)]
    for word in ("op", "op:x", ":3", "op:3:4"):
        with pytest.raises(ValueError, match="not BENCH:SAMPLE"):
            mc_alone.parse_pairs([word])


# Lone runs

@needs_ngspice
def test_lone_run_reproduces_its_sample_and_no_other(tmp_path):
    spec = fake_run(tmp_path / "mc", 3)
    folder, name = mc_alone.prepare(spec, "op", 2, 2, tmp_path / "alone")
    log = mc_alone.run(folder, name, "op", 2)
    alone = printed_value(log.read_text(), "baseline_mv")
    full = {n: figure(spec / "op" / f"{POINT}_sample_{n}", "baseline_mv") for n in (1, 2, 3)}
    print(f"sample 2 alone {alone}, full run {full}")
    assert alone == full[2]
    assert alone not in (full[1], full[3])


@needs_ngspice
def test_main_runs_each_worst_sample_alone(tmp_path, capsys):
    spec = fake_run(tmp_path / "mc", 4)
    assert mc_alone.main([str(tmp_path / "mc"), "4", str(tmp_path / "alone"), "2"]) == 0
    print(capsys.readouterr().out)
    table = mc.summary(spec, 4, mc.config_rows(mc.CONFIG))
    for row in mc.reproduction(table, tmp_path / "alone"):
        assert row["alone"] == row["full"], row


@needs_ngspice
def test_main_runs_a_named_sample(tmp_path):
    spec = fake_run(tmp_path / "mc", 3)
    assert mc_alone.main([str(tmp_path / "mc"), "3", str(tmp_path / "alone"), "1", "sweep:3"]) == 0
    assert figure(tmp_path / "alone" / "sweep_sample_3", "gain_mv_fc") == \
        figure(spec / "sweep" / f"{POINT}_sample_3", "gain_mv_fc")


@needs_ngspice
def test_main_fails_on_a_sample_outside_the_run(tmp_path, capsys):
    fake_run(tmp_path / "mc", 2)
    assert mc_alone.main([str(tmp_path / "mc"), "2", str(tmp_path / "alone"), "1", "op:7"]) == 1
    assert "no sample 7" in capsys.readouterr().err


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    assert mc_alone.main([str(tmp_path / "none"), "2", str(tmp_path / "alone"), "1"]) == 1
    assert "no bench op" in capsys.readouterr().err


# Refusals

@needs_ngspice
def test_prepare_refuses_a_sample_that_differs_by_more_than_its_seed(tmp_path):
    spec = fake_run(tmp_path / "mc", 2)
    own = spec / "op" / f"{POINT}_sample_2" / "run.sp"
    own.write_text(own.read_text().replace("r1 1 0 1", "r1 1 0 2"))
    with pytest.raises(ValueError, match="by more than the seed"):
        mc_alone.prepare(spec, "op", 2, 2, tmp_path / "alone")


@needs_ngspice
def test_prepare_refuses_other_cells(tmp_path):
    spec = fake_run(tmp_path / "mc", 2)
    (spec / "op" / f"{POINT}_sample_1" / "cells.spice").write_text(CELLS.replace("30", "31"))
    with pytest.raises(ValueError, match="cells of op sample 1 differ"):
        mc_alone.prepare(spec, "op", 1, 1, tmp_path / "alone")


@needs_ngspice
def test_prepare_refuses_a_run_without_its_nominal_point(tmp_path):
    spec = fake_run(tmp_path / "mc", 2)
    shutil.rmtree(spec / "noise" / POINT)
    with pytest.raises(ValueError, match="no nominal folder"):
        mc_alone.prepare(spec, "noise", 1, 1, tmp_path / "alone")


def test_command_bench_runs_on_its_lone_header(tmp_path, monkeypatch):
    folder = tmp_path / "noise_sample_4"
    folder.mkdir()
    (folder / "header.spice").write_text(".param MC_MM_SWITCH=1\n.option seed=4\n")
    (folder / "cells.spice").write_text(CELLS)
    monkeypatch.setattr(mc_alone, "command_of", lambda bench: (
        'grep -q "seed=$SIGNOFF_SEED" "$SIGNOFF_HEADER" && test -f "$SIGNOFF_NETLIST" '
        '&& cd "$SIGNOFF_DIR" && echo "enc_e = $SIGNOFF_SEED"'))
    log = mc_alone.run(folder, "header.spice", "noise", 4)
    assert log.name == "command.log" and printed_value(log.read_text(), "enc_e") == 4


def test_command_bench_that_fails_is_reported(tmp_path, monkeypatch):
    folder = tmp_path / "noise_sample_4"
    folder.mkdir()
    monkeypatch.setattr(mc_alone, "command_of", lambda bench: "echo broken; exit 3")
    with pytest.raises(ValueError, match="exited 3"):
        mc_alone.run(folder, "header.spice", "noise", 4)


def test_command_of_reads_the_noise_bench():
    assert mc_alone.command_of("noise").startswith("python3 -m vantil noise_bench")
    with pytest.raises(ValueError, match="no command for bench op"):
        mc_alone.command_of("op")
