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

# a tapless row cell (ROW_FF) is judged between two tap_row (lodeslice/layout/rowcases.py, case
# row_between_taps), never alone: alone it has no tie, which the kit's latch-up rule LU.b flags
DRC_UNITS := $(CELLS) $(ARRAYS) $(filter-out $(ROW_FF),$(ROWS))
# the row cases of lode-slice specification, section 6: each tapless cell between tap cells, and a
# row array of several rows (odd rows flipped) with its taps at the largest spacing LU.b allows
ROW_CASES := row_between_taps row_array
$(if $(TIMED),,$(error mk/drc.mk needs TIMED of the main Makefile))

.PHONY: drc $(addprefix drc-,$(DRC_UNITS) $(ROW_FF)) $(addprefix drc-case-,$(ROW_CASES))

drc: $(addprefix drc-,$(DRC_UNITS) $(ROW_FF)) $(addprefix drc-case-,$(ROW_CASES))

$(addprefix drc-,$(DRC_UNITS)): drc-%: $(BUILD)/gds/%.gds
	@$(call TIMED,drc,$*,$(PY) -m lodeslice.gates.drc --gds $(BUILD)/gds/$*.gds --top $* --out $(BUILD)/drc/$*)

# each row flip-flop: its verdict is the DRC of the case that places it between two tap_row
$(addprefix drc-,$(ROW_FF)): drc-%: $(BUILD)/gds/rows/row_between_taps.gds
	@$(call TIMED,drc,$*,$(PY) -m lodeslice.gates.drc --gds $< --top row_between_taps --case-of $* --out $(BUILD)/drc/$*)

$(addprefix drc-case-,$(ROW_CASES)): drc-case-%: $(BUILD)/gds/rows/%.gds
	@$(call TIMED,drc,$*,$(PY) -m lodeslice.gates.drc --gds $< --top $* --out $(BUILD)/drc/rows/$*)
