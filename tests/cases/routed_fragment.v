/* Routed netlist case: escaped register names, a port buffer, a clock tree dummy load and a half adder */
module frag (clk,
    power_down,
    ready);
 input clk;
 input power_down;
 output ready;

 wire net1;
 wire net2;
 wire gated_clock;
 wire \count[0] ;
 wire _05_;

 sky130_fd_sc_hd__or2_1 clock_gate (.A(clk),
    .B(net1),
    .X(gated_clock));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input1 (.A(power_down),
    .X(net1));
 sky130_fd_sc_hd__clkinv_1 clkload0 (.A(gated_clock));
 sky130_fd_sc_hd__ha_1 _65_ (.A(\count[0] ),
    .B(net1),
    .COUT(_05_),
    .SUM(net2));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFFE_PP0P_  (.D(_05_),
    .Q(\count[0] ),
    .RESET_B(net1),
    .CLK(gated_clock));
 sky130_fd_sc_hd__buf_4 output2 (.A(net2),
    .X(ready));
endmodule
