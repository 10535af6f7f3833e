"""Files that the runs of signoff/primitives.toml and signoff/csa.toml leave in build/."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "primitives" / "spec"

# The CSA's report; CSA_REPORT can name a copy, whose run logs sit beside it in spec/
CSA_REPORT = Path(os.environ.get("CSA_REPORT", ROOT / "build" / "signoff" / "csa" / "report.json"))


def run_files(bench):
    """The extracted netlist and the log of one bench's tt run; run make first."""
    folder = RUNS / bench / "tt"
    for part in ("cells.spice", "run.log"):
        assert (folder / part).is_file(), f"{folder / part} is missing: run make first"
    return (folder / "cells.spice").read_text(), (folder / "run.log").read_text()


def printed(log, name):
    """The one value that a bench printed as 'name = value'."""
    found = re.findall(rf"^{name} = ([0-9.eE+-]+)$", log, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times in the bench log"
    return float(found[0])
