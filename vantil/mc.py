"""Monte Carlo summary of make mc"""

import datetime
import re
import statistics
import sys
import tomllib
from pathlib import Path

from .acceptance import bench_log, number, printed_value
from .netlist import SEED

# The figures summarised, and the configuration whose rows give their limits
FIGURES = (
    ("baseline", "op.baseline_mv", "mV"),
    ("filtered VREF", "op.vref_mv", "mV"),
    ("output margin", "op.output_margin_mv", "mV"),
    ("floor margin", "op.floor_margin_mv", "mV"),
    ("gain", "sweep.gain_mv_fc", "mV/fC"),
    ("nonlinearity", "sweep.nonlinearity_pct", "% of full scale"),
    ("ENC", "noise.enc_e", "e- rms"),
)
CONFIG = Path("signoff/csa_mc.toml")
SAMPLE = re.compile(r"^(?P<point>.+)_sample_(?P<n>[0-9]+)$")
VERDICT = re.compile(r"^row (\w+), (met|missed|not measured)\b[^:]*: (.*)$")
SPREAD = re.compile(r"(\w+)=(\S+?)\.\.(\S+?)\(sigma (\S+?)\)")
SPREAD_TOLERANCE = 0.01
# A deck bench carries the seed in its deck, a command bench in the header it includes
SEEDED = ("run.sp", "header.spice")
REPRODUCE_TOLERANCE = 1e-3


def config_rows(path, key="spec"):
    """Every [[spec]] row, or other table, of a configuration and the files it includes."""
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
        rows += config_rows(name, key)
    return rows + list(config.get(key, []))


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


def sample_folders(runs, bench):
    """The run folder of each sample of a bench, by sample number."""
    folder = Path(runs) / bench
    if not folder.is_dir():
        raise ValueError(f"the run has no bench {bench} in {runs}")
    found = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE.match(run.name)
        if match:
            found[int(match["n"])] = run
    return found


def samples(runs, figure):
    """The figure's value in each sample run, by sample number."""
    bench, name = figure.split(".")
    values = {}
    for n, run in sample_folders(runs, bench).items():
        log = bench_log(run)
        if not log.is_file():
            raise ValueError(f"sample {run.name} of {bench} has no run.log")
        try:
            values[n] = printed_value(log.read_text(), name)
        except ValueError as error:
            raise ValueError(f"{figure} in {run.name}: {error}") from error
    return values


def seed_in(text, what):
    """The one ngspice seed that a deck or header sets."""
    found = SEED.findall(text)
    if len(found) != 1:
        raise ValueError(f"{what} sets the seed {len(found)} times, not once")
    try:
        return int(found[0])
    except ValueError as error:
        raise ValueError(f"{what} sets the seed {found[0]!r}, not a whole number") from error


def seeded_deck(folder):
    """The file of a run that sets its seed."""
    for name in SEEDED:
        if (Path(folder) / name).is_file():
            return Path(folder) / name
    raise ValueError(f"{folder} holds neither {' nor '.join(SEEDED)}")


def seeds(runs, count):
    """Each sample's seed, read from its decks, which every bench must share."""
    found = {}
    for bench in dict.fromkeys(figure.split(".")[0] for _, figure, _ in FIGURES):
        folders = sample_folders(runs, bench)
        if sorted(folders) != list(range(1, count + 1)):
            raise ValueError(f"{bench} has {len(folders)} samples, not samples 1 to {count}")
        for n, folder in folders.items():
            deck = seeded_deck(folder)
            seed = seed_in(deck.read_text(), f"{bench}/{folder.name}/{deck.name}")
            if found.setdefault(n, seed) != seed:
                raise ValueError(f"sample {n} has seed {found[n]} in one bench and {seed} in {bench}")
    repeated = len(found) - len(set(found.values()))
    if repeated:
        raise ValueError(f"{repeated} samples repeat another sample's seed")
    return found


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
                          worst=value, sample=sample, low=low, high=high, values=values))
    return table


def relative_difference(first, second):
    scale = max(abs(first), abs(second))
    return abs(first - second) / scale if scale else 0.0


def alone_value(alone, figure, sample):
    """The figure from the lone run of one sample, in ALONE/BENCH_sample_N."""
    bench, name = figure.split(".")
    log = bench_log(Path(alone) / f"{bench}_sample_{sample}")
    if not log.is_file():
        raise ValueError(f"sample {sample} of {bench} has no lone run in {alone}")
    try:
        return printed_value(log.read_text(), name)
    except ValueError as error:
        raise ValueError(f"{figure} in the lone run of sample {sample}: {error}") from error


def reproduction(table, alone):
    """The worst sample of each figure beside its lone run, and whether they agree."""
    found = []
    for row in table:
        value = alone_value(alone, row["figure"], row["sample"])
        difference = relative_difference(row["worst"], value)
        found.append(dict(figure=row["figure"], sample=row["sample"], full=row["worst"], alone=value,
                          difference=difference, within=difference <= REPRODUCE_TOLERANCE))
    return found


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


def sample_table(table, seed_map):
    """One line for each sample, with its seed and every figure."""
    header = ("Sample", "Seed") + tuple(f"{row['label'].capitalize()} ({row['unit']})" for row in table)
    body = [(n, seed_map[n], *(f"{row['values'][n]:.5g}" for row in table)) for n in sorted(seed_map)]
    return rst_table(header, body)


