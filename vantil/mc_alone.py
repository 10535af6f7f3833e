"""Lone runs of Monte Carlo samples"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import mc
from .netlist import SWITCH

PAIR = re.compile(r"^(?P<bench>\w+):(?P<sample>[0-9]+)$")
TIMEOUT = 1800


def significant(text):
    """The lines of a deck without its comments and blank lines."""
    return [line.rstrip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def lone_text(nominal, seed, what):
    """The nominal deck or header with the kit's mismatch on and the given seed."""
    text, switches = SWITCH.subn(r"\g<1>1", nominal)
    if not switches:
        raise ValueError(f"{what} sets no MC_MM_SWITCH")
    mc.seed_in(text, what)
    return mc.SEED.sub(lambda match: match[0][:match.start(1) - match.start(0)] + str(seed), text)


def nominal_folder(folder):
    """The run of the same point without mismatch, beside a sample's folder."""
    match = mc.SAMPLE.match(folder.name)
    if not match:
        raise ValueError(f"{folder.name} is not a sample's folder")
    nominal = folder.parent / match["point"]
    if not nominal.is_dir():
        raise ValueError(f"the run has no nominal folder {nominal.name} beside {folder.name}")
    return nominal


def prepare(spec, bench, sample, seed, out):
    """A folder that holds the sample's lone deck, built from the nominal one."""
    folders = mc.sample_folders(spec, bench)
    if sample not in folders:
        raise ValueError(f"{bench} has no sample {sample} in {spec}")
    own = folders[sample]
    nominal = nominal_folder(own)
    deck = mc.seeded_deck(nominal)
    text = lone_text(deck.read_text(), seed, f"{bench}/{nominal.name}/{deck.name}")

    # Refuse a sample that differs from its point by more than the seed and the switch
    if significant(text) != significant((own / deck.name).read_text()):
        raise ValueError(f"the deck of {bench} sample {sample} differs from {nominal.name}'s "
                         "by more than the seed and MC_MM_SWITCH")
    cells = (nominal / "cells.spice").read_text()
    if cells != (own / "cells.spice").read_text():
        raise ValueError(f"the cells of {bench} sample {sample} differ from {nominal.name}'s")

    folder = Path(out) / f"{bench}_sample_{sample}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / deck.name).write_text(text)
    (folder / "cells.spice").write_text(cells)
    spiceinit = spec.parent / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise ValueError(f"the run has no {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    return folder, deck.name


def command_of(bench):
    """The command of a command bench in the Monte Carlo configuration."""
    found = [entry for entry in mc.config_rows(mc.CONFIG, "bench") if entry.get("name") == bench]
    if len(found) != 1 or not found[0].get("command"):
        raise ValueError(f"{mc.CONFIG} has no command for bench {bench}")
    return found[0]["command"]


def run(folder, deck, bench, seed):
    """Run one lone deck with ngspice, or a command bench on its lone header."""
    if deck == "run.sp":
        args, cwd, env, log = ["ngspice", "-b", "run.sp"], folder, dict(os.environ), folder / "run.log"
    else:
        # Only these are set; the noise bench reads nothing else of signoff's variables
        args, cwd, log = ["bash", "-e", "-o", "pipefail", "-c", command_of(bench)], Path.cwd(), folder / "command.log"
        env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_SEED=str(seed),
                   SIGNOFF_HEADER=str((folder / deck).resolve()),
                   SIGNOFF_NETLIST=str((folder / "cells.spice").resolve()))
    try:
        result = subprocess.run(args, cwd=cwd, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise ValueError(f"{bench} in {folder} ran longer than {TIMEOUT} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise ValueError(f"{bench} in {folder} exited {result.returncode}; see {log}")
    return log


def worst_samples(spec, count):
    """The bench and sample of each figure's worst sample, once each."""
    table = mc.summary(spec, count, mc.config_rows(mc.CONFIG))
    return sorted({(row["figure"].split(".")[0], row["sample"]) for row in table})


def parse_pairs(words):
    pairs = []
    for word in words:
        match = PAIR.match(word)
        if not match:
            raise ValueError(f"{word!r} is not BENCH:SAMPLE")
        pairs.append((match["bench"], int(match["sample"])))
    return pairs


def main(argv):
    if len(argv) < 4:
        print("usage: python -m vantil mc_alone RUNS SAMPLES OUT JOBS [BENCH:SAMPLE ...]", file=sys.stderr)
        return 2
    runs, count, out, jobs, *words = argv
    spec = Path(runs) / "spec"
    try:
        count, jobs = int(count), int(jobs)
        seed_map = mc.seeds(spec, count)
        pairs = parse_pairs(words) if words else worst_samples(spec, count)
        for bench, sample in pairs:
            if sample not in seed_map:
                raise ValueError(f"the run has no sample {sample}")
        prepared = [(bench, sample, *prepare(spec, bench, sample, seed_map[sample], out)) for bench, sample in pairs]
    except (ValueError, OSError) as error:
        print(f"mc_alone: {error}", file=sys.stderr)
        return 1

    # Run the lone samples side by side
    def one(item):
        bench, sample, folder, deck = item
        print(f"mc_alone: {bench} sample {sample}, seed {seed_map[sample]}, in {folder}", flush=True)
        return run(folder, deck, bench, seed_map[sample])

    failed = 0
    with ThreadPoolExecutor(max_workers=max(jobs, 1)) as pool:
        futures = [(item, pool.submit(one, item)) for item in prepared]
        for (bench, sample, _, _), future in futures:
            try:
                print(f"mc_alone: {bench} sample {sample} done, {future.result()}", flush=True)
            except (ValueError, OSError) as error:
                print(f"mc_alone: {error}", file=sys.stderr)
                failed += 1
    return 1 if failed else 0
