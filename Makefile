# VANTIL build and sign-off

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
# The Monte Carlo and crossing configurations run only with make mc and make crossings
CONFIGS := $(filter-out %.limits.toml signoff/csa_mc.toml signoff/csa_crossings.toml,$(CONFIGS))

.PHONY: all build netlists extraction signoff leakage test tables size mc crossings forecast clean
.DELETE_ON_ERROR:

all: signoff leakage

# Install the packages that pyproject.toml names; the library runs from this folder
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	  print("\n".join(p["dependencies"] + p["optional-dependencies"]["test"]))' > $(VENV)/requirements.txt
	$(PY) -m pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

build: $(VENV)/installed netlists
	$(PY) -m vantil build

# Netlist the CSA and its testbenches with xschem in batch
XSCHEM_TCL := set undo_type memory
XSCHEM = xschem --rcfile xschem/xschemrc -n -s -q -x --tcl '$(XSCHEM_TCL)'
CSA_BENCHES := $(patsubst benches/%.sch,build/benches/%.spice,$(wildcard benches/csa_*.sch))

# xschem exits 0 when a symbol is missing and only marks the instance, so look for the mark too
define netlist
	@mkdir -p "$$HOME/.xschem" $(@D)
	@rm -f $@
	@echo "netlist $< -> $@"
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@ || { echo "netlist: xschem wrote no $@" >&2; exit 1; }
	@! grep -H 'IS MISSING' $@ >&2
endef

netlists: build/spice/csa.spice $(CSA_BENCHES)

# Only the last --tcl option counts, so both settings go in one
build/spice/csa.spice: XSCHEM_TCL := set undo_type memory; set top_is_subckt 1
build/spice/csa.spice: xschem/csa.sch xschem/csa.sym xschem/xschemrc
	$(netlist)

build/benches/%.spice: benches/%.sch xschem/csa.sch xschem/csa.sym xschem/xschemrc
	$(netlist)

# Write the project's extraction of the CSA blocks from Magic's own netlists,
# which signoff extract gives with the configuration's extraction path emptied
extraction: build
	signoff extract signoff/csa_blocks.toml -D own_extraction= --to build/magic --out build/signoff/csa_blocks.magic
	$(PY) -m vantil extraction build/magic build/pex --config signoff/csa_blocks.toml

# Sign off every configuration; a FAIL or ERROR stops make
signoff: build extraction
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt || status=1; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# Sum the junction leakage on the high-impedance nodes of the VREF, reset and
# power-on blocks at 85 C and hold it against the floor margin and the ENC budget;
# the project's extraction keeps Magic's junctions in total
leakage: signoff
	set -o pipefail; $(PY) -m vantil leakage build/pex/csa_vref.spice build/pex/csa_reset.spice \
	  build/pex/csa_power_on.spice --margins build/signoff/csa/spec/values.csv | tee build/leakage.txt

# Run 200 mismatch samples of the CSA at tt, 27 C, run each figure's worst sample
# again alone from its seed, and write doc/mc.rst (not in CI)
MC_SAMPLES := 200
MC_JOBS := 4
MC_COMMAND := signoff sim signoff/csa_mc.toml op sweep noise --corner tt --at temp=27 --samples $(MC_SAMPLES) -j $(MC_JOBS) --out build/mc
mc: build
	set -o pipefail; $(MC_COMMAND) | tee build/mc.txt
	$(PY) -m vantil mc_alone build/mc $(MC_SAMPLES) build/mc_alone $(MC_JOBS)
	$(PY) -m vantil mc build/mc build/mc.txt $(MC_SAMPLES) "$(MC_COMMAND)" build/mc_alone doc/mc.rst

# Run the CSA's crossing cases once each, beyond the nine points (not in CI)
CROSS := signoff sim signoff/csa_crossings.toml
crossings: build
	@mkdir -p build/crossings
	set -o pipefail; $(CROSS) op startup --corner ss --at temp=-40 --samples 0 --out build/crossings/ss_cold | tee build/crossings/ss_cold.txt
	set -o pipefail; $(CROSS) op psrr startup --corner ss --at temp=-40 --at vdd=1.62 --samples 0 --out build/crossings/ss_cold_low_supply | tee build/crossings/ss_cold_low_supply.txt
	set -o pipefail; $(CROSS) op inject sweep noise psrr startup --corner ff_low_supply --at temp=85 --samples 0 --out build/crossings/ff_hot_low_supply | tee build/crossings/ff_hot_low_supply.txt
	set -o pipefail; $(CROSS) sweep --corner ss_low_rc,ff_high_rc --samples 0 --out build/crossings/passives | tee build/crossings/passives.txt
	set -o pipefail; $(CROSS) op --corner ss_low_rc --at temp=85 --samples 0 --out build/crossings/ss_hot_low_r | tee build/crossings/ss_hot_low_r.txt

# Time every bench at tt, 27 C on the schematic, on the CSA split into its
# fingers with their dummies, the device count that Magic gives, on that netlist
# merged by the project's extraction, and on the extracted blocks joined by net
# name (not in CI)
FORECAST_BENCHES := op inject sweep noise psrr aggressor startup
FORECAST := signoff sim signoff/csa.toml $(FORECAST_BENCHES) --corner tt --at temp=27 --samples 0

# The split and merged netlists may miss a row that the schematic meets, which
# signoff sim reports with exit 1; take that, but not a run cut short
define forecast_run
	$(FORECAST) -D netlist=build/forecast/$(1)/csa.spice --out build/forecast/$(2) > build/forecast/$(2).txt; \
	  status=$$?; cat build/forecast/$(2).txt; \
	  [ $$status -le 1 ] && grep -q '^Not a sign-off' build/forecast/$(2).txt
endef

forecast: build extraction
	PYTHONPATH=. $(PY) tests/fingers.py build/spice/csa.spice build/forecast/split/csa.spice
	$(PY) -m vantil extraction build/forecast/split build/forecast/merged csa --no-wiring
	PYTHONPATH=. $(PY) tests/blocks_top.py build/pex build/forecast/blocks/csa.spice
	set -o pipefail; $(FORECAST) --out build/forecast/schematic | tee build/forecast/schematic.txt
	$(call forecast_run,split,fingers)
	$(call forecast_run,merged,merged_run)
	$(call forecast_run,blocks,blocks_run)
	$(PY) -m vantil runtime --sim build/forecast/schematic
	$(PY) -m vantil runtime --sim build/forecast/fingers
	$(PY) -m vantil runtime --sim build/forecast/merged_run
	$(PY) -m vantil runtime --sim build/forecast/blocks_run

# Regenerate the committed device tables and the sizing result
tables: $(VENV)/installed
	$(PY) -m vantil tables

size: $(VENV)/installed
	$(PY) -m vantil size

test: $(VENV)/installed
	$(PY) -m pytest tests

clean:
	rm -rf build
