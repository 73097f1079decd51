# GERSA build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
CELLS := gersa_bias gersa_mirror gersa_lna gersa_drv gersa_decap
CELL_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/gersa_seq/base
CONFIG := signoff/gersa.toml
RUNS := build/signoff/gersa
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml)))
BENCHES := sparams tempco compression chain chain_before supply startup mirror
CROSSINGS := crossings/gersa_crossings.toml
CROSSING_CORNERS := ss_cold_nominal ff_hot_low_supply ss_hot_low_passives ss_cold_low_passives \
	ff_hot_high_passives ff_cold_high_passives sf fs
XSCHEM_HOME := $(CURDIR)/build/home
GROUND_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
GROUND_INDUCTANCES := 0,0.1n,0.2n,0.3n,0.4n,0.5n

.PHONY: all netlists sequencer layout model step-bound bursts plots test seq-bench sim-tt signoff check crossings mismatch ground-sweep clean

DRAWN := gersa_bias gersa_mirror gersa_lna gersa_drv gersa_decap
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc

all: netlists sequencer layout model step-bound

netlists: $(CELLS:%=build/xschem/%.spice)

sequencer: build/seq/gersa_seq.spice build/seq/layout/gersa_seq.mag

layout: $(foreach cell,$(DRAWN),$(if $(wildcard layout/$(cell).tcl),build/layout/$(cell).gds))

# Draw each block with the kit's device generators
build/layout/gersa_bias.gds build/layout/gersa_mirror.gds: layout/draw.tcl
build/layout/gersa_lna.gds build/layout/gersa_drv.gds: layout/draw.tcl layout/stage.tcl
build/layout/gersa_decap.gds: layout/draw.tcl

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "no layout written for $*"; tail -20 build/layout/$*.log; exit 1; }

# Compile the envelope model for any host of this architecture
model: build/model/gersa_envelope.osdi

build/model/gersa_envelope.osdi: model/gersa_envelope.va
	@mkdir -p build/model
	openvaf --target_cpu generic $< -o $@

# Compile the chain benches' step bound
step-bound: build/bench/step_bound.osdi

build/bench/step_bound.osdi: benches/step_bound.va
	@mkdir -p build/bench
	openvaf --target_cpu generic $< -o $@

# Run burst trains on the model fitted at the typical corner, outside CI
bursts: all
	@mkdir -p build/bursts
	signoff sim -j 1 $(CONFIG) model --corner tt --out build/bursts/fit > build/bursts/fit.log 2>&1 \
	    || { cat build/bursts/fit.log; exit 1; }
	@cat build/bursts/fit.log
	$(PYTHON) model/bursts.py build/bursts/fit/spec/model/tt/model.inc build/bursts --output doc/bursts_table.rst \
	    --label "extracted layout, make bursts at $$(git rev-parse --short HEAD 2>/dev/null || echo 'an unversioned tree')$$(git diff --quiet HEAD 2>/dev/null || echo ' with changes')"

# Netlist each leaf schematic
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Place and route the sequencer with the kit's OpenROAD flow.
# The work folder is emptied first, because the flow's own make does not follow flow/config.mk.
$(FLOW_RESULTS)/6_final.v: rtl/gersa_seq.sv flow/config.mk flow/gersa_seq.sdc
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) \
	    PDK_ROOT=$(PDK_ROOT) > $(FLOW_WORK)/flow.log 2>&1 || { tail -30 $(FLOW_WORK)/flow.log; exit 1; }
	@test -s $@ -a -s $(FLOW_RESULTS)/6_final.odb -a -s $(FLOW_RESULTS)/6_final.spef \
	    || { echo "the flow left no final netlist, layout or parasitics"; rm -f $@; exit 1; }

# Write the routed sequencer as kit transistors.
# The flow sorts the ports, so they are put back in the order that the decks connect.
build/seq/gersa_seq.spice: $(FLOW_RESULTS)/6_final.v scripts/verilog_to_spice.py
	@mkdir -p build/seq
	$(PYTHON) scripts/verilog_to_spice.py --ports "clk power_down fast_charge stage_enable ready" $< $(CELL_SPICE) $@

# Read the routed sequencer's final GDS into Magic cells, its layout for signoff
build/seq/layout/gersa_seq.mag: $(FLOW_RESULTS)/6_final.v flow/read_layout.tcl
	rm -rf build/seq/layout
	@mkdir -p build/seq/layout
	cd build/seq/layout && SEQ_GDS=$(CURDIR)/$(FLOW_RESULTS)/6_final.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/flow/read_layout.tcl </dev/null > read.log 2>&1 || { tail -20 read.log; exit 1; }
	@test -s $@ || { echo "no Magic layout written for gersa_seq"; tail -20 build/seq/layout/read.log; exit 1; }

