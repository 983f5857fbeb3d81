// INV_X1: inverter (ebret functional model).
`timescale 1ns/1ps
`celldefine
module INV_X1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
`endcelldefine
