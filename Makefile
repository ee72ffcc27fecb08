# amrail: SKY130 dual-rail domino standard cells.
#   make lib    build the library (build/gds/amrail.gds, build/mag/, checks views)
#   make test   run every check (what .ci/run runs)
SHELL := /bin/bash
PY    := .venv/bin/python
JOBS  ?= $(shell nproc)

.PHONY: lib test venv sweep proofs clean

venv: .venv/.stamp
.venv/.stamp: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e '.[test]'
	touch $@

lib: venv
	$(PY) -m amrail.build --out build

sweep: venv
	$(PY) -m amrail.proof.sweep --out build/sweep --jobs $(JOBS) --report reports/pcell_sweep.md

proofs: venv
	$(PY) -m amrail.logic.prove

test: venv
	$(PY) -m pytest -n $(JOBS) -q

clean:
	rm -rf build