# Picture each drawn block, and draw the datasheet's curves from the last signoff run
plots: layout
	@mkdir -p doc/plots
	@for cell in $(DRAWN); do \
	    [ -f build/layout/$$cell.gds ] || continue; \
	    $${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done
	@test -s $(RUNS)/label.txt || { echo "plots: no finished signoff run in $(RUNS) (make signoff)"; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py $(RUNS) doc/plots --corners $(RUNS) --model-runs $(RUNS) \
	    --label "$$(cat $(RUNS)/label.txt)"

test:
	$(PYTHON) -m pytest -q tests

# Run the sequencer's own benches outside signoff; they compile the RTL themselves
seq-bench: model
	tb/run.sh build/tb/seq_bench

# Run every bench once at the typical corner
sim-tt: all
	@for bench in $(BENCHES); do echo "== $$bench"; signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# Sign off the macro and each drawn block, the block runs beside the macro's.
# The macro's eight runs and the blocks' two load the eight cores by at most
# a quarter more: at -j 12 beside them, fourteen runs stretched compression
# at ff_cold past its 20 minutes (design note "Bench run times", section
# Runs beside each other). At -j 8 signoff gives the filter-capacitor fault
# fewer of its five model corners at a time than at -j 12.
signoff: all
	@mkdir -p build/logs
	@status=0; \
	label="extracted layout, make signoff at $$(git rev-parse --short HEAD 2>/dev/null || echo 'an unversioned tree')$$(git diff --quiet HEAD 2>/dev/null || echo ' with changes')"; \
	signoff run -j 8 $(CONFIG) > build/logs/$(notdir $(CONFIG)).log 2>&1 & macro=$$!; \
	for config in $(BLOCK_CONFIGS); do \
	    signoff run -j 2 $$config > build/logs/$$(basename $$config).log 2>&1 || status=1; \
	    echo "== signoff run $$config"; cat build/logs/$$(basename $$config).log; \
	done; \
	wait $$macro || status=1; \
	echo "$$label" > $(RUNS)/label.txt; \
	echo "== signoff run $(CONFIG)"; cat build/logs/$(notdir $(CONFIG)).log; \
	exit $$status

check: all test signoff

# Run each block's shortest benches once at the crossings, outside CI
crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	    echo "== $$corner"; \
	    signoff sim $(CROSSINGS) startup mirror sparams --corner $$corner --samples 0 \
	        --out build/crossings/$$corner 2>&1 | tee build/crossings/$$corner.log; \
	done
	@echo "== supply at ff_hot_high_passives"
	@signoff sim $(CROSSINGS) supply --corner ff_hot_high_passives \
	    --out build/crossings/supply 2>&1 | tee build/crossings/supply.log
	@for corner in ss_cold ff_hot; do \
	    echo "== tempco at $$corner"; \
	    signoff sim $(CONFIG) tempco --corner $$corner --out build/crossings/tempco_$$corner 2>&1 \
	        | tee build/crossings/tempco_$$corner.log; \
	done
	$(PYTHON) scripts/crossings_table.py build/crossings $(CROSSING_CORNERS) --output doc/crossings_table.rst

# Run the 30-sample mismatch draws once, outside CI
mismatch: all
	@mkdir -p build/mismatch
	signoff sim $(CONFIG) sparams --corner ss_cold --samples 30 --out build/mismatch/sparams 2>&1 \
	    | tee build/mismatch/sparams.log
	signoff sim $(CONFIG) mirror --corner tt --samples 30 --out build/mismatch/mirror 2>&1 \
	    | tee build/mismatch/mirror.log

# Sweep the ground lead on sparams at every corner, outside CI.
# Rows are missed at the larger inductances, so the table script, not the exit
# status of signoff sim, insists on every figure of every run.
ground-sweep: all
	@mkdir -p build/ground_sweep
	@for corner in $(GROUND_CORNERS); do \
	    echo "== sparams at $$corner"; \
	    signoff sim -j 1 $(CONFIG) sparams --corner $$corner --samples 0 \
	        --at ground_inductance=$(GROUND_INDUCTANCES) --out build/ground_sweep/$$corner 2>&1 \
	        | tee build/ground_sweep/$$corner.log; \
	done
	$(PYTHON) scripts/ground_lead_table.py build/ground_sweep $(GROUND_CORNERS) --output doc/ground_lead_table.rst \
	    --label "extracted layout, make ground-sweep at $$(git rev-parse --short HEAD 2>/dev/null || echo 'an unversioned tree')$$(git diff --quiet HEAD 2>/dev/null || echo ' with changes')"

clean:
	rm -rf build
