# mk/layout.mk: the layout step (lode-slice specification, sections 2 and 6): the GDS of every
# slice and array, flat, top cell named as the file, every vertex on the 5 nm grid, from the
# generators in lodeslice/layout and the slice template. Uses PY, BUILD, UNITS and TIMED of the
# main Makefile. A GDS is remade whenever a generator, the template, the specification or the
# configuration code is newer than it (the generator of an array imports its slices' generators).
#   make gds          writes $(BUILD)/gds/<cell>.gds for each cell and array
#   make gds-<cell>   one of them

.PHONY: gds
LAYOUT_SRC := $(wildcard lodeslice/layout/*.py) lodeslice/config.py template/slice.yaml spec/spec.yaml \
              $(VENV)/.stamp
gds: $(addprefix gds-,$(UNITS))
$(addprefix gds-,$(UNITS)): gds-%: $(BUILD)/gds/%.gds

$(BUILD)/gds/%.gds: $(LAYOUT_SRC)
	@mkdir -p $(BUILD)/gds
	$(call TIMED,gds,$*,$(PY) -m lodeslice.layout --out $(BUILD)/gds --cell $*)
# the GDS files are results of the build, never intermediate files to delete
.SECONDARY: $(foreach c,$(UNITS),$(BUILD)/gds/$(c).gds)

# the row cases (lodeslice/layout/rowcases.py): ROW_CASES of mk/drc.mk
$(BUILD)/gds/rows/%.gds: $(LAYOUT_SRC)
	@mkdir -p $(BUILD)/gds/rows
	$(call TIMED,gds,$*,$(PY) -m lodeslice.layout.rowcases --out $(BUILD)/gds/rows --case $*)
.SECONDARY: $(foreach c,$(ROW_CASES),$(BUILD)/gds/rows/$(c).gds)
