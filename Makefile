# amrail: SKY130 dual-rail domino standard cells.
#   make lib    build the library (build/gds/amrail.gds, build/mag/, checks views)
#   make test   run every check (what .ci/run runs)
#   make release  tag v$(VERSION), refused while unmet.toml lists a figure not met
SHELL := /bin/bash
PY    := .venv/bin/python
JOBS  ?= $(shell nproc)
VERSION := $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)

.PHONY: lib test venv sweep proofs views check block solver engine channels abutment domino sizing prelayout sharing adder unmet release clean

venv: .venv/.stamp
.venv/.stamp: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e '.[test]'
	touch $@

lib: venv
	$(PY) -m amrail.build --out build --jobs $(JOBS)

sweep: venv
	$(PY) -m amrail.proof.sweep --out build/sweep --jobs $(JOBS) --report reports/pcell_sweep.md

views: venv
	$(PY) -m amrail.writer.lef --out lef/amrail.lef
	$(PY) -m amrail.writer.verilog --out verilog/amrail.v
	$(PY) -m amrail.writer.verilog --planned --out verilog/amrail_planned.v
	$(PY) -m amrail.char --out build/char --lib lib --report reports/cells.md --jobs $(JOBS)

check: venv
	$(PY) -m amrail.verify.chain --out build/check --jobs $(JOBS) --report reports/check_chain.md

block: venv
	$(PY) -m amrail.block --out build/block --report reports/block.md

solver: venv
	$(PY) -m amrail.place --report reports/solver.md tests/cases/*.cdl \
	    --head "Made by \`make solver\` (\`python -m amrail.place --report reports/solver.md tests/cases/*.cdl\`) at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- src || echo ' with changes to src')."

# the engine's cases: the test cases, the larger footed domino netlists of tests/cases/engine, the
# library's domino cells (amrail.cells.domino.DOMINO) and every part of the adder's cells that have a
# hand CDL and no layout yet (PLANNED); each built in a process of its own, checked (DRC, LVS, OpenROAD
# pin access) and set beside its figures before the pin bars (reports/engine_before.md)
ENGINE_CASES ?= $(wildcard tests/cases/*.cdl) $(wildcard tests/cases/engine/*.cdl) $(shell PYTHONPATH=src python3 -c "from amrail.cells.domino import DOMINO, PLANNED; print(' '.join(f'cells/{n}.cdl' for n in sorted(DOMINO) + sorted(PLANNED)))" 2>/dev/null)

engine: venv
	@test -n "$(filter cells/%,$(ENGINE_CASES))" || { echo "engine: no library domino cell among ENGINE_CASES"; exit 1; }
	$(PY) -m amrail.engine_report $(ENGINE_CASES) --out build/engine --check --jobs $(JOBS) \
	    --before reports/engine_before.md --report reports/engine.md \
	    --head "Made by \`make engine\` at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- src || echo ' with changes to src')."

abutment: venv
	$(PY) -m amrail.verify.abutment --out build/abutment --jobs $(JOBS) --report reports/abutment.md

channels: venv
	$(PY) -m amrail.proof.channels --out build/channels --report reports/channels.md \
	    --head "Made by \`make channels\` at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- src || echo ' with changes to src')."

domino: lib
	$(PY) -m amrail.char.domino_library --out build/domino --report reports/domino.md --jobs $(JOBS)

sizing: venv
	$(PY) -m amrail.char.domino_sizing --out build/domino_sizing --data build/domino_sizing/data.json --report reports/domino_sizing.md

prelayout: venv
	$(PY) -m amrail.char.prelayout --out build/prelayout --report reports/prelayout.md --jobs $(JOBS)

sharing: venv
	$(PY) -m amrail.char.sharing --out build/sharing --report reports/sharing.md --jobs $(JOBS)

adder: venv
	$(PY) -m amrail.block.adder --report reports/adder.md
	$(PY) -m amrail.block.adder_bench --out build/adder --data build/adder/data.json --report reports/adder.md --jobs $(JOBS)

proofs: venv
	$(PY) -m amrail.logic.prove

test: lib
	$(PY) -m pytest -n $(JOBS) --dist loadgroup -q

unmet: venv
	$(PY) -m amrail.unmet

release: venv
	$(PY) -m amrail.unmet --file unmet.toml --require-empty
	git tag -a v$(VERSION) -m "amrail $(VERSION)"

clean:
	rm -rf build
