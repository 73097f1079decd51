Sequencer layout in the sign-off
================================

The OpenROAD flow places and routes gersa_seq from the kit's sky130_fd_sc_hd
cells and writes its final GDS. `make sequencer` reads that GDS into Magic
cells (flow/read_layout.tcl writes build/seq/layout/gersa_seq.mag with every
cell beside it), and signoff/gersa.toml gives that cell as gersa_seq's
layout. signoff extracts it and matches it against the transistor netlist
of the routed cells (build/seq/gersa_seq.spice), so the chain and supply
benches simulate the routed sequencer with its wiring capacitance.

Why the Magic cells and not the GDS
-----------------------------------

With the final GDS itself as the layout, `signoff extract signoff/gersa.toml
gersa_seq` extracted 699 devices and failed the match: 306 nets in the
layout against 304, with one of buf_4's four output pairs missing from
fast_charge and the single output pair of clkdlybuf4s15_1 missing from
ready. The command's flattened copy of the GDS (flat.gds in its cell
folder) holds none of the pin shapes of the flow's GDS (layers 67/16,
68/16, 69/16, 70/16 and 72/16), and every other layer is the same. Magic,
run outside the project on the flow's hierarchical GDS, or on that flat
copy with the pin shapes put back, connected both pairs to their ports.
The kit's own GDS of the three output buffers has every pin shape on its
drawing layer. Given the Magic cells read from the same GDS, the command
extracts the same 699 devices and the match passes.

Cost in the chain bench
-----------------------

The extracted sequencer adds about 2,200 wiring capacitors to its 699
devices. One chain run at tt, one thread each with two runs side by side
(`signoff sim -j 1 signoff/gersa.toml chain --corner tt`, and the same with the sequencer netlist alone, in the work tree of the commit that adds this note):

=====================  ==================  ==================
Figure                 Sequencer netlist   Extracted layout
=====================  ==================  ==================
chain.sp run time      500 s               578 s
wake_ns                204.94              204.94
ready_ns               374.63              375.08
ready_error_db         0.032               0.053
settled_gap_db         0.577               0.578
=====================  ==================  ==================

The wiring delays ready by 0.45 ns and costs about 16 % of the chain's run
time.
