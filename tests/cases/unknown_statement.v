module odd(a, y);
  input a;
  output y;
  always @(a) y = a;
  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(y));
endmodule
