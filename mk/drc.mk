# mk/drc.mk: the DRC gate (lode-slice specification, section 6): the kit's run_drc.py with the
# specification's options (--no_density), zero errors on each cell and on each array.
# Uses PY, BUILD, CELLS, ARRAYS and TIMED of the main Makefile; reads $(BUILD)/gds/<cell>.gds
# (make gds) and writes $(BUILD)/drc/<cell>/verdict.json beside the kit's run in
# $(BUILD)/drc/<cell>/kit/, and the recorded verdict (lodeslice/verdict.py) bound to the GDS's hash.
#   make drc           every cell and array, one job each (make -k -j: each is checked even when
#                      another fails)
#   make drc-<cell>    one cell or array, e.g. make drc-cml_latch
# The verdict comes from the report and the logs (lodeslice/gates/drc.py), never the exit code.
# The gate has one mode, the full run.

DRC_UNITS := $(CELLS) $(ARRAYS)
$(if $(TIMED),,$(error mk/drc.mk needs TIMED of the main Makefile))

.PHONY: drc $(addprefix drc-,$(DRC_UNITS))

drc: $(addprefix drc-,$(DRC_UNITS))

$(addprefix drc-,$(DRC_UNITS)): drc-%: $(BUILD)/gds/%.gds
	@$(call TIMED,drc,$*,$(PY) -m lodeslice.gates.drc --gds $(BUILD)/gds/$*.gds --top $* --out $(BUILD)/drc/$*)
