// tockchar Yosys design gate test design: a 4-bit magnitude comparator with
// a mux stage. `larger` is the larger of a and b (b when they are equal) and
// `a_larger` the comparator's flag. Plain RTL: Yosys synthesises it and ABC
// maps it onto whatever library the gate is given; the design names no cell.
module compare_max4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire [3:0] larger,
    output wire       a_larger
);
  assign a_larger = a > b;
  assign larger = a_larger ? a : b;
endmodule
