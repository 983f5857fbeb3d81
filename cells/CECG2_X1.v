// CECG2_X1: clock-gated 2-input C-element (ebret functional model). Y = !A when CK = 1,
// CKN = 0 and A = B, else high impedance. CK and CKN are a complementary pair.
`timescale 1ns/1ps
`celldefine
module CECG2_X1 (A, B, CK, CKN, Y);
  input A, B, CK, CKN;
  output Y;
  assign Y = (CK & ~CKN & (A == B)) ? ~A : 1'bz;
endmodule
`endcelldefine
