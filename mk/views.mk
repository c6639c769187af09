# Views, kit-copy and cross-check gates (lode-slice specification, sections 5 and 6).
# Inputs come from earlier steps: $(BUILD)/gds/<cell>.gds (make gds), $(BUILD)/pex/<cell>/ (make
# pex), $(BUILD)/measure/<cell>.json and $(BUILD)/sim/<view>/tran.json (make measure); those
# targets rebuild only what is out of date. A missing input fails the gate.
#   make lef          regenerate each slice's LEF into $(BUILD)/lef and compare with cells/<c>/<c>.lef
#   make views        the views gate on each slice and row cell, one job each (views-<cell>: one):
#                     LEF equal, pins on labelled metal, OBS on metal, every metal of the GDS
#                     under PIN or OBS, pins = CDL ports = cell.yaml pins, OpenROAD load
#   make kitcopy      KLayout XOR of Activ, GatPoly, Metal1 against every kit cell (one run: the
#                     kit's GDS are read once for all cells)
#   make crosscheck   each slice's measured table, operating point and DC test against an independent
#                     re-simulation (tests/bench_independent), one job each (crosscheck-<cell>: one)
#   make lef-write    write the regenerated LEFs into cells/ (then review and commit them)

.PHONY: lef lef-write views kitcopy crosscheck $(addprefix views-,$(CELLS) $(ROWS)) $(addprefix crosscheck-,$(CELLS))
$(if $(TIMED),,$(error mk/views.mk needs TIMED of the main Makefile))

lef: venv gds
	$(PY) -m lodeslice.gates.views --only-compare --cells $(CELLS) $(ROWS) \
	  --gds-dir $(BUILD)/gds --lef-out $(BUILD)/lef --out $(BUILD)/views

lef-write: venv gds
	@for c in $(CELLS) $(ROWS); do \
	  $(PY) -m lodeslice.views.lef --gds $(BUILD)/gds/$$c.gds --top $$c --out cells/$$c/$$c.lef || exit 1; \
	done

views: $(addprefix views-,$(CELLS) $(ROWS))

$(addprefix views-,$(CELLS) $(ROWS)): views-%: venv $(BUILD)/gds/%.gds
	@$(call TIMED,views,$*,$(PY) -m lodeslice.gates.views --cells $* --gds-dir $(BUILD)/gds --lef-out $(BUILD)/lef --out $(BUILD)/views/$*)

kitcopy: venv gds
	@$(call TIMED,kitcopy,all,$(PY) -m lodeslice.gates.kitcopy --cells $(CELLS) $(ARRAYS) $(ROWS) --gds-dir $(BUILD)/gds --out $(BUILD)/kitcopy)

crosscheck: $(addprefix crosscheck-,$(CELLS))

# a cell without logic is cross-checked against its DC test's verdict too
$(addprefix crosscheck-,$(LOGIC)): crosscheck-%: measure-%
	@$(call TIMED,crosscheck,$*,$(PY) -m lodeslice.gates.crosscheck --cell $*)

$(addprefix crosscheck-,$(DC)): crosscheck-%: measure-% dcbias-%
	@$(call TIMED,crosscheck,$*,$(PY) -m lodeslice.gates.crosscheck --cell $*)
