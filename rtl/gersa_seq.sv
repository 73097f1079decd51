// GERSA wake-up sequencer

module gersa_seq #(
    parameter int CHARGE_CYCLES = 1,
    parameter int ENABLE_CYCLES = 6,
    parameter int READY_CYCLES  = 2
) (
    input  logic clk,
    input  logic power_down,
    output logic fast_charge,
    output logic stage_enable,
    output logic ready
);

    typedef enum logic [2:0] {
        RESET  = 3'd0,
        CHARGE = 3'd1,
        ENABLE = 3'd2,
        SETTLE = 3'd3,
        READY  = 3'd4
    } state_t;

    localparam int LONGEST = (CHARGE_CYCLES > ENABLE_CYCLES)
                           ? ((CHARGE_CYCLES > READY_CYCLES) ? CHARGE_CYCLES : READY_CYCLES)
                           : ((ENABLE_CYCLES > READY_CYCLES) ? ENABLE_CYCLES : READY_CYCLES);
    localparam int COUNT_WIDTH = (LONGEST > 2) ? $clog2(LONGEST) : 1;

    logic                   gated_clock;
    logic                   reset_n;
    logic [1:0]             sync;
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;

    // The gate holds the clock high in power-down, so a release never makes
    // a rising edge. It is placed by hand to keep synthesis from choosing a
    // gate whose inner inverter toggles on the free-running clock.
    sky130_fd_sc_hd__or2_1 clock_gate (
        .A(clk),
        .B(power_down),
        .X(gated_clock)
    );

    assign reset_n = ~power_down;

    // Reset synchroniser
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    // State and cycle count
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= RESET;
            count <= '0;
        end else begin
            unique case (state)
                RESET: if (sync[1]) begin
                    state <= CHARGE;
                    count <= COUNT_WIDTH'(CHARGE_CYCLES - 1);
                end
                CHARGE: if (count == 0) begin
                    state <= ENABLE;
                    count <= COUNT_WIDTH'(ENABLE_CYCLES - 1);
                end else count <= count - 1'b1;
                ENABLE: if (count == 0) begin
                    state <= SETTLE;
                    count <= COUNT_WIDTH'(READY_CYCLES - 1);
                end else count <= count - 1'b1;
                SETTLE: if (count == 0) state <= READY;
                        else count <= count - 1'b1;
                READY:   state <= READY;
                default: state <= RESET;
            endcase
        end
    end

    // Registered outputs
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            fast_charge  <= 1'b1;
            stage_enable <= 1'b0;
            ready        <= 1'b0;
        end else begin
            fast_charge  <= (state == RESET) || (state == CHARGE)
                         || (state == ENABLE && count != 0);
            stage_enable <= (state == CHARGE && count == 0) || (state == ENABLE)
                         || (state == SETTLE) || (state == READY);
            ready        <= (state == SETTLE && count == 0) || (state == READY);
        end
    end

endmodule
