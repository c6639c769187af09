# Views, kit-copy and cross-check gates (lode-slice specification, sections 5 and 6).
# Inputs come from earlier steps: $(BUILD)/gds/<cell>.gds (make gds), $(BUILD)/pex/<cell>/ (make
# pex), $(BUILD)/measure/<cell>.json and $(BUILD)/sim/<view>/tran.json (make measure); those
# targets rebuild only what is out of date. A missing input fails the gate.
#   make lef          regenerate each slice's LEF into $(BUILD)/lef and compare with cells/<c>/<c>.lef
#   make views        the views gate: LEF equal, pins on labelled metal, pins = CDL ports
#   make kitcopy      KLayout XOR of Activ, GatPoly, Metal1 against every kit cell
#   make crosscheck   independent re-simulation of $(BUILD)/measure/*.json (tests/bench_independent)
#   make lef-write    write the regenerated LEFs into cells/ (then review and commit them)

.PHONY: lef lef-write views kitcopy crosscheck

lef: venv gds
	$(PY) -m lodeslice.gates.views --only-compare --cells $(CELLS) \
	  --gds-dir $(BUILD)/gds --lef-out $(BUILD)/lef --out $(BUILD)/views

lef-write: venv gds
	@for c in $(CELLS); do \
	  $(PY) -m lodeslice.views.lef --gds $(BUILD)/gds/$$c.gds --top $$c --out cells/$$c/$$c.lef || exit 1; \
	done

views: venv gds
	$(PY) -m lodeslice.gates.views --cells $(CELLS) \
	  --gds-dir $(BUILD)/gds --lef-out $(BUILD)/lef --out $(BUILD)/views

kitcopy: venv gds
	$(PY) -m lodeslice.gates.kitcopy --cells $(CELLS) $(ARRAYS) \
	  --gds-dir $(BUILD)/gds --out $(BUILD)/kitcopy

crosscheck: venv measure dcbias
	$(PY) -m lodeslice.gates.crosscheck --measure-dir $(BUILD)/measure --sim-dir $(BUILD)/sim \
	  --pex-dir $(BUILD)/pex --out $(BUILD)/crosscheck
