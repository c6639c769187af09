# mk/lvs.mk: the LVS gate (lode-slice specification, section 6): the kit's KLayout deck in deep
# mode against the hand-written CDL, verdict from its log and lvsdb, and the .SUBCKT port order
# against the cell's Verilog model (cells/<cell>/<cell>.v, module header).
# Uses PY, BUILD and CELLS of the main Makefile; reads $(BUILD)/gds/<cell>.gds (make gds),
# cells/<cell>/<cell>.cdl and cells/<cell>/<cell>.v; writes $(BUILD)/lvs/<cell>/verdict.json
# beside the kit's runs in $(BUILD)/lvs/<cell>/kit/ and $(BUILD)/lvs/<cell>/porder/.
#   make lvs           every cell and the column array; each is checked even when an earlier one fails
#   make lvs-<cell>    one cell, e.g. make lvs-cml_latch

# the column array too: its hand-written CDL (cells/column/column.cdl) instantiates the slices'
LVS_UNITS := $(CELLS) $(ARRAYS)

.PHONY: lvs $(addprefix lvs-,$(LVS_UNITS))

lvs: gds
	@fail=0
	for c in $(LVS_UNITS); do
	  $(PY) -m lodeslice.gates.lvs --gds $(BUILD)/gds/$$c.gds --cdl cells/$$c/$$c.cdl --top $$c \
	    --out $(BUILD)/lvs/$$c || fail=1
	done
	exit $$fail

$(addprefix lvs-,$(LVS_UNITS)): lvs-%: gds
	$(PY) -m lodeslice.gates.lvs --gds $(BUILD)/gds/$*.gds --cdl cells/$*/$*.cdl --top $* \
	  --out $(BUILD)/lvs/$*
