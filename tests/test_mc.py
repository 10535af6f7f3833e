"""Monte Carlo summary of make mc"""

import os
import shutil

import pytest

from vantil import mc

ROWS = [
    {"name": "gain", "figure": "sweep.gain_mv_fc", "min": 8.5, "max": 11.5},
    {"name": "enc", "figure": "noise.enc_e", "max": 250},
    {"name": "baseline_sigma", "figure": "op.baseline_mv", "samples": 30, "statistic": "sigma", "max": 10},
    {"name": "rise", "figure": "inject.rise_ns", "max": 50, "stretch": True},
]
FIGURES = {"op": ("baseline_mv", 650.0), "sweep": ("gain_mv_fc", 10.0), "noise": ("enc_e", 130.0)}


DECK = "* run at tt, 1.8 V, 27 C\n.param MC_MM_SWITCH={switch}\n.option seed={seed} \n.temp 27.0\n.include cells.spice\n"


def deck_name(bench):
    """The noise bench is a command bench, whose seed is in its header."""
    return "header.spice" if bench == "noise" else "run.sp"


def write_runs(root, count, values=None, skip=(), seed=lambda bench, n: n):
    """Sample folders of the three benches, each with its seeded deck and a log printing its figure."""
    values = values or {}
    for bench, (name, base) in FIGURES.items():
        nominal = root / bench / "tt_temp_27.0"
        nominal.mkdir(parents=True, exist_ok=True)
        (nominal / deck_name(bench)).write_text(DECK.format(switch=0, seed=1))
        (nominal / "cells.spice").write_text(f"* The cells of bench {bench}\n")
        for n in range(1, count + 1):
            if (bench, n) in skip:
                continue
            folder = root / bench / f"tt_temp_27.0_sample_{n}"
            folder.mkdir(parents=True)
            value = values.get((bench, n), base + n * 0.01)
            (folder / "run.log").write_text(f"Note: run\n{name} = {value}\nnonlinearity_pct = 0.1\n"
                                            "vref_mv = 450\noutput_margin_mv = 300\nfloor_margin_mv = 90\n")
            (folder / deck_name(bench)).write_text(DECK.format(switch=1, seed=seed(bench, n)))
            (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n")
    return root


def test_bounds_take_binding_rows_only():
    assert mc.bounds(ROWS, "sweep.gain_mv_fc") == (8.5, 11.5)
    assert mc.bounds(ROWS, "noise.enc_e") == (None, 250)
    assert mc.bounds(ROWS, "op.baseline_mv") == (None, None)
    assert mc.bounds(ROWS, "inject.rise_ns") == (None, None)


def test_bounds_take_the_tighter_of_two_rows_in_both_orders():
    tight = {"name": "a", "figure": "x.y", "min": 2, "max": 5}
    loose = {"name": "b", "figure": "x.y", "min": 1, "max": 6}
    assert mc.bounds([tight, loose], "x.y") == (2, 5)
    assert mc.bounds([loose, tight], "x.y") == (2, 5)


def test_bounds_refuse_a_limit_that_is_not_a_number():
    with pytest.raises(ValueError, match="not a number"):
        mc.bounds([{"name": "a", "figure": "x.y", "max": "ten"}], "x.y")


@pytest.mark.parametrize("values, expected", [
    ({1: 9.0, 2: 8.6}, 2),        # nearer the least limit, second
    ({1: 8.6, 2: 9.0}, 1),        # nearer the least limit, first
    ({1: 11.4, 2: 10.0}, 1),      # nearer the greatest limit, first
    ({1: 10.0, 2: 11.4}, 2),      # nearer the greatest limit, second
    ({1: 8.4, 2: 8.6}, 1),        # just past the least limit
    ({1: 11.4, 2: 11.6}, 2),      # just past the greatest limit
])
def test_worst_is_nearest_a_limit(values, expected):
    assert mc.worst(values, 8.5, 11.5)[0] == expected


@pytest.mark.parametrize("values, expected", [
    ({1: 10.0, 2: 14.0, 3: 12.0, 4: 11.0}, 2),
    ({1: 14.0, 2: 11.0, 3: 12.0, 4: 11.5}, 1),
])
def test_worst_without_a_limit_is_farthest_from_the_mean(values, expected):
    assert mc.worst(values, None, None)[0] == expected


def test_worst_with_a_greatest_limit_only_in_both_orders():
    assert mc.worst({1: 120.0, 2: 140.0}, None, 250)[0] == 2
    assert mc.worst({1: 140.0, 2: 120.0}, None, 250)[0] == 1


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match="no sample"):
        mc.worst({}, None, 250)


