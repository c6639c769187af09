# mk/layout.mk: the layout step (lode-slice specification, sections 2 and 6): the GDS of every
# slice ($(CELLS)) and of the column array ($(ARRAYS)), flat, top cell named as the file, every
# vertex on the 5 nm grid, from the generators in lodeslice/layout and the slice template.
# Uses PY, BUILD, CELLS and ARRAYS of the main Makefile.
#   make gds      writes $(BUILD)/gds/<cell>.gds for each cell and array (one run makes all)

.PHONY: gds
LAYOUT_SRC := $(wildcard lodeslice/layout/*.py) lodeslice/config.py template/slice.yaml spec/spec.yaml \
              $(VENV)/.stamp
GDS_FILES  := $(foreach c,$(CELLS) $(ARRAYS),$(BUILD)/gds/$(c).gds)

gds: venv $(GDS_FILES)

# grouped target: one run of the generator writes every file (a missing or stale file remakes all)
$(GDS_FILES) &: $(LAYOUT_SRC)
	@mkdir -p $(BUILD)/gds
	$(PY) -m lodeslice.layout --out $(BUILD)/gds $(addprefix --cell ,$(CELLS) $(ARRAYS))
