// Written by Yosys 0.69 (run_yosys_counter_gate) from tests/cases/yosys/counter4.v on
// tests/cases/sta/counter_cells.lib: the OpenSTA counter gate's unit tests read it.

module counter4(clk, rst, en, q);
  input clk;
  wire clk;
  input rst;
  wire rst;
  input en;
  wire en;
  output [3:0] q;
  wire [3:0] q;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire _05_;
  wire _06_;
  wire _07_;
  wire _08_;
  wire _09_;
  wire _10_;
  wire _11_;
  wire _12_;
  wire _13_;
  wire _14_;
  wire _15_;
  wire _16_;
  wire _17_;
  wire _18_;
  wire _19_;
  wire _20_;
  wire _21_;
  wire _22_;
  wire _23_;
  wire _24_;
  inv_1 _25_ (
    .A(en),
    .Y(_04_)
  );
  inv_1 _26_ (
    .A(q[0]),
    .Y(_05_)
  );
  nand2 _27_ (
    .A(_04_),
    .B(_05_),
    .Y(_06_)
  );
  inv_1 _28_ (
    .A(rst),
    .Y(_07_)
  );
  nand2 _29_ (
    .A(_06_),
    .B(_07_),
    .Y(_08_)
  );
  nand2 _30_ (
    .A(en),
    .B(q[0]),
    .Y(_09_)
  );
  inv_1 _31_ (
    .A(_09_),
    .Y(_10_)
  );
  nor2 _32_ (
    .A(_08_),
    .B(_10_),
    .Y(_00_)
  );
  inv_1 _33_ (
    .A(q[1]),
    .Y(_11_)
  );
  nand2 _34_ (
    .A(_09_),
    .B(_11_),
    .Y(_12_)
  );
  nand2 _35_ (
    .A(_12_),
    .B(_07_),
    .Y(_13_)
  );
  nor2 _36_ (
    .A(_09_),
    .B(_11_),
    .Y(_14_)
  );
  nor2 _37_ (
    .A(_13_),
    .B(_14_),
    .Y(_01_)
  );
  nand2 _38_ (
    .A(q[2]),
    .B(q[1]),
    .Y(_15_)
  );
  inv_1 _39_ (
    .A(_15_),
    .Y(_16_)
  );
  nand2 _40_ (
    .A(_10_),
    .B(_16_),
    .Y(_17_)
  );
  inv_1 _41_ (
    .A(q[3]),
    .Y(_18_)
  );
  nand2 _42_ (
    .A(_17_),
    .B(_18_),
    .Y(_19_)
  );
  nor2 _43_ (
    .A(_09_),
    .B(_15_),
    .Y(_20_)
  );
  nand2 _44_ (
    .A(_20_),
    .B(q[3]),
    .Y(_21_)
  );
  nand2 _45_ (
    .A(_19_),
    .B(_21_),
    .Y(_22_)
  );
  nor2 _46_ (
    .A(_22_),
    .B(rst),
    .Y(_02_)
  );
  nor2 _47_ (
    .A(_14_),
    .B(q[2]),
    .Y(_23_)
  );
  nand2 _48_ (
    .A(_17_),
    .B(_07_),
    .Y(_24_)
  );
  nor2 _49_ (
    .A(_23_),
    .B(_24_),
    .Y(_03_)
  );
  dff _50_ (
    .CLK(clk),
    .D(_00_),
    .Q(q[0])
  );
  dff _51_ (
    .CLK(clk),
    .D(_01_),
    .Q(q[1])
  );
  dff _52_ (
    .CLK(clk),
    .D(_03_),
    .Q(q[2])
  );
  dff _53_ (
    .CLK(clk),
    .D(_02_),
    .Q(q[3])
  );
endmodule
