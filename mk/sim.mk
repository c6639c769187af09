# mk/sim.mk: extraction (klayout-pex 2.5D CC), the simulation runs and the gates that judge them
# (lode-slice specification, sections 2 and 4-6), one target per cell so that `make -j` runs the
# cells side by side (each in its own run folder under $(BUILD)). Uses PY, BUILD, CELLS, ARRAYS,
# LOGIC, DC and TIMED of the main Makefile. Every target runs its whole step on the current inputs.
#   make pex            extract each slice and array from $(BUILD)/gds (pex-<cell>: one)
#   make function       each logic cell's extracted netlist vs its Verilog model, typ and slow
#   make swing          each logic cell's swing vs its stated minimum (cells/<cell>/cell.yaml), typ and slow
#   make dcbias         each cell without logic: the tail current it sets vs its stated value
#   make headroom       Vce/Vbc of every npn13G2 of each slice vs the template and the spec's limits
#   make density        each slice's resistor currents, and the contacts and vias on their paths, vs the
#                       process's current-density limits (lodeslice/gates/density.py)
#   make toggle         each divider's maximum toggle rate (search and gate), typ and slow
#   make measure        $(BUILD)/measure/<cell>.json and .md (spec views.measured_table_columns)
#   make coldc          each array, extracted, on its own bias
#   make ffcompare      each row flip-flop beside the kit's reference flip-flop, both extracted, on the
#                       characterization's bench and the independent one; the gate judges and compares
# Each simulation target first runs the simulation it judges (python -m lodeslice.sim.runs), after
# every extraction (a bench reads the netlists of a cell and of its bias cell).

.PHONY: pex function swing toggle dcbias headroom density measure coldc
# every per-cell target is a step to run, never a file (static pattern rules: make searches no
# implicit rule for a phony target)
.PHONY: $(foreach s,pex op tran function swing toggle toggle-run dcbias headroom density measure coldc,$(addprefix $(s)-,$(UNITS)))

pex: $(addprefix pex-,$(CELLS) $(ARRAYS) $(ROW_FF))
function: $(addprefix function-,$(LOGIC) $(ROW_FF))
swing: $(addprefix swing-,$(LOGIC))
toggle: $(addprefix toggle-,$(DIVIDERS))
dcbias: $(addprefix dcbias-,$(DC))
headroom: $(addprefix headroom-,$(CELLS))
density: $(addprefix density-,$(CELLS))
measure: $(addprefix measure-,$(CELLS))
coldc: $(addprefix coldc-,$(ARRAYS))

# (tap_row has no device to extract: it is judged by DRC, LVS and the views gate)
$(addprefix pex-,$(CELLS) $(ARRAYS) $(ROW_FF)): pex-%: $(BUILD)/gds/%.gds
	@$(call TIMED,pex,$*,$(PY) -m lodeslice.gates.pex --cells "$(filter $*,$(CELLS) $(ROW_FF))" --arrays "$(filter $*,$(ARRAYS))")

# the simulations: op at every corner (each slice), the function transient at typ and slow (logic)
$(addprefix op-,$(CELLS)): op-%: pex
	@$(call TIMED,sim-op,$*,$(PY) -m lodeslice.sim.runs op --cell $*)

$(addprefix tran-,$(LOGIC)): tran-%: pex
	@$(call TIMED,sim-tran,$*,$(PY) -m lodeslice.sim.runs tran --cell $*)

# a row flip-flop's function transient: the CMOS bench (lodeslice/sim/ffbench.py), its own extraction
$(addprefix tran-,$(ROW_FF)): tran-%: pex-%
	@$(call TIMED,sim-tran,$*,$(PY) -m lodeslice.sim.ffbench tran --cell $*)

# the row flip-flops beside the kit's reference flip-flop (lode-slice specification, section 8:
# capture_ff_vs_dfrbp_1): the reference extracted from the kit's GDS where it lies, one bench for both;
# beside it the independent bench (tests/bench_independent/ff_bench.py, section 5) on the same
# extracted netlists, every figure of both cells, setup and hold included (FF_INDEP_JOBS ngspice
# runs at once, one thread each); the gate judges the ratios and compares the two benches
.PHONY: ffref ffcompare $(addprefix ffcompare-,$(ROW_FF)) $(addprefix ffcompare-run-,$(ROW_FF)) \
        $(addprefix ffcompare-indep-,$(ROW_FF))
