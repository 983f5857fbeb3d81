* ------------------------------------------------------------------------------------------------
* INV_X1.spice: stand-in extraction with A and Y swapped in the port order
* ------------------------------------------------------------------------------------------------
.subckt INV_X1 Y A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends INV_X1
