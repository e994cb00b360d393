# stray-pulse: `make lib` builds ss_125C_1v60 for the cells built so far; `make test` is CI's command.
SHELL := /bin/bash
VENV ?= .venv
PY := $(VENV)/bin/python
# The sources of this folder, not the editable install's: signoff's fault runs work on a copy of
# the project whose venv still points at the original.
SP := PYTHONPATH=src $(PY) -m stray_pulse.cli
CORNER ?= ss_125C_1v60
VALIDATE ?= tt_025C_1v80
# The planned CI sample of propagated-noise tables (architecture, CI and budgets; design review
# R13): inv_8 A, both noise types, at the missing corner. Not in CI: `make pilot-sample` measures
# them (the method document, Propagated noise; signoff/pending req5-propagated-noise).
PROPAGATION ?= inv_8:A:VL inv_8:A:VH
export PYTHONDONTWRITEBYTECODE := 1
export OMP_NUM_THREADS := 1

.PHONY: venv lib validate check manifest signoff pytest test pending tools clean samples reports pilot \
	fault-build fault-check fault-check-unseen fault-check-width bench pilot-sample

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

venv: $(VENV)/.installed

tools:
	@for t in ngspice sta yosys signoff; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done

lib: venv tools
	$(SP) build $(CORNER)

# The validation corner is built without noise tables: the manifest's CI subset asks for noise
# tables at the missing corner only (CI budget).
validate: venv tools
	$(SP) build --validate --no-noise $(VALIDATE)

check: venv
	$(SP) check $(CORNER)
	$(SP) check --validate $(VALIDATE) --checks capacitance margins

# The manifest's CI subset: a gate.
manifest: venv
	$(SP) manifest

# Planted faults (signoff/stray-pulse.toml [[fault]]): rebuild the Liberty from the cache (the
# patches touch only the writer, so no simulation runs again), then the own noise checks.
fault-build:
	$(SP) build $(CORNER)

fault-check:
	$(SP) check $(CORNER) --checks immunity-unseen immunity-width

# Each planted fault's own check (signoff/stray-pulse.toml [[fault]] command): fault 1 must fail
# the unseen points, fault 2 the width axis; each runs only its own, for the CI budget.
fault-check-unseen:
	$(SP) check $(CORNER) --checks immunity-unseen

fault-check-width:
	$(SP) check $(CORNER) --checks immunity-width

signoff: tools
	signoff run signoff/stray-pulse.toml

pending:
	@echo "== signoff/pending (unmet parts of the specification) =="
	@cat signoff/pending
	@echo "== the manifest's full list against the written Liberty (printed, not a gate, until a release run checks it) =="
	@$(SP) manifest --full

pytest: venv
	$(PY) -m pytest -q

# CI: unit and simulation tests, a cold build of both corners (noise tables at the missing one),
# the own checks, the manifest's CI subset, sign-off whole, then the pending list. The builds',
# the checks', the manifest's and signoff's exit statuses all gate.
test: venv tools
	$(PY) -m pytest -q
	$(SP) build $(CORNER)
	$(SP) build --validate --no-noise $(VALIDATE)
	$(SP) check $(CORNER)
	$(SP) check --validate $(VALIDATE) --checks capacitance margins
	$(SP) manifest
	signoff run signoff/stray-pulse.toml
	@$(PY) -c "import json; f = json.load(open('build/signoff/stray-pulse/report.json'))['figures']; \
	  print('signoff figures:', '; '.join(f'{k} = {v:.2f}' for k, v in sorted(f.items())) or 'none')"
	$(MAKE) --no-print-directory pending

# Committed samples and reports come from a finished build, check and signoff run.
samples:
	mkdir -p libs
	cp build/lib/$(CORNER)/stray_pulse__$(CORNER).lib libs/stray_pulse__$(CORNER).lib
	cp build/validate/$(VALIDATE)/stray_pulse__$(VALIDATE).lib libs/stray_pulse__$(VALIDATE)-validation.lib

reports:
	$(SP) report $(CORNER)
	$(PY) reports/immunity_curves.py build/lib/$(CORNER)/results.json reports/immunity_a21oi_1_$(CORNER).png
	$(SP) report --validate $(VALIDATE)

# The propagated-noise pilot (design review F14): a build of one table alone, its report and
# curves; about 1.6 CPU-hours cold (the method document, Propagated noise, The pilot), not part
# of CI. The build exits non-zero where the table misses its bound (its cell left out); the
# report is written either way.
pilot: venv tools
	-$(SP) build $(CORNER) --replace --cells a21oi_1 --propagation a21oi_1:A1:VL
	$(SP) report --pilot $(CORNER)
	$(PY) reports/propagation_curves.py build/lib/$(CORNER)/results.json reports/propagation_a21oi_1_$(CORNER).png

# The planned CI sample's propagated tables (inv_8 A, VL and VH), measured as a pilot before CI
# carries them (design review R13): the build, its pilot report and curves; not part of CI.
pilot-sample: venv tools
	-$(SP) build $(CORNER) --replace --cells inv_8 --propagation $(PROPAGATION)
	$(SP) report --pilot --pilot-tag inv_8 $(CORNER)
	$(PY) reports/propagation_curves.py build/lib/$(CORNER)/results.json reports/propagation_inv_8_$(CORNER).png --table inv_8:A:VL

# The cost benchmark (a run, not a test): one fixed table (a21oi_1 B1 NLDM at ss_125C_1v60) and the
# CI corner as CI builds it, both cold in build/bench/; prints transients, model loads and their
# CPU share, ngspice CPU, wall, cores and the cost per written state-entry (reports/bench.md).
bench: venv tools
	$(SP) bench

clean:
	rm -rf build
