# VANTIL build and sign-off

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build signoff test tables size clean

all: signoff

# Install the packages that pyproject.toml names; the library runs from this folder
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	  print("\n".join(p["dependencies"] + p["optional-dependencies"]["test"]))' > $(VENV)/requirements.txt
	$(PY) -m pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

build: $(VENV)/installed
	$(PY) -m vantil build

# Sign off every configuration; a FAIL or ERROR stops make
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt || status=1; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# Regenerate the committed device tables and the sizing result
tables: $(VENV)/installed
	$(PY) -m vantil tables

size: $(VENV)/installed
	$(PY) -m vantil size

test: $(VENV)/installed
	$(PY) -m pytest tests

clean:
	rm -rf build
