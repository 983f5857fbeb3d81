// FILL_X2: filler, no logic (ebret model).
`timescale 1ns/1ps
`celldefine
module FILL_X2 ();
endmodule
`endcelldefine
