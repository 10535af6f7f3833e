# VANTIL

VANTIL is a Python library of SKY130 analog layout primitives. Each primitive is a
Python function that writes the Magic Tcl that draws one cell and the SPICE netlist
that describes it, so that layout and schematic come from the same call. The library
is being proved on a charge-sensitive amplifier for a 2 pF CdZnTe or silicon pad
detector and on a class-AB bus buffer.

The user guide for the primitives is `doc/primitives.rst`. The CSA is described in
`doc/csa.rst`, its testbenches in `doc/csa_benches.rst`, its layout blocks in
`doc/csa_layout.rst`, its Monte Carlo run in
`doc/mc.rst`, its runs beyond the specification's nine points in
`doc/crossings.rst`, and the time that sign-off takes in `doc/runtime.rst`.

## Build and test

You need exactly two commands:

```
make
make test
```

`make` installs the Python packages that `pyproject.toml` names into `.venv`, builds
every layout and netlist into `build/`, writes the project's extraction of the CSA's
blocks into `build/pex/` (`python -m vantil extraction`, `doc/csa_layout.rst`, section
Extraction) and runs `signoff run` on `signoff/csa.toml`,
`signoff/csa_blocks.toml` and `signoff/primitives.toml`. It then sums the junction
leakage on the CSA's gigaohm nodes from the extracted blocks into `build/leakage.txt`
(`doc/csa_layout.rst`, section Leakage on the gigaohm nodes) and stops if it misses
its limits. `make test` runs pytest.

Three more targets are not part of CI, because of their CPU time:

| Target | What it runs |
|---|---|
| `make mc` | 200 mismatch samples of the CSA's `op`, `sweep` and `noise` benches at tt, 27 C through `signoff sim signoff/csa_mc.toml` on 4 cores, then each figure's worst sample alone from its seed (`python -m vantil mc_alone`), and writes `doc/mc.rst` |
| `make forecast` | every CSA bench at tt, 27 C on the schematic, on the CSA split into its fingers with their dummies (`tests/fingers.py`), on that netlist merged by the project's extraction and on the extracted blocks joined by net name (`tests/blocks_top.py`), and each run's time (`python -m vantil runtime --sim`), for `doc/runtime.rst` |
| `make crossings` | the CSA's benches at the crossings beyond the nine points through `signoff sim signoff/csa_crossings.toml`, into `build/crossings/`; `doc/crossings.rst` reports them |

## Tools

The machine must provide Python 3.11, Magic 8.3, netgen, KLayout 0.30, ngspice 45,
xschem 3.4, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command.
`signoff` runs the kit's DRC, LVS with netgen, parasitic extraction and the benches in
`benches/` over the corners of the specification in `signoff/*.limits.toml`.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, each row with its reason, and
that list is printed at the end of every CI run.

The primitive benches are plain ngspice decks. The CSA's schematic and its testbenches
are xschem schematics, which `make` netlists in batch into `build/spice/csa.spice` and
`build/benches/` (`doc/csa_benches.rst`). `xschem/csa.sch` is written by
`python -m vantil schematic` from the device table in `vantil/schematic.py`, so edit
the table and run that command rather than editing the schematic.

## Layout

| Path | Contents |
|---|---|
| `vantil/` | Tcl writer (`magic.py`), rule table (`rules.py`), row generator (`devices.py`), primitives, cell list and build, block wiring (`wiring.py`), the CSA's blocks (`blocks.py`), the project's extraction (`extraction.py`), the inputs' supply coupling (`coupling.py`) and the junction leakage of their gigaohm nodes (`leakage.py`) |
| `xschem/` | the CSA's symbol and schematic, and the project's xschem rc |
| `benches/` | ngspice testbenches and the CSA's xschem testbenches that `signoff` runs on the extracted netlists |
| `signoff/` | sign-off configurations, the locked limits files and `pending` |
| `design/` | the sizing result, the device tables of `make tables` and the ripple of every CSA net over VDDA's (`ripple.csv`, written by `python -m vantil ripple`) |
| `doc/` | user guide |
| `tests/` | pytest; `tests/cases/` holds inputs written here, `tests/fixtures/` files taken from elsewhere, `tests/faults/` deliberate test bugs |
