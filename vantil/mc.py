"""Monte Carlo summary of make mc"""

import datetime
import re
import statistics
import sys
import tomllib
from pathlib import Path

from .acceptance import bench_log, number, printed_value

# The figures summarised, and the configuration whose rows give their limits
FIGURES = (
    ("baseline", "op.baseline_mv", "mV"),
    ("filtered VREF", "op.vref_mv", "mV"),
    ("gain", "sweep.gain_mv_fc", "mV/fC"),
    ("nonlinearity", "sweep.nonlinearity_pct", "% of full scale"),
    ("ENC", "noise.enc_e", "e- rms"),
)
CONFIG = Path("signoff/csa_mc.toml")
SAMPLE = re.compile(r"^(?P<point>.+)_sample_(?P<n>[0-9]+)$")
VERDICT = re.compile(r"^row (\w+), (met|missed|not measured)\b[^:]*: (.*)$")
SPREAD = re.compile(r"(\w+)=(\S+?)\.\.(\S+?)\(sigma (\S+?)\)")
SPREAD_TOLERANCE = 0.01


def config_rows(path):
    """Every [[spec]] row of a configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} is not readable TOML: {error}") from error
    rows = []
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows += config_rows(name)
    return rows + list(config.get("spec", []))


def bounds(rows, figure):
    """The least and greatest value that the binding rows of a figure allow."""
    lows, highs = [], []
    for row in rows:
        if row.get("figure") != figure or row.get("stretch") or row.get("statistic"):
            continue
        if "min" in row:
            lows.append(number(row["min"], f"min of {row.get('name')}"))
        if "max" in row:
            highs.append(number(row["max"], f"max of {row.get('name')}"))
    return (max(lows) if lows else None), (min(highs) if highs else None)


def samples(runs, figure):
    """The figure's value in each sample run, by sample number."""
    bench, name = figure.split(".")
    folder = Path(runs) / bench
    if not folder.is_dir():
        raise ValueError(f"the run has no bench {bench} in {runs}")
    values = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        log = bench_log(run)
        if not log.is_file():
            raise ValueError(f"sample {run.name} of {bench} has no run.log")
        try:
            values[int(match["n"])] = printed_value(log.read_text(), name)
        except ValueError as error:
            raise ValueError(f"{figure} in {run.name}: {error}") from error
    return values


def worst(values, low, high):
    """The sample nearest a limit, or farthest from the mean without one."""
    if not values:
        raise ValueError("no sample to judge")
    if low is None and high is None:
        mean = statistics.fmean(values.values())
        margin = {n: -abs(v - mean) for n, v in values.items()}
    else:
        margin = {n: min(v - low if low is not None else float("inf"),
                         high - v if high is not None else float("inf")) for n, v in values.items()}
    sample = min(margin, key=lambda n: (margin[n], n))
    return sample, values[sample]


def summary(runs, count, rows):
    """Mean, sigma, least, greatest and worst sample of each figure."""
    table = []
    for label, figure, unit in FIGURES:
        values = samples(runs, figure)
        if sorted(values) != list(range(1, count + 1)):
            raise ValueError(f"{figure} has {len(values)} samples, not samples 1 to {count}")
        low, high = bounds(rows, figure)
        sample, value = worst(values, low, high)
        table.append(dict(label=label, figure=figure, unit=unit,
                          mean=statistics.fmean(values.values()),
                          sigma=statistics.stdev(values.values()),
                          least=min(values.values()), greatest=max(values.values()),
                          worst=value, sample=sample, low=low, high=high))
    return table


def verdicts(text, names):
    """signoff's verdict on each named row, from the output of signoff sim."""
    found = {}
    for line in text.splitlines():
        match = VERDICT.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise ValueError(f"signoff printed row {match[1]} twice")
            found[match[1]] = (match[2], match[3])
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"signoff printed no verdict for {', '.join(missing)}")
    return found


