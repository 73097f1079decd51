// Sequencer for d_cosim

`timescale 1ns / 1ps

// Pack the ports into one vector each way. The co-simulation bridges may
// reorder single ports, and the deck lists each vector's top bit first.
module gersa_seq_cosim (
    input  logic [1:0] inputs,
    output logic [2:0] outputs
);

    gersa_seq sequencer (
        .clk         (inputs[0]),
        .power_down  (inputs[1]),
        .fast_charge (outputs[0]),
        .stage_enable(outputs[1]),
        .ready       (outputs[2])
    );

endmodule
