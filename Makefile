# GERSA build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
CELLS := gersa_bias gersa_mirror gersa_lna gersa_drv gersa_decap
LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG := signoff/gersa.toml
BENCHES := sparams tempco compression chain supply startup mirror
XSCHEM_HOME := $(CURDIR)/build/home

.PHONY: all netlists sequencer test sim-tt signoff check clean

all: netlists sequencer

netlists: $(CELLS:%=build/xschem/%.spice)

sequencer: build/seq/gersa_seq.spice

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

test:
	$(PYTHON) -m pytest -q tests

# Run every bench once at the typical corner
sim-tt: all
	@for bench in $(BENCHES); do echo "== $$bench"; signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

signoff: all
	signoff run $(CONFIG)

check: all test signoff

clean:
	rm -rf build