def spreads(text, bench):
    """Least, greatest and sigma of each figure from signoff's mismatch line of a bench."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} ") and " mismatch: " in line]
    if len(lines) != 1:
        raise ValueError(f"signoff printed {len(lines)} mismatch lines for {bench}")
    found = {}
    for name, least, greatest, sigma in SPREAD.findall(lines[0].split(" mismatch: ", 1)[1]):
        try:
            found[name] = tuple(float(value) for value in (least, greatest, sigma))
        except ValueError as error:
            raise ValueError(f"signoff's spread of {bench}.{name} is not a number: {error}") from error
    return found


def check_spreads(table, text):
    """Hold the summary's least, greatest and sigma to the ones signoff printed."""
    for row in table:
        bench, name = row["figure"].split(".")
        printed = spreads(text, bench)
        if name not in printed:
            raise ValueError(f"signoff printed no spread of {row['figure']}")
        for key, value in zip(("least", "greatest", "sigma"), printed[name]):
            scale = max(abs(value), abs(row[key]), 1e-12)
            if abs(row[key] - value) > SPREAD_TOLERANCE * scale:
                raise ValueError(f"{row['figure']}: {key} is {row[key]:.6g} here and {value:.6g} in signoff's line")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def rst_table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(cells) for cells in body] + [rule]


def runs_text(command):
    """Name the run, or the runs where the command holds several joined by ';'."""
    commands = [part.strip() for part in command.split(";") if part.strip()]
    if not commands:
        raise ValueError("no command names the run")
    if len(commands) == 1:
        return f"the run of ``{commands[0]}``"
    return "the runs of " + ", then ".join(f"``{part}``" for part in commands)


def write(table, rows, found, count, command, date):
    """The text of doc/mc.rst."""
    lines = [
        "..  Written by python -m vantil mc (make mc); do not edit.",
        "",
        "CSA Monte Carlo",
        "===============",
        "",
        f"This page holds {runs_text(command)} on {date}: {count} mismatch samples of the",
        "``op``, ``sweep`` and ``noise`` benches on the CSA's schematic at tt, 27 C, with",
        "signoff's fixed seeds. ``make mc`` makes it again; CI does not run it.",
        "",
        "Figures",
        "-------",
        "",
        "The worst sample is the one nearest a limit of the figure's binding row, or for the",
        "baseline and the filtered VREF, which have no such row, the one farthest from the",
        "mean.",
        "",
    ]
    lines += rst_table(
        ("Figure", "Unit", "Mean", "Sigma", "Least", "Greatest", "Worst", "Sample"),
        [(f"``{t['figure']}``", t["unit"], f"{t['mean']:.4g}", f"{t['sigma']:.3g}", f"{t['least']:.4g}",
          f"{t['greatest']:.4g}", f"{t['worst']:.4g}", t["sample"]) for t in table])
    lines += [
        "",
        "Rows in every sample",
        "--------------------",
        "",
        "Each row below must hold in every sample. The verdict and the worst value are",
        "signoff's, as ``signoff sim`` printed them.",
        "",
    ]
    body = []
    for row in rows:
        verdict, detail = found[row["name"]]
        body.append((f"``{row['name']}``", f"``{row['figure']}``", limit_text(row), verdict, detail))
    lines += rst_table(("Row", "Figure", "Limit", "Verdict", "signoff's figure"), body)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        print("usage: python -m vantil mc RUNS SIM_OUTPUT SAMPLES COMMAND OUT.rst", file=sys.stderr)
        return 2
    runs, output, count, command, out = argv
    try:
        count = int(count)
        rows = config_rows(CONFIG)
        every = [row for row in rows if row.get("samples") and not row.get("statistic")]
        table = summary(Path(runs) / "spec", count, rows)
        text = Path(output).read_text()
        check_spreads(table, text)
        found = verdicts(text, [row["name"] for row in every])
    except (ValueError, OSError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(write(table, every, found, count, command, datetime.date.today().isoformat()))
    print(f"mc: wrote {out}")
    missed = [name for name, (verdict, _) in found.items() if verdict != "met"]
    if missed:
        print(f"mc: not met in every sample: {', '.join(missed)}", file=sys.stderr)
    return 0
