# mk/lvs.mk: the LVS gate (lode-slice specification, section 6): the kit's KLayout deck in deep
# mode against the hand-written CDL, verdict from its log and lvsdb, and the .SUBCKT port order
# against the cell's Verilog model (cells/<cell>/<cell>.v, module header). A layout pin that is
# not a CDL port (a label on an inner net) is a mismatch.
# Uses PY, BUILD, CELLS, ARRAYS and TIMED of the main Makefile; reads $(BUILD)/gds/<cell>.gds
# (make gds), cells/<cell>/<cell>.cdl (with the files it includes) and cells/<cell>/<cell>.v;
# writes $(BUILD)/lvs/<cell>/verdict.json beside the kit's runs in $(BUILD)/lvs/<cell>/kit/ and
# $(BUILD)/lvs/<cell>/porder/, and the recorded verdict bound to those files' hashes.
#   make lvs           every cell and array, one job each (make -k -j: each is checked even when
#                      another fails)
#   make lvs-<cell>    one cell or array, e.g. make lvs-cml_latch
# The gate has one mode, the full run.

# the arrays too: an array's hand-written CDL (cells/<array>/<array>.cdl) includes the slices'
LVS_UNITS := $(CELLS) $(ARRAYS)
$(if $(TIMED),,$(error mk/lvs.mk needs TIMED of the main Makefile))

.PHONY: lvs $(addprefix lvs-,$(LVS_UNITS) $(ROWS))

lvs: $(addprefix lvs-,$(LVS_UNITS) $(ROWS))

$(addprefix lvs-,$(LVS_UNITS)): lvs-%: $(BUILD)/gds/%.gds
	@$(call TIMED,lvs,$*,$(PY) -m lodeslice.gates.lvs --gds $(BUILD)/gds/$*.gds --cdl cells/$*/$*.cdl --top $* --out $(BUILD)/lvs/$*)

# row cells: a tapless flip-flop is judged in its case between two tap_row (tests.case of its
# cell.yaml; alone its wells reach no supply), against the case's hand-written CDL beside it;
# tap_row, which has no device of its own, is judged in that same case, where it ties the wells
case_of      = $(shell sed -n 's/^[[:space:]]*case:[[:space:]]*\([a-z0-9_]*\).*/\1/p' cells/$(1)/cell.yaml)
$(foreach c,$(ROW_FF),$(eval lvs-$(c): $(BUILD)/gds/rows/$(call case_of,$(c)).gds ; \
  @$$(call TIMED,lvs,$(c),$$(PY) -m lodeslice.gates.lvs --gds $$< --cdl cells/$(c)/$(call case_of,$(c)).cdl --top $(call case_of,$(c)) --case-of $(c) --out $$(BUILD)/lvs/$(c))))
$(foreach t,$(filter-out $(ROW_FF),$(ROWS)),$(eval lvs-$(t): $(BUILD)/gds/rows/$(call case_of,$(firstword $(ROW_FF))).gds ; \
  @$$(call TIMED,lvs,$(t),$$(PY) -m lodeslice.gates.lvs --gds $$< --cdl cells/$(firstword $(ROW_FF))/$(call case_of,$(firstword $(ROW_FF))).cdl --top $(call case_of,$(firstword $(ROW_FF))) --case-of $(t) --out $$(BUILD)/lvs/$(t))))
