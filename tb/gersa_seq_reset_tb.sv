// Sequencer reset test

`timescale 1ns / 1ps

module gersa_seq_reset_tb;

    localparam realtime PERIOD = 31.25ns;
    localparam int EDGES_AFTER_RELEASE = 20;

    logic clk = 1'b0;
    logic power_down = 1'b0;
    logic fast_charge;
    logic stage_enable;
    logic ready;
    int unknown_outputs = 0;
    int samples = 0;

    gersa_seq dut (
        .clk         (clk),
        .power_down  (power_down),
        .fast_charge (fast_charge),
        .stage_enable(stage_enable),
        .ready       (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count the output bits that are X or Z
    task automatic sample(input string where);
        logic [2:0] outputs;
        outputs = {ready, stage_enable, fast_charge};
        samples += 1;
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                unknown_outputs += 1;
                $display("reset_tb: %0t ns, %s: output %0d of {ready, stage_enable, fast_charge} is %b",
                         $realtime, where, bit_index, outputs[bit_index]);
            end
        end
    endtask

    initial begin
        // Check that the registers start unknown, or the test shows nothing
        #1ns;
        if ({dut.sync, dut.state, dut.count, fast_charge, stage_enable, ready} !== 'x) begin
            $display("reset_tb: the registers are known before any reset, so the test is void");
            $fatal(1);
        end
        $display("reset_tb: every register is unknown before reset");

        // Pulse power_down across three clk edges
        #4ns power_down = 1'b1;
        #1ns sample("in power-down");
        repeat (3) @(posedge clk);
        #1ns sample("in power-down");

        // Release mid-high and follow the wake-up
        #6ns power_down = 1'b0;
        #1ns sample("at the release");
        repeat (EDGES_AFTER_RELEASE) begin
            @(posedge clk);
            #1ns sample("after the release");
        end
        $display("reset_tb: %0d samples of three outputs after reset, ready %b at the end", samples, ready);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
