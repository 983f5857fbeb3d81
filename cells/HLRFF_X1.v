// ------------------------------------------------------------------------------------------------
// HLRFF_X1.v: functional model of the hardened flip-flop
// ------------------------------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine
module HLRFF_X1 (CLK, D, Q);
  input CLK, D;
  output reg Q;

  // Q takes D at the rising edge of CLK
  always @(posedge CLK)
    Q <= D;
endmodule
`endcelldefine
