# oxladder: `make` sets up .venv and runs the full flow; `make test` runs the tests (CI gate).
PYTHON ?= python3.11
SHELL  := /bin/bash
VENV   := .venv
PY     := $(VENV)/bin/python
# nproc counts the cores this process may use (taskset); OMP_NUM_THREADS would cap it, so drop it
JOBS   ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

.PHONY: all venv run test release clean

all: run

$(VENV)/.stamp: requirements.txt requirements-hdl21.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	# Hdl21 is preferred; if it will not install the generators fall back to plain SPICE.
	$(PY) -m pip install -q --disable-pip-version-check -r requirements-hdl21.txt \
	  || echo "oxladder: warning: sky130-hdl21 did not install; netlists fall back to plain SPICE"
	# The project itself: on the venv's path, with an `oxladder` command (no build step needed).
	$(PY) -c 'import site,sys; open(site.getsitepackages()[0]+"/oxladder.pth","w").write(sys.argv[1]+"\n")' "$(CURDIR)"
	printf '#!/bin/sh\nexec "%s" -m oxladder "$$@"\n' "$(CURDIR)/$(PY)" > $(VENV)/bin/oxladder
	chmod +x $(VENV)/bin/oxladder
	touch $@

venv: $(VENV)/.stamp

# The full sweep: all corners x temperatures x supplies, 40 Monte Carlo seeds, sign-off and the
# extracted re-runs.  The datasheet is written even when rows fail (they show in red); the run is
# held to the unmet list (a failure not on it, or an entry this run met, fails make), and the
# list is printed last.
run: venv
	$(PY) -m oxladder tables
	$(PY) -m oxladder hand
	OXLADDER_JOBS=$(JOBS) $(PY) -m oxladder run --form full; rc=$$?; \
	  $(PY) -m oxladder report --out docs/datasheet.md || rc=1; \
	  echo "== unmet list"; $(PY) -m oxladder unmet --results build/results.json || rc=1; exit $$rc

# A release tag: refused while the unmet list holds a row, and unless `make`'s full run passes.
release: venv
	$(PY) -m oxladder release --tag $(or $(TAG),v0)

# The CI gate.  First one run of what the tests judge (tests/cases/ci_short.yaml: the short
# form of every block, its layouts, DRC, LVS and extracted re-runs) into build/ci, then the
# tests, which read that run and plant their faults; then where the time went; last, the unmet
# list held against that run (a failure not on it, or an entry the run met, fails the gate).
# Parallelism: the run uses JOBS workers; pytest runs JOBS workers, and each worker's own
# simulations take its share of the cores (runner.default_workers), never more.
# --dist loadgroup: a module's tests marked xdist_group run on one worker.
CI_BUILD  := build/ci
CI_CONFIG := tests/cases/ci_short.yaml
test: venv
	@rm -rf $(CI_BUILD); mkdir -p $(CI_BUILD); t0=$$(date +%s); \
	export OXLADDER_RUNLOG=$(CURDIR)/$(CI_BUILD)/runs.jsonl OXLADDER_CI_BUILD=$(CURDIR)/$(CI_BUILD); \
	echo "== oxladder run --config $(CI_CONFIG) ($(JOBS) jobs)"; \
	OXLADDER_JOBS=$(JOBS) $(PY) -m oxladder run --config $(CI_CONFIG) --build $(CI_BUILD) 2>&1 \
	  | tee $(CI_BUILD)/run.txt; run=$${PIPESTATUS[0]}; \
	echo "== pytest ($(JOBS) workers)"; \
	$(PY) -m pytest -q -n $(JOBS) --dist loadgroup -p no:cacheprovider tests; tests=$$?; \
	echo "== where the time went"; \
	$(PY) -m oxladder timing --log $(CI_BUILD)/runs.jsonl --since $$t0; \
	echo "make test: oxladder run exit $$run (table: $(CI_BUILD)/run.txt), pytest exit $$tests"; \
	echo "== unmet list (oxladder/spec/unmet.yaml), held against this run"; \
	$(PY) -m oxladder unmet --results $(CI_BUILD)/results.json; unmet=$$?; \
	test $$run -eq 0 -a $$tests -eq 0 -a $$unmet -eq 0

clean:
	rm -rf build
