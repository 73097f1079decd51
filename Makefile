# GERSA build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
CELLS := gersa_bias gersa_mirror gersa_lna gersa_drv gersa_decap
LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG := signoff/gersa.toml
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml)))
BENCHES := sparams tempco compression chain supply startup mirror
CROSSINGS := crossings/gersa_crossings.toml
CROSSING_CORNERS := ss_cold_nominal ff_hot_low_supply ss_hot_low_passives ss_cold_low_passives \
	ff_hot_high_passives ff_cold_high_passives sf fs
XSCHEM_HOME := $(CURDIR)/build/home

.PHONY: all netlists sequencer layout plots test sim-tt signoff check crossings mismatch clean

DRAWN := gersa_bias gersa_mirror gersa_lna gersa_drv
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc

all: netlists sequencer layout

netlists: $(CELLS:%=build/xschem/%.spice)

sequencer: build/seq/gersa_seq.spice

layout: $(foreach cell,$(DRAWN),$(if $(wildcard layout/$(cell).tcl),build/layout/$(cell).gds))

# Draw each block with the kit's device generators
build/layout/gersa_bias.gds: layout/draw.tcl
build/layout/gersa_lna.gds build/layout/gersa_drv.gds: layout/draw.tcl layout/stage.tcl

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "no layout written for $*"; tail -20 build/layout/$*.log; exit 1; }

# Netlist each leaf schematic
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Synthesise the sequencer and write it as kit transistors
build/seq/gersa_seq.v: rtl/gersa_seq.sv scripts/seq_synth.tcl
	@mkdir -p build/seq
	LIBERTY=$(LIBERTY) OUT=build/seq TMPDIR=/tmp yosys -q -l build/seq/synth.log -c scripts/seq_synth.tcl

build/seq/gersa_seq.spice: build/seq/gersa_seq.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(CELL_SPICE) $@

# Picture each drawn block
plots: layout
	@mkdir -p doc/plots
	@for cell in $(DRAWN); do \
	    [ -f build/layout/$$cell.gds ] || continue; \
	    $${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

# Run every bench once at the typical corner
sim-tt: all
	@for bench in $(BENCHES); do echo "== $$bench"; signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# Sign off the macro and each drawn block, the block runs beside the macro's
signoff: all
	@mkdir -p build/logs
	@status=0; \
	signoff run -j 6 $(CONFIG) > build/logs/$(notdir $(CONFIG)).log 2>&1 & macro=$$!; \
	for config in $(BLOCK_CONFIGS); do \
	    signoff run -j 2 $$config > build/logs/$$(basename $$config).log 2>&1 || status=1; \
	    echo "== signoff run $$config"; cat build/logs/$$(basename $$config).log; \
	done; \
	wait $$macro || status=1; \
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

clean:
	rm -rf build
