* flop.spice: a netlist with HLRFF_X1's ports for the check's input tests
.subckt HLRFF_X1 CLK D Q VDD VSS
.ends HLRFF_X1
