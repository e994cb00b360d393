# stray-pulse: `make lib` builds ss_125C_1v60 for the cells built so far; `make test` is CI's command.
SHELL := /bin/bash
VENV ?= .venv
PY := $(VENV)/bin/python
SP := $(VENV)/bin/stray-pulse
CORNER ?= ss_125C_1v60
VALIDATE ?= tt_025C_1v80
export PYTHONDONTWRITEBYTECODE := 1
export OMP_NUM_THREADS := 1

.PHONY: venv lib validate check signoff pytest test pending tools clean samples reports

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

validate: venv tools
	$(SP) build --validate $(VALIDATE)

check: venv
	$(SP) check $(CORNER)
	$(SP) check --validate $(VALIDATE)

signoff: tools
	signoff run signoff/stray-pulse.toml

pending:
	@echo "== signoff/pending (unmet parts of the specification) =="
	@cat signoff/pending

pytest: venv
	$(PY) -m pytest -q

# CI: unit and simulation tests, a cold build of both corners, the own checks, sign-off whole,
# then the pending list. The build's exit status and signoff's both gate.
test: venv tools
	$(PY) -m pytest -q
	$(SP) build $(CORNER)
	$(SP) build --validate $(VALIDATE)
	$(SP) check $(CORNER)
	$(SP) check --validate $(VALIDATE)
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
	$(SP) report --validate $(VALIDATE)

clean:
	rm -rf build
