// CE2_X1: 2-input C-element (ebret functional model). Y = !A when A = B, else high impedance.
`timescale 1ns/1ps
`celldefine
module CE2_X1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = (A == B) ? ~A : 1'bz;
endmodule
`endcelldefine
