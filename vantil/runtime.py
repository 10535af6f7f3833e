"""Sign-off run times"""

import sys
from pathlib import Path

from .acceptance import load_report
from .mc import SAMPLE

# What signoff writes into a run folder when it starts the run, and what the run leaves last
STARTS = ("run.sp", "header.spice")
ENDS = ("run.log", "command.log")
CHECKS = ("spec", "faults")


def run_seconds(folder):
    """Seconds from the deck's writing to the log's last line, for one run folder."""
    folder = Path(folder)
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    ends = [folder / name for name in ENDS if (folder / name).is_file()]
    if not starts:
        raise ValueError(f"{folder}: no {' or '.join(STARTS)}, so the run's start is unknown")
    if not ends:
        raise ValueError(f"{folder}: no {' or '.join(ENDS)}, so the run never ended")
    if not ends[0].read_text(errors="replace").strip():
        raise ValueError(f"{folder}: {ends[0].name} is empty")
    seconds = ends[0].stat().st_mtime - min(path.stat().st_mtime for path in starts)
    if seconds < 0:
        raise ValueError(f"{folder}: {ends[0].name} is older than the deck")
    return seconds


def bench_runs(spec):
    """Map (bench, point) to seconds for every run folder under a spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise ValueError(f"{spec}: no spec folder")
    runs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            runs[bench.name, point.name] = run_seconds(point)
    if not runs:
        raise ValueError(f"{spec}: no run folders")
    return runs


def collect(folder):
    """The check seconds of report.json and every run of spec and of each fault."""
    folder = Path(folder)
    report = load_report(folder / "report.json")
    try:
        seconds = {name: float(report["checks"][name]["seconds"]) for name in CHECKS}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{folder / 'report.json'}: no seconds of {' and '.join(CHECKS)} ({error})") from None

    # Take the nominal runs, then each fault's own rerun
    runs = {("spec",) + key: value for key, value in bench_runs(folder / "spec").items()}
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            for key, value in bench_runs(fault / "run" / "spec").items():
                runs[(f"fault {fault.name}",) + key] = value
    return seconds, runs


def summary(runs):
    """Per stage and bench: run count, total, largest run and where it was."""
    rows = {}
    for (stage, bench, point), seconds in runs.items():
        count, total, largest, where = rows.get((stage, bench), (0, 0.0, -1.0, ""))
        if seconds > largest:
            largest, where = seconds, point
        rows[stage, bench] = (count + 1, total + seconds, largest, where)
    return rows


def kind(point):
    """Sample runs and corner runs apart, for the table."""
    return "samples" if SAMPLE.match(point) else "points"


def table(runs):
    """An RST table of the runs, one line per stage, bench and kind of run."""
    split = {}
    for (stage, bench, point), seconds in runs.items():
        split[(stage, f"{bench} ({kind(point)})", point)] = seconds
    lines = [("Stage", "Bench", "Runs", "Run s", "Longest s", "At")]
    for (stage, bench), (count, total, largest, where) in sorted(summary(split).items()):
        lines.append((stage, bench, str(count), f"{total:.0f}", f"{largest:.0f}", where))
    total = sum(runs.values())
    lines.append(("all", "", str(len(runs)), f"{total:.0f}", "", ""))
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(lines[0], widths)).rstrip(), rule]
    text += [" ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines[1:-1]]
    text += [rule, " ".join(cell.ljust(width) for cell, width in zip(lines[-1], widths)).rstrip(), rule]
    return "\n".join(text) + "\n"


def main(argv):
    sim = argv[:1] == ["--sim"]
    if len(argv) != 1 + sim:
        print("usage: python -m vantil runtime [--sim] build/signoff/NAME", file=sys.stderr)
        return 2
    folder = argv[-1]
    try:
        if sim:
            runs = {("sim",) + key: value for key, value in bench_runs(Path(folder) / "spec").items()}
        else:
            seconds, runs = collect(folder)
    except (OSError, ValueError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    if sim:
        print(f"{folder}: {len(runs)} runs of signoff sim")
    else:
        print(f"{folder}: spec {seconds['spec']:.0f} s, faults {seconds['faults']:.0f} s of wall time, "
              f"{len(runs)} runs")
    print()
    print(table(runs), end="")
    return 0
