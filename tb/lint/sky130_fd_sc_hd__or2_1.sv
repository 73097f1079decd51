// Clock gate cell for lint

module sky130_fd_sc_hd__or2_1 (
    input  logic A,
    input  logic B,
    output logic X
);

    assign X = A | B;

endmodule