def run_dates(runs):
    """When the samples ran, from their decks and logs, in UTC."""
    started, finished = [], []
    for bench in dict.fromkeys(figure.split(".")[0] for _, figure, _ in FIGURES):
        for folder in sample_folders(runs, bench).values():
            started.append(seeded_deck(folder).stat().st_mtime)
            finished.append(bench_log(folder).stat().st_mtime)
    if not started:
        raise ValueError(f"the run in {runs} has no samples")
    first, last = (datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()
                   for stamp in (min(started), max(finished)))
    return f"on {first}" if first == last else f"from {first} to {last}"


def write(table, rows, found, count, command, when, seed_map, lone):
    """The text of doc/mc.rst."""
    lines = [
        "..  Written by python -m vantil mc (make mc); do not edit.",
        "",
        "CSA Monte Carlo",
        "===============",
        "",
        f"This page holds {runs_text(command)} {when}: {count} mismatch samples of the",
        "``op``, ``sweep`` and ``noise`` benches on the CSA's schematic at tt, 27 C.",
        "``make mc`` makes it again; CI does not run it.",
        "",
        "Each sample is one draw of the kit's mismatch, and its seed sets the draw. signoff",
        "writes the seed into the sample's deck (``.option seed=N``, in the header for the",
        "noise bench), and the three benches of one sample share it. You can run any sample",
        "of the tables below again from its seed, as the worst samples were.",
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
        ("Figure", "Unit", "Mean", "Sigma", "Least", "Greatest", "Worst", "Sample", "Seed"),
        [(f"``{t['figure']}``", t["unit"], f"{t['mean']:.4g}", f"{t['sigma']:.3g}", f"{t['least']:.4g}",
          f"{t['greatest']:.4g}", f"{t['worst']:.4g}", t["sample"], seed_map[t["sample"]]) for t in table])
    lines += [
        "",
        "Worst samples run alone",
        "-----------------------",
        "",
        "``python -m vantil mc_alone`` ran the worst sample of each figure again, alone and",
        "in a folder of its own. Its deck is the bench's nominal deck from the same run with",
        "the kit's mismatch switched on (``MC_MM_SWITCH=1``) and the sample's seed, and it",
        "must equal the sample's own deck apart from comments. ``signoff sim`` cannot run one",
        "sample, because it takes ``--samples`` of 0 or at least 2, and ``--seed S`` numbers",
        "the samples from S x 10000 + 1. The lone run's figure must agree with the full",
        f"run's within {REPRODUCE_TOLERANCE:.1%}, or ``vantil mc`` exits non-zero.",
        "",
    ]
    lines += rst_table(
        ("Figure", "Sample", "Seed", "Full run", "Alone", "Difference", "Reproduced"),
        [(f"``{r['figure']}``", r["sample"], seed_map[r["sample"]], f"{r['full']:.6g}", f"{r['alone']:.6g}",
          f"{r['difference']:.2%}", "yes" if r["within"] else "no") for r in lone])
    bench, sample = lone[0]["figure"].split(".")[0], lone[0]["sample"]
    lines += [
        "",
        "To run another sample alone, give its bench and number after the run's folders, as",
        f"here for sample {sample} of ``{bench}``::",
        "",
        f"    python -m vantil mc_alone build/mc {count} build/mc_alone 1 {bench}:{sample}",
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
    lines += [
        "",
        "Every sample",
        "------------",
        "",
        "Each sample's seed and figures, to five digits.",
        "",
    ]
    lines += sample_table(table, seed_map)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 6:
        print("usage: python -m vantil mc RUNS SIM_OUTPUT SAMPLES COMMAND ALONE OUT.rst", file=sys.stderr)
        return 2
    runs, output, count, command, alone, out = argv
    try:
        count = int(count)
        rows = config_rows(CONFIG)
        every = [row for row in rows if row.get("samples") and not row.get("statistic")]
        table = summary(Path(runs) / "spec", count, rows)
        seed_map = seeds(Path(runs) / "spec", count)
        text = Path(output).read_text()
        check_spreads(table, text)
        found = verdicts(text, [row["name"] for row in every])
        lone = reproduction(table, alone)
        when = run_dates(Path(runs) / "spec")
    except (ValueError, OSError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(write(table, every, found, count, command, when, seed_map, lone))
    print(f"mc: wrote {out}")
    for row in lone:
        print(f"mc: {row['figure']} of sample {row['sample']}, {row['full']:.6g} in the full run "
              f"and {row['alone']:.6g} alone")
    missed = [name for name, (verdict, _) in found.items() if verdict != "met"]
    if missed:
        print(f"mc: not met in every sample: {', '.join(missed)}", file=sys.stderr)

    # Fail on a sample that its seed does not reproduce, after the page shows it
    differ = [row for row in lone if not row["within"]]
    if differ:
        print("mc: not reproduced alone within "
              f"{REPRODUCE_TOLERANCE:.1%}: " + ", ".join(f"{row['figure']} of sample {row['sample']}"
                                                        for row in differ), file=sys.stderr)
        return 1
    return 0
