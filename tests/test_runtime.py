"""Sign-off run times from run folders"""

import json
import os

import pytest

from vantil.runtime import collect, run_seconds, summary, table

START = 1_800_000_000.0


def make_run(folder, seconds, deck="run.sp", log="run.log", text="idd_ua = 90\n"):
    """A run folder whose log was last written the given seconds after its deck."""
    folder.mkdir(parents=True)
    (folder / deck).write_text("* deck\n")
    (folder / log).write_text(text)
    os.utime(folder / deck, (START, START))
    os.utime(folder / log, (START + seconds, START + seconds))
    return folder


def make_signoff(root, runs, faults=None, report=None):
    """A signoff folder with a report and the given spec and fault runs."""
    root.mkdir(parents=True, exist_ok=True)
    for (bench, point), seconds in runs.items():
        make_run(root / "spec" / bench / point, seconds)
    for (fault, bench, point), seconds in (faults or {}).items():
        make_run(root / "faults" / fault / "run" / "spec" / bench / point, seconds)
    if report is None:
        report = {"checks": {"spec": {"seconds": 100.0, "items": []}, "faults": {"seconds": 20.0}}}
    (root / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))
    return root


def test_deck_run(tmp_path):
    assert run_seconds(make_run(tmp_path / "op" / "tt_temp_27", 12.5)) == pytest.approx(12.5)


def test_command_bench_run(tmp_path):
    folder = make_run(tmp_path / "noise" / "tt_temp_27", 56, deck="header.spice", log="command.log")
    assert run_seconds(folder) == pytest.approx(56)


@pytest.mark.parametrize("remove, message", [
    ("run.sp", "start is unknown"),
    ("run.log", "never ended"),
])
def test_run_without_deck_or_log_fails(tmp_path, remove, message):
    folder = make_run(tmp_path / "op" / "tt_temp_27", 10)
    (folder / remove).unlink()
    with pytest.raises(ValueError, match=message):
        run_seconds(folder)


def test_empty_log_fails(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        run_seconds(make_run(tmp_path / "op" / "tt_temp_27", 10, text=""))


def test_log_older_than_deck_fails(tmp_path):
    with pytest.raises(ValueError, match="older than the deck"):
        run_seconds(make_run(tmp_path / "op" / "tt_temp_27", -1))


@pytest.mark.parametrize("first, second", [(5.0, 9.0), (9.0, 5.0)])
def test_longest_run_in_both_orders(first, second):
    rows = summary({("spec", "op", "a"): first, ("spec", "op", "b"): second})
    count, total, longest, where = rows["spec", "op"]
    assert (count, total, longest) == (2, pytest.approx(14.0), 9.0)
    assert where == ("a" if first > second else "b")


def test_collect_takes_spec_and_fault_runs(tmp_path):
    root = make_signoff(tmp_path / "csa", {("op", "tt_temp_27"): 10, ("op", "tt_sample_1"): 11},
                        faults={("cf_doubled", "sweep", "tt_temp_27"): 30})
    seconds, runs = collect(root)
    assert seconds == {"spec": 100.0, "faults": 20.0}
    assert runs == {("spec", "op", "tt_temp_27"): pytest.approx(10),
                    ("spec", "op", "tt_sample_1"): pytest.approx(11),
                    ("fault cf_doubled", "sweep", "tt_temp_27"): pytest.approx(30)}
    text = table(runs)
    print(text)
    assert "op (samples)" in text and "op (points)" in text
    assert text.splitlines()[-2].split()[:3] == ["all", "3", "51"]


def test_collect_without_report_fails(tmp_path):
    root = make_signoff(tmp_path / "csa", {("op", "tt_temp_27"): 10})
    (root / "report.json").unlink()
    with pytest.raises(ValueError, match="missing"):
        collect(root)


@pytest.mark.parametrize("report, message", [
    ("{not json", "not readable JSON"),
    ({"checks": {"faults": {"seconds": 1.0}}}, "no spec section"),
    ({"checks": {"spec": {"seconds": 1.0, "items": []}}}, "no seconds"),
    ({"checks": {"spec": {"seconds": "soon", "items": []}, "faults": {"seconds": 1}}}, "no seconds"),
])
def test_collect_with_garbled_report_fails(tmp_path, report, message):
    root = make_signoff(tmp_path / "csa", {("op", "tt_temp_27"): 10}, report=report)
    with pytest.raises(ValueError, match=message):
        collect(root)


def test_collect_without_runs_fails(tmp_path):
    root = make_signoff(tmp_path / "csa", {})
    (root / "spec").mkdir()
    with pytest.raises(ValueError, match="no run folders"):
        collect(root)


def test_collect_without_spec_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no spec folder"):
        collect(make_signoff(tmp_path / "csa", {}))


def test_collect_with_a_broken_fault_run_fails(tmp_path):
    root = make_signoff(tmp_path / "csa", {("op", "tt_temp_27"): 10},
                        faults={("cf_doubled", "sweep", "tt_temp_27"): 30})
    (root / "faults" / "cf_doubled" / "run" / "spec" / "sweep" / "tt_temp_27" / "run.log").unlink()
    with pytest.raises(ValueError, match="never ended"):
        collect(root)


def test_command_line(tmp_path, capsys):
    from vantil.runtime import main
    make_signoff(tmp_path / "csa", {("op", "tt_temp_27"): 10})
    assert main([str(tmp_path / "csa")]) == 0
    assert main(["--sim", str(tmp_path / "csa")]) == 0
    assert "op (points)" in capsys.readouterr().out
    assert main([str(tmp_path / "missing")]) == 1
    assert main([]) == 2