def test_summary_figures(tmp_path):
    runs = write_runs(tmp_path, 3, {("sweep", 2): 8.7})
    table = {row["label"]: row for row in mc.summary(runs, 3, ROWS)}
    gain = table["gain"]
    assert gain["sample"] == 2 and gain["worst"] == 8.7
    assert gain["least"] == 8.7 and gain["greatest"] == pytest.approx(10.03)
    assert gain["mean"] == pytest.approx((10.01 + 8.7 + 10.03) / 3)
    assert table["ENC"]["sample"] == 3
    assert table["nonlinearity"]["sigma"] == 0


def test_summary_fails_on_a_missing_sample(tmp_path):
    runs = write_runs(tmp_path, 3, skip={("noise", 2)})
    with pytest.raises(ValueError, match="noise.enc_e has 2 samples"):
        mc.summary(runs, 3, ROWS)


def test_summary_fails_on_fewer_samples_than_asked(tmp_path):
    runs = write_runs(tmp_path, 3)
    with pytest.raises(ValueError, match="not samples 1 to 4"):
        mc.summary(runs, 4, ROWS)


def test_summary_fails_on_a_sample_without_its_figure(tmp_path):
    runs = write_runs(tmp_path, 2)
    (runs / "op" / "tt_temp_27.0_sample_2" / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(ValueError, match="sample_2: the log prints no baseline_mv"):
        mc.summary(runs, 2, ROWS)


def test_summary_fails_on_a_garbled_figure(tmp_path):
    runs = write_runs(tmp_path, 2, {("sweep", 1): "9.9.9"})
    with pytest.raises(ValueError, match="is not a number"):
        mc.summary(runs, 2, ROWS)


def test_summary_fails_on_a_sample_without_a_log(tmp_path):
    runs = write_runs(tmp_path, 2)
    (runs / "noise" / "tt_temp_27.0_sample_1" / "run.log").unlink()
    with pytest.raises(ValueError, match="has no run.log"):
        mc.summary(runs, 2, ROWS)


def test_summary_fails_on_a_missing_bench(tmp_path):
    runs = write_runs(tmp_path, 2)
    shutil.rmtree(runs / "noise")
    with pytest.raises(ValueError, match="no bench noise"):
        mc.summary(runs, 2, ROWS)


OUTPUT = """op tt temp=27.0: idd_ua=126.4
row gain_mc, met on the schematic: 9.91 mV/fC (at least 8.5, at most 11.5) at tt temp=27.0
row enc_mc, missed on the schematic: 251 e- rms (at most 250) at tt temp=27.0
Not a sign-off.
"""


def test_verdicts_read_met_and_missed():
    found = mc.verdicts(OUTPUT, ["gain_mc", "enc_mc"])
    assert found["gain_mc"][0] == "met"
    assert found["enc_mc"][0] == "missed"
    assert found["enc_mc"][1].startswith("251 e- rms")


def test_verdicts_fail_on_a_row_without_one():
    with pytest.raises(ValueError, match="no verdict for tail_mc"):
        mc.verdicts(OUTPUT, ["gain_mc", "tail_mc"])


def test_verdicts_fail_on_a_row_printed_twice():
    with pytest.raises(ValueError, match="twice"):
        mc.verdicts(OUTPUT + OUTPUT, ["gain_mc"])


def test_verdicts_fail_on_empty_output():
    with pytest.raises(ValueError, match="no verdict"):
        mc.verdicts("", ["gain_mc"])


def test_config_rows_follow_includes():
    rows = mc.config_rows(mc.CONFIG)
    names = {row["name"] for row in rows}
    assert {"gain", "baseline_sigma", "output_margin_mc_mv", "gain_mc"} <= names


def test_config_rows_fail_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        mc.config_rows(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(ValueError, match="not readable TOML"):
        mc.config_rows(garbled)


def test_written_page_names_the_run(tmp_path):
    runs = write_runs(tmp_path, 3)
    table = mc.summary(runs, 3, ROWS)
    rows = [{"name": "gain_mc", "figure": "sweep.gain_mv_fc", "min": 8.5, "max": 11.5, "unit": "mV/fC"},
            {"name": "enc_mc", "figure": "noise.enc_e", "max": 250, "unit": "e- rms"}]
    seed_map = {1: 11, 2: 12, 3: 13}
    lone = mc.reproduction(table, write_alone(tmp_path / "alone", table))
    text = mc.write(table, rows, mc.verdicts(OUTPUT, ["gain_mc", "enc_mc"]), 3, "signoff sim x", "on 2026-12-22",
                    seed_map, lone)
    print(text)
    assert "``signoff sim x`` on 2026-12-22: 3 mismatch samples" in text
    assert "at least 8.5, at most 11.5 mV/fC" in text
    assert "missed" in text
    lines = text.splitlines()
    assert any(line.split()[:3] == ["``noise.enc_e``", "3", "13"] for line in lines)
    assert any(line.split()[:2] == ["2", "12"] and "10.02" in line.split() for line in lines)


SPREAD_LINE = ("op tt temp=27.0 mismatch: idd_ua=128.53..134.42(sigma 4.16), "
               "baseline_mv=651.62..704.74(sigma 37.6), vref_mv=442.09..498.27(sigma 39.7)\n")


def spread_row(least, greatest, sigma):
    return {"figure": "op.baseline_mv", "least": least, "greatest": greatest, "sigma": sigma}


def test_spreads_read_signoffs_line():
    found = mc.spreads(SPREAD_LINE, "op")
    assert found["baseline_mv"] == (651.62, 704.74, 37.6)
    assert found["idd_ua"] == (128.53, 134.42, 4.16)


@pytest.mark.parametrize("row, fails", [
    (spread_row(651.62, 704.74, 37.6 * 1.009), False),
    (spread_row(651.62, 704.74, 37.6 * 1.011), True),
    (spread_row(651.62, 704.74, 37.6 * 0.989), True),
    (spread_row(651.62 * 1.011, 704.74, 37.6), True),
    (spread_row(651.62, 704.74 * 0.989, 37.6), True),
    (spread_row(651.62, 704.74, 37.6 * 2), True),
])
def test_check_spreads_against_signoff(row, fails):
    if fails:
        with pytest.raises(ValueError, match="in signoff's line"):
            mc.check_spreads([row], SPREAD_LINE)
    else:
        mc.check_spreads([row], SPREAD_LINE)


def test_check_spreads_fails_without_the_line_or_the_figure():
    with pytest.raises(ValueError, match="0 mismatch lines for op"):
        mc.check_spreads([spread_row(1, 2, 3)], "op tt temp=27.0: idd_ua=126.4\n")
    with pytest.raises(ValueError, match="2 mismatch lines"):
        mc.check_spreads([spread_row(1, 2, 3)], SPREAD_LINE + SPREAD_LINE)
    with pytest.raises(ValueError, match="no spread of op.floor_mv"):
        mc.check_spreads([{"figure": "op.floor_mv", "least": 1, "greatest": 2, "sigma": 3}], SPREAD_LINE)


def test_spreads_refuse_a_garbled_number():
    with pytest.raises(ValueError, match="not a number"):
        mc.spreads("op tt temp=27.0 mismatch: baseline_mv=6x1..704(sigma 37.6)\n", "op")


def test_runs_text_names_one_or_several_commands():
    assert mc.runs_text("signoff sim a") == "the run of ``signoff sim a``"
    assert mc.runs_text("signoff sim a; signoff sim b") == "the runs of ``signoff sim a``, then ``signoff sim b``"
    with pytest.raises(ValueError, match="no command"):
        mc.runs_text(" ; ")


def test_run_dates_span_the_samples(tmp_path):
    runs = write_runs(tmp_path, 2)
    day = 86400 * 20000
    for folder in runs.glob("*/*_sample_*"):
        for name, stamp in (("run.sp", day + 100), ("header.spice", day + 100), ("run.log", day + 200)):
            if (folder / name).is_file():
                os.utime(folder / name, (stamp, stamp))
    assert mc.run_dates(runs) == "on 2024-10-04"
    late = runs / "noise" / "tt_temp_27.0_sample_2" / "run.log"
    os.utime(late, (day + 86400, day + 86400))
    assert mc.run_dates(runs) == "from 2024-10-04 to 2024-10-05"


# Seeds

def test_seeds_read_from_each_deck(tmp_path):
    runs = write_runs(tmp_path, 3, seed=lambda bench, n: 100 + n)
    assert mc.seeds(runs, 3) == {1: 101, 2: 102, 3: 103}


@pytest.mark.parametrize("edit, match", [
    (lambda text: text.replace(".option seed=102 \n", ""), "0 times"),
    (lambda text: text + ".options seed=102\n", "2 times"),
    (lambda text: text.replace("seed=102", "seed=1o2"), "not a whole number"),
])
def test_seeds_refuse_a_garbled_deck(tmp_path, edit, match):
    runs = write_runs(tmp_path, 3, seed=lambda bench, n: 100 + n)
    deck = runs / "noise" / "tt_temp_27.0_sample_2" / "header.spice"
    deck.write_text(edit(deck.read_text()))
    with pytest.raises(ValueError, match=match):
        mc.seeds(runs, 3)


def test_seeds_refuse_a_sample_without_its_deck(tmp_path):
    runs = write_runs(tmp_path, 2)
    (runs / "sweep" / "tt_temp_27.0_sample_1" / "run.sp").unlink()
    with pytest.raises(ValueError, match="neither run.sp nor header.spice"):
        mc.seeds(runs, 2)


def test_seeds_refuse_benches_that_disagree(tmp_path):
    runs = write_runs(tmp_path, 2, seed=lambda bench, n: n + (10 if bench == "sweep" and n == 2 else 0))
    with pytest.raises(ValueError, match="sample 2 has seed 2 in one bench and 12 in sweep"):
        mc.seeds(runs, 2)


def test_seeds_refuse_a_repeated_seed(tmp_path):
    runs = write_runs(tmp_path, 3, seed=lambda bench, n: min(n, 2))
    with pytest.raises(ValueError, match="1 samples repeat"):
        mc.seeds(runs, 3)


def test_seeds_refuse_a_missing_sample(tmp_path):
    runs = write_runs(tmp_path, 3, skip={("op", 3)})
    with pytest.raises(ValueError, match="op has 2 samples"):
        mc.seeds(runs, 3)


# Lone runs

def write_alone(root, table, scale=None):
    """A lone run of each figure's worst sample, its figure times scale[figure]."""
    scale = scale or {}
    for row in table:
        bench, name = row["figure"].split(".")
        folder = root / f"{bench}_sample_{row['sample']}"
        folder.mkdir(parents=True, exist_ok=True)
        log = folder / "run.log"
        text = log.read_text() if log.is_file() else ""
        log.write_text(text + f"{name} = {row['worst'] * scale.get(row['figure'], 1.0)!r}\n")
    return root


@pytest.mark.parametrize("factor, within", [
    (1.0, True),
    (1 + 0.9 * mc.REPRODUCE_TOLERANCE, True),
    (1 - 0.9 * mc.REPRODUCE_TOLERANCE, True),
    (1 + 1.1 * mc.REPRODUCE_TOLERANCE, False),
    (1 - 1.1 * mc.REPRODUCE_TOLERANCE, False),
])
def test_reproduction_holds_the_lone_run_to_the_tolerance(tmp_path, factor, within):
    runs = write_runs(tmp_path / "runs", 3, {("sweep", 2): 8.7})
    table = mc.summary(runs, 3, ROWS)
    alone = write_alone(tmp_path / "alone", table, {"sweep.gain_mv_fc": factor})
    found = {row["figure"]: row for row in mc.reproduction(table, alone)}
    gain = found["sweep.gain_mv_fc"]
    print(gain)
    assert gain["sample"] == 2 and gain["full"] == 8.7
    assert gain["within"] is within
    assert all(row["within"] for figure, row in found.items() if figure != "sweep.gain_mv_fc")


def test_relative_difference_is_the_same_in_both_orders():
    assert mc.relative_difference(100.0, 100.2) == mc.relative_difference(100.2, 100.0)
    assert mc.relative_difference(0.0, 0.0) == 0.0


def test_reproduction_fails_without_a_lone_run(tmp_path):
    runs = write_runs(tmp_path / "runs", 3)
    table = mc.summary(runs, 3, ROWS)
    alone = write_alone(tmp_path / "alone", table)
    shutil.rmtree(alone / "noise_sample_3")
    with pytest.raises(ValueError, match="sample 3 of noise has no lone run"):
        mc.reproduction(table, alone)


def test_reproduction_fails_on_a_garbled_lone_figure(tmp_path):
    runs = write_runs(tmp_path / "runs", 3)
    table = mc.summary(runs, 3, ROWS)
    alone = write_alone(tmp_path / "alone", table)
    (alone / "noise_sample_3" / "run.log").write_text("enc_e = 13o\n")
    with pytest.raises(ValueError, match="lone run of sample 3: enc_e = 13o is not a number"):
        mc.reproduction(table, alone)


# Whole command

def whole_run(tmp_path, count=3):
    """A run folder, signoff's output and the lone runs, as make mc leaves them."""
    runs = write_runs(tmp_path / "mc" / "spec", count)
    rows = mc.config_rows(mc.CONFIG)
    table = mc.summary(runs, count, rows)
    lines = []
    for bench in ("op", "sweep", "noise"):
        spread = [f"{row['figure'].split('.')[1]}={row['least']!r}..{row['greatest']!r}(sigma {row['sigma']!r})"
                  for row in table if row["figure"].startswith(bench + ".")]
        lines.append(f"{bench} tt temp=27.0 mismatch: " + ", ".join(spread))
    for row in rows:
        if row.get("samples") and not row.get("statistic"):
            lines.append(f"row {row['name']}, met on the schematic: 1 x (at least 0) at tt temp=27.0")
    (tmp_path / "mc.txt").write_text("\n".join(lines) + "\n")
    return table


def run_main(tmp_path, count=3):
    return mc.main([str(tmp_path / "mc"), str(tmp_path / "mc.txt"), str(count), "signoff sim x",
                    str(tmp_path / "alone"), str(tmp_path / "mc.rst")])


def test_main_writes_the_page_when_every_worst_sample_reproduces(tmp_path):
    write_alone(tmp_path / "alone", whole_run(tmp_path))
    assert run_main(tmp_path) == 0
    text = (tmp_path / "mc.rst").read_text()
    assert "Worst samples run alone" in text and "Every sample" in text
    section = text.split("Worst samples run alone")[1].split("Rows in every sample")[0]
    rows = [line for line in section.splitlines() if line.split()[:1] and line.split()[0].count(".") == 1]
    assert len(rows) == len(mc.FIGURES) and all(line.endswith(" yes") for line in rows)


def test_main_fails_when_a_worst_sample_does_not_reproduce(tmp_path, capsys):
    write_alone(tmp_path / "alone", whole_run(tmp_path), {"noise.enc_e": 1.002})
    assert run_main(tmp_path) == 1
    assert "not reproduced alone within 0.1%: noise.enc_e of sample 3" in capsys.readouterr().err
    assert (tmp_path / "mc.rst").is_file()


def test_main_fails_without_the_lone_runs(tmp_path, capsys):
    whole_run(tmp_path)
    assert run_main(tmp_path) == 1
    assert "has no lone run" in capsys.readouterr().err
    assert not (tmp_path / "mc.rst").exists()
