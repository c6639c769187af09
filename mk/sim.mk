# mk/sim.mk: extraction (klayout-pex 2.5D CC), function, swing, bias_ref DC test, headroom and the
# measured table (lode-slice specification, sections 4-6). Uses PY, BUILD, CELLS and ARRAYS of the
# main Makefile. Each recipe is one command (the main Makefile sets .ONESHELL).
#   make pex        extract each slice and the column from $(BUILD)/gds (depends on gds)
#   make function   extracted cml_latch vs cells/cml_latch/cml_latch.v, typ and slow
#   make swing      single-ended and differential swing vs cells/cml_latch/stated.yaml, typ and slow
#   make dcbias     tail current set by bias_ref vs cells/bias_ref/stated.yaml, typ, slow, fast
#   make headroom   Vce/Vbc of every npn13G2 vs template headroom.devices and the spec's limits
#   make headroom-stated   print the measured Vce/Vbc table in the template's format
#   make measure    $(BUILD)/measure/<cell>.json and .md (spec views.measured_table_columns)
# SIM_VIEW=pre runs the same benches and gates on the hand-written CDL (pre-layout), without
# layout or extraction. The simulations write $(BUILD)/sim/$(SIM_VIEW)/{tran,op}.json and are rerun
# when a netlist, the bench or the simulation code changes; the gates judge those reports.

SIM_VIEW  ?= pex
sim_empty :=
sim_space := $(sim_empty) $(sim_empty)
sim_comma := ,
sim_list   = $(subst $(sim_space),$(sim_comma),$(strip $(1)))
SIM_DIR   := $(BUILD)/sim/$(SIM_VIEW)
SIM_STAMP := $(BUILD)/pex/extracted.stamp
SIM_CELLS := bias_ref cml_latch
SIM_NETS  := $(if $(filter pex,$(SIM_VIEW)),$(SIM_STAMP),$(foreach c,$(SIM_CELLS),cells/$(c)/$(c).cdl))
SIM_CODE  := $(wildcard lodeslice/sim/*.py) lodeslice/sim/bench.yaml spec/spec.yaml template/slice.yaml \
             lodeslice/config.py

.PHONY: pex function swing dcbias headroom headroom-stated measure sim-clean

# klayout-pex of each slice and of the column array, from $(BUILD)/gds
pex: gds
	$(PY) -m lodeslice.gates.pex --cells $(call sim_list,$(CELLS)) --arrays $(call sim_list,$(ARRAYS)) \
	  && touch $(SIM_STAMP)

# extraction is redone when a layout or CDL is newer than the last one (or there was none)
$(SIM_STAMP): $(wildcard $(BUILD)/gds/*.gds) $(foreach c,$(CELLS) $(ARRAYS),cells/$(c)/$(c).cdl)
	$(MAKE) --no-print-directory pex

# the function transient at typ and slow; the stated operating point at typ, slow and fast
$(SIM_DIR)/tran.json: $(SIM_NETS) $(SIM_CODE)
	$(PY) -m lodeslice.sim.runs tran --view $(SIM_VIEW)

$(SIM_DIR)/op.json: $(SIM_NETS) $(SIM_CODE)
	$(PY) -m lodeslice.sim.runs op --view $(SIM_VIEW)

function: $(SIM_DIR)/tran.json
	$(PY) -m lodeslice.gates.function --view $(SIM_VIEW)

swing: $(SIM_DIR)/tran.json
	$(PY) -m lodeslice.gates.swing --view $(SIM_VIEW)

dcbias: $(SIM_DIR)/op.json
	$(PY) -m lodeslice.gates.dcbias --view $(SIM_VIEW)

headroom: $(SIM_DIR)/op.json
	$(PY) -m lodeslice.gates.headroom --view $(SIM_VIEW)

headroom-stated: $(SIM_DIR)/op.json
	$(PY) -m lodeslice.gates.headroom --view $(SIM_VIEW) --write-stated

measure: $(SIM_DIR)/tran.json $(SIM_DIR)/op.json
	$(PY) -m lodeslice.gates.measure --view $(SIM_VIEW)

sim-clean:
	rm -rf $(BUILD)/sim $(BUILD)/measure

# the extracted column array on its own bias: both latches swing with the sign of their D (typ,
# slow, fast); lodeslice/gates/coldc.py
.PHONY: coldc
coldc: $(SIM_STAMP)
	$(PY) -m lodeslice.gates.coldc
