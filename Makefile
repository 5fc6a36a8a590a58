# oxladder: `make` sets up .venv and runs the full flow; `make test` runs the tests (CI gate).
PYTHON ?= python3.11
VENV   := .venv
PY     := $(VENV)/bin/python
JOBS   ?= $(shell nproc)

.PHONY: all venv run test clean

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

# The full sweep: all corners x temperatures x supplies, 40 Monte Carlo seeds.
run: venv
	$(PY) -m oxladder tables
	$(PY) -m oxladder hand
	# The datasheet is written even when rows fail (they show in red); make still fails then.
	OXLADDER_JOBS=$(JOBS) $(PY) -m oxladder run --form full; rc=$$?; \
	  $(PY) -m oxladder report --out docs/datasheet.md; exit $$rc

# The short form: typical + two extreme corners + short fixed-seed Monte Carlo, and every test.
# --dist loadgroup: a module's tests marked xdist_group run on one worker, so a module-scoped
# layout build (tests/test_signoff_top.py) is made once, not once per worker.
test: venv
	$(PY) -m pytest -q -n $(JOBS) --dist loadgroup -p no:cacheprovider tests

clean:
	rm -rf build
