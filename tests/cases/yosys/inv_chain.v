// tockchar Yosys gate test design: three inversions of three inputs. Each
// output is an odd number of inverters away from its input, so after
// synthesis every output needs exactly one inverter cell: three in all.
module inv_chain (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y,
    output wire z,
    output wire w
);
  wire n1 = ~a;
  wire n2 = ~n1;
  wire n3 = ~n2;
  assign y = n3;
  wire m1 = ~b;
  wire m2 = ~m1;
  wire m3 = ~m2;
  wire m4 = ~m3;
  wire m5 = ~m4;
  assign z = m5;
  assign w = ~c;
endmodule
