# lode-slice: build and sign off every built slice (`make`), run the tests (`make test`).
# Each gate has its own fragment in mk/ and its own target, so one step can be rerun alone.
# Outputs go to $(BUILD) (build/ by default; never committed).

SHELL       := /bin/bash
.ONESHELL:
# each recipe runs as one script: stop it at the first failing command
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

# the first Python 3.12 that runs: on PATH, else pyenv's (its shim alone may refuse to run)
ifeq ($(origin PY312),undefined)
PY312       := $(shell for p in python3.12 $$(ls -d $${PYENV_ROOT:-/root/.pyenv}/versions/3.12*/bin/python3 2>/dev/null); do \
                 $$p -c 'import sys; assert sys.version_info[:2] == (3, 12)' 2>/dev/null && { command -v $$p; break; }; done)
endif
VENV        := .venv
PY          := $(CURDIR)/$(VENV)/bin/python
BUILD       ?= build
override BUILD := $(abspath $(BUILD))
export LODE_BUILD := $(BUILD)
export PDK_ROOT ?= /opt/pdk
# the kit's decks run in the Python that carries klayout
export PYTHON_EXE ?= /opt/eda/bin/python3
SHARED_SPEC ?= ../shared/spec

# slices of release 1 built so far, and the column array that stacks them
CELLS       := cml_latch bias_ref
ARRAYS      := column

.PHONY: all venv spec signoff test unmet report clean
all: signoff

# ---- environment (lode-slice specification, section 1) -------------------------------------
venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	@test -n "$(PY312)" || { echo "error: no Python 3.12 found (set PY312)"; exit 1; }
	$(PY312) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip uv
	$(VENV)/bin/uv pip install -q --python $(VENV)/bin/python -r requirements.txt
	$(VENV)/bin/uv pip install -q --python $(VENV)/bin/python --no-deps ihp-gdsfactory==2.0.1
	touch $@

# copy the specification by command; it is never retyped
spec:
	@test -d "$(SHARED_SPEC)" || { echo "error: $(SHARED_SPEC) not found"; exit 1; }
	rm -rf spec && mkdir -p spec && cp -r $(SHARED_SPEC)/. spec/

include mk/*.mk

# every gate of lode-slice specification, section 6, central cell first (the targets are in mk/)
SIGNOFF_STEPS := gds drc lvs pex coldc function swing dcbias headroom measure views kitcopy crosscheck
signoff: venv
	@for step in $(SIGNOFF_STEPS); do $(MAKE) --no-print-directory $$step SIM_VIEW=pex || exit 1; done

# sign-off first (a missed gate fails here), then the suite of planted faults, garbled inputs
# and limits
test: signoff
	$(PY) -m pytest -q -p no:cacheprovider tests

unmet: venv
	$(PY) -m lodeslice.unmet

# reports/column-core.md and cells/<cell>/measured.md from the build of `make signoff`
report: venv
	$(PY) -m lodeslice.report

clean:
	rm -rf $(BUILD)
