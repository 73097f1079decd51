Routed sequencer port order
===========================

The first supply runs on the routed sequencer drew 9.4 uA in power-down at
tt and 12.8 uA at ff_hot, against 0.14 uA with the synthesised netlist, and
ready rose one clock edge after the release (ready_ns of 30.8 at tt).

Cause: the OpenROAD flow writes its final netlist with the ports sorted by
name (clk, fast_charge, power_down, ready, stage_enable), while the RTL and
the Yosys netlist keep clk, power_down, fast_charge, stage_enable, ready.
The macro netlist and the supply bench connect the sequencer by position,
so power_down drove the fast_charge output and the outputs fought the
inputs.

Fix: scripts/verilog_to_spice.py takes the port order with ``--ports``, and
the Makefile passes the order of the macro netlist. The conversion fails
when that list and the netlist's ports are not the same set, so a port
added to the RTL stops the build instead of shifting the connections.