FF_INDEP_JOBS ?= $(JOBS)
ffref:
	@$(call TIMED,pex,reference,$(PY) -m lodeslice.sim.ffbench extract)
ffcompare: $(addprefix ffcompare-,$(ROW_FF))
$(addprefix ffcompare-run-,$(ROW_FF)): ffcompare-run-%: pex-% ffref $(BUILD)/gds/tap_row.gds
	@$(call TIMED,sim-ffcompare,$*,$(PY) -m lodeslice.sim.ffbench compare --cell $* --view pex)
$(addprefix ffcompare-indep-,$(ROW_FF)): ffcompare-indep-%: pex-% ffref
	@$(call TIMED,sim-ffindep,$*,$(PY) tests/bench_independent/ff_bench.py --cell $* --reference --view pex \
	  --setup-hold --jobs $(FF_INDEP_JOBS) --out $(BUILD)/ffcompare/indep --pex-dir $(BUILD)/pex)
$(addprefix ffcompare-,$(ROW_FF)): ffcompare-%: ffcompare-run-% ffcompare-indep-%
	@$(call TIMED,ffcompare,$*,$(PY) -m lodeslice.gates.ffcompare)

$(addprefix function-,$(LOGIC) $(ROW_FF)): function-%: tran-%
	@$(call TIMED,function,$*,$(PY) -m lodeslice.gates.function --cell $*)

$(addprefix swing-,$(LOGIC)): swing-%: tran-%
	@$(call TIMED,swing,$*,$(PY) -m lodeslice.gates.swing --cell $*)

# a divider's toggle search: its grid points run side by side (TOGGLE_JOBS), then bisection
$(addprefix toggle-run-,$(DIVIDERS)): toggle-run-%: pex
	@$(call TIMED,sim-toggle,$*,$(PY) -m lodeslice.sim.toggle --cell $* --jobs $(TOGGLE_JOBS))

$(addprefix toggle-,$(DIVIDERS)): toggle-%: toggle-run-%
	@$(call TIMED,toggle,$*,$(PY) -m lodeslice.gates.toggle --cell $*)

$(addprefix dcbias-,$(DC)): dcbias-%: op-%
	@$(call TIMED,dcbias,$*,$(PY) -m lodeslice.gates.dcbias --cell $*)

# the GDS and the extraction database are the pex step's inputs and outputs (op follows pex)
$(addprefix density-,$(CELLS)): density-%: op-%
	@$(call TIMED,density,$*,$(PY) -m lodeslice.gates.density --cell $*)

$(addprefix headroom-,$(CELLS)): headroom-%: op-%
	@$(call TIMED,headroom,$*,$(PY) -m lodeslice.gates.headroom --cell $*)
# the function transient whose peaks the headroom gate reports: the cell's own, or for a cell
# without logic the transient of its probe (tests.dc.probe of its cell.yaml), where it biases it
probe_of     = $(shell sed -n 's/^[[:space:]]*probe:[[:space:]]*\([a-z0-9_]*\).*/\1/p' cells/$(1)/cell.yaml)
$(addprefix headroom-,$(LOGIC)): headroom-%: tran-%
$(foreach c,$(DC),$(eval headroom-$(c): tran-$(call probe_of,$(c))))

$(addprefix measure-,$(LOGIC)): measure-%: op-% tran-%
	@$(call TIMED,measure,$*,$(PY) -m lodeslice.gates.measure --cell $*)

# a divider's table also carries its toggle rate
$(addprefix measure-,$(DIVIDERS)): measure-%: toggle-run-%

$(addprefix measure-,$(DC)): measure-%: op-%
	@$(call TIMED,measure,$*,$(PY) -m lodeslice.gates.measure --cell $*)

$(addprefix coldc-,$(ARRAYS)): coldc-%: pex-%
	@$(call TIMED,coldc,$*,$(PY) -m lodeslice.gates.coldc --cell $*)
