# mk/drc.mk: the DRC gate (lode-slice specification, section 6): the kit's run_drc.py with the
# specification's options (--no_density), zero errors on each cell and on the column array.
# Uses PY, BUILD, CELLS and ARRAYS of the main Makefile; reads $(BUILD)/gds/<cell>.gds (make gds)
# and writes $(BUILD)/drc/<cell>/verdict.json beside the kit's run in $(BUILD)/drc/<cell>/kit/.
#   make drc           every cell and array; each is checked even when an earlier one fails
#   make drc-<cell>    one cell or array, e.g. make drc-cml_latch
# The verdict comes from the report and the logs (lodeslice/gates/drc.py), never the exit code.

DRC_UNITS := $(CELLS) $(ARRAYS)

.PHONY: drc $(addprefix drc-,$(DRC_UNITS))

drc: gds
	@fail=0
	for c in $(DRC_UNITS); do
	  $(PY) -m lodeslice.gates.drc --gds $(BUILD)/gds/$$c.gds --top $$c --out $(BUILD)/drc/$$c || fail=1
	done
	exit $$fail

$(addprefix drc-,$(DRC_UNITS)): drc-%: gds
	$(PY) -m lodeslice.gates.drc --gds $(BUILD)/gds/$*.gds --top $* --out $(BUILD)/drc/$*
