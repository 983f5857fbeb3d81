// FILL_X4: filler, no logic (ebret model).
`timescale 1ns/1ps
`celldefine
module FILL_X4 ();
endmodule
`endcelldefine
