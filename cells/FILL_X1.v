// FILL_X1: filler, no logic (ebret model).
`timescale 1ns/1ps
`celldefine
module FILL_X1 ();
endmodule
`endcelldefine
