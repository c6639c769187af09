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

# the cells are the folders of cells/ (each with its cell.yaml): a new cell is a folder, a
# generator (lodeslice/layout) and one line of the generators' registry; nothing here names a cell
ALL_UNITS   := $(sort $(patsubst cells/%/cell.yaml,%,$(wildcard cells/*/cell.yaml)))
kind_of      = $(shell sed -n 's/^kind:[[:space:]]*\([a-z_]*\).*/\1/p' cells/$(1)/cell.yaml)
ARRAYS      := $(foreach c,$(ALL_UNITS),$(if $(filter array,$(call kind_of,$(c))),$(c)))
# row cells: the kit's CoreSite rows (flip-flops, and tap_row that ties them)
ROWS        := $(foreach c,$(ALL_UNITS),$(if $(filter row_ff tap,$(call kind_of,$(c))),$(c)))
ROW_FF      := $(foreach c,$(ROWS),$(if $(filter row_ff,$(call kind_of,$(c))),$(c)))
# the column's slices
CELLS       := $(filter-out $(ARRAYS) $(ROWS),$(ALL_UNITS))
LOGIC       := $(foreach c,$(CELLS),$(if $(filter latch buffer divider,$(call kind_of,$(c))),$(c)))
DC          := $(foreach c,$(CELLS),$(if $(filter dc,$(call kind_of,$(c))),$(c)))
DIVIDERS    := $(foreach c,$(CELLS),$(if $(filter divider,$(call kind_of,$(c))),$(c)))
UNITS       := $(CELLS) $(ARRAYS) $(ROWS)
# parallel jobs of the sign-off (each gate and cell is its own target, in its own run folder)
JOBS        ?= $(shell nproc)
# parallel runs of one toggle search (each its own run folder and ngspice thread)
TOGGLE_JOBS ?= $(JOBS)

# $(call TIMED,gate,cell,command): run the command, append "gate cell seconds exit" to
# $(BUILD)/gate-times.txt (printed by .ci/run), keep its exit code
TIMED        = mkdir -p $(BUILD); t0=$$(date +%s.%N); rc=0; $(3) || rc=$$?; \
               printf '%s %s %s %s\n' "$(1)" "$(2)" "$$(awk -v a=$$t0 -v b=$$(date +%s.%N) 'BEGIN{printf "%.1f", b-a}')" "$$rc" \
                 >> $(BUILD)/gate-times.txt; exit $$rc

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

# every gate of lode-slice specification, section 6, on every cell, as parallel jobs; -k: every
# gate runs even when another fails, and the sign-off fails if any did
SIGNOFF_STEPS := drc lvs pex coldc function swing toggle dcbias headroom density measure views kitcopy crosscheck ffcompare
# the central cells' gates are named first, so that make starts them first (lode-slice
# specification, section 6: CI runs the central cells first); every other gate follows in the
# same run (a target runs once however often it is named)
CENTRAL     := $(filter $(CELLS),$(shell sed -n 's/^ *- {name: *\([a-z0-9_]*\),.*central: true.*/\1/p' spec/spec.yaml))
CENTRAL_TARGETS := $(filter $(addprefix %-,$(CENTRAL)),$(addprefix drc-,$(CELLS)) $(addprefix lvs-,$(CELLS)) \
                   $(addprefix pex-,$(CELLS)) $(addprefix function-,$(LOGIC)) $(addprefix swing-,$(LOGIC)) \
                   $(addprefix toggle-,$(DIVIDERS)) $(addprefix headroom-,$(CELLS)) $(addprefix density-,$(CELLS)) $(addprefix measure-,$(CELLS)) \
                   $(addprefix views-,$(CELLS)) $(addprefix crosscheck-,$(CELLS)))
signoff: venv
	rm -f $(BUILD)/gate-times.txt
	$(MAKE) --no-print-directory -k -j$(JOBS) $(CENTRAL_TARGETS) $(SIGNOFF_STEPS)

# sign-off first (a missed gate fails here), then the suite of planted faults, garbled inputs
# and limits
test: signoff
	$(PY) -m pytest -q -p no:cacheprovider -n $(JOBS) --durations=15 -o junit_family=xunit1 --junitxml=$(BUILD)/test-results.xml tests

unmet: venv
	$(PY) -m lodeslice.unmet

# reports/column-core.md and cells/<cell>/measured.md from the build of `make signoff`
report: venv
	$(PY) -m lodeslice.report

clean:
	rm -rf $(BUILD)
