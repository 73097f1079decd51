/* Mapped netlist case: a flop behind an inverter, with one assign */
module tiny(clk, d, reset_n, q);
  input clk;
  wire clk;
  input d;
  wire d;
  input reset_n;
  wire reset_n;
  output q;
  wire q;
  wire _0_;
  wire \state[1] ;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(d),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(\state[1] ),
    .RESET_B(reset_n)
  );
  assign q = \state[1] ;
endmodule
