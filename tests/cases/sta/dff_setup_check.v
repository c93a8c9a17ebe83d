// One flip-flop between two ports: the clock port clk drives CLK, the data
// port d drives D (tests/unit/liberty/sta_constraint_interpolation_test.cpp).
// The cell's name comes from the library the test writes.
module tockchar_dff_check (clk, d, q);
  input clk;
  input d;
  output q;
  tc_dff u0 (.CLK(clk), .D(d), .Q(q));
endmodule
