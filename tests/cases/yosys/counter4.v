// tockchar Yosys counter gate test design: a 4-bit synchronous counter with
// a synchronous reset and a count enable, both done through logic (the
// library's flop has no reset pin). Plain RTL: Yosys synthesises it,
// dfflibmap maps its 4 state bits onto the library's flop cell and ABC maps
// the rest; the design names no cell.
module counter4 (
    input  wire       clk,
    input  wire       rst,
    input  wire       en,
    output reg  [3:0] q
);
  always @(posedge clk)
    if (rst) q <= 4'd0;
    else if (en) q <= q + 4'd1;
endmodule
