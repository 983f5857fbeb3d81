* ------------------------------------------------------------------------------------------------
* INV_X1.spice: stand-in extraction of INV_X1
* ------------------------------------------------------------------------------------------------
.subckt INV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 A Y 1e-16
.ends INV_X1
