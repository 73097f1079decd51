# Sequencer constraints

# Clock from the bench, 32 MHz
create_clock -name clk -period 31.25 [get_ports clk]

# Clock the registers from the hand-placed gate. The generated clock is
# combinational, so the tree is built below the gate and clk keeps its one load.
create_generated_clock -name gated_clock -combinational -source [get_ports clk] \
    [get_pins clock_gate/X]

# Apply the derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs with the bench's 1 ns edges
set_input_transition 1.0 [all_inputs]

# Release power_down 1 ns after a rising clock edge, as the benches do
set_input_delay -clock clk 1.0 [get_ports power_down]

# Load the outputs with the estimated gates of the mirror's switches
set_load 0.2 [get_ports fast_charge]
set_load 0.4 [get_ports stage_enable]
set_load 0.02 [get_ports ready]

# Propagate clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
