# ------------------------------------------------------------------------------------------
# Makefile  Build, check and sign-off targets of stray-pulse
# ------------------------------------------------------------------------------------------
SHELL := /bin/bash
VENV ?= .venv
PY := $(VENV)/bin/python
# The sources of this folder, not the editable install's: signoff's fault runs work on a copy of
# the project whose venv still points at the original.
SP := PYTHONPATH=src $(PY) -m stray_pulse.cli
CORNER ?= ss_125C_1v60
VALIDATE ?= tt_025C_1v80
# planned CI sample of propagated tables, not in CI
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

# validation corner, no noise tables (CI budget)
validate: venv tools
	$(SP) build --validate --no-noise $(VALIDATE)

check: venv
	$(SP) check $(CORNER)
	$(SP) check --validate $(VALIDATE) --checks capacitance margins

# manifest's CI subset, a gate
manifest: venv
	$(SP) manifest

# Planted faults: the patches touch only the Liberty writer, so the rebuild runs every simulation
# from the cache.
fault-build:
	$(SP) build $(CORNER)

fault-check:
	$(SP) check $(CORNER) --checks immunity-unseen immunity-width

# one check per planted fault, for the CI budget: fault 1 unseen points, fault 2 width axis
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

# CI's command; builds, checks, manifest and signoff all gate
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

# committed samples, from a finished run
samples:
	mkdir -p libs
	cp build/lib/$(CORNER)/stray_pulse__$(CORNER).lib libs/stray_pulse__$(CORNER).lib
	cp build/validate/$(VALIDATE)/stray_pulse__$(VALIDATE).lib libs/stray_pulse__$(VALIDATE)-validation.lib

reports:
	$(SP) report $(CORNER)
	$(PY) reports/immunity_curves.py build/lib/$(CORNER)/results.json reports/immunity_a21oi_1_$(CORNER).png
	$(SP) report --validate $(VALIDATE)

# Propagated-noise pilot, about 1.6 CPU-hours cold, not in CI. The build exits non-zero where the
# table misses its bound (its cell left out); the report is written either way.
pilot: venv tools
	-$(SP) build $(CORNER) --replace --cells a21oi_1 --propagation a21oi_1:A1:VL
	$(SP) report --pilot $(CORNER)
	$(PY) reports/propagation_curves.py build/lib/$(CORNER)/results.json reports/propagation_a21oi_1_$(CORNER).png

# planned CI sample as a pilot, not in CI
pilot-sample: venv tools
	-$(SP) build $(CORNER) --replace --cells inv_8 --propagation $(PROPAGATION)
	$(SP) report --pilot --pilot-tag inv_8 $(CORNER)
	$(PY) reports/propagation_curves.py build/lib/$(CORNER)/results.json reports/propagation_inv_8_$(CORNER).png --table inv_8:A:VL

# cost benchmark, a run not a test
bench: venv tools
	$(SP) bench

clean:
	rm -rf build
