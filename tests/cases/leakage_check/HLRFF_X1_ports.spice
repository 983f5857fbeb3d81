* HLRFF_X1_ports.spice: leakage_check test case, the cell's ports alone
.subckt HLRFF_X1 CLK D Q VDD VSS
.ends
