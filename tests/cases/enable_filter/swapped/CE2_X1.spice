* ------------------------------------------------------------------------------------------------
* CE2_X1.spice: stand-in extraction of CE2_X1
* ------------------------------------------------------------------------------------------------
.subckt CE2_X1 A B Y VDD VSS
X0 np A VDD VDD sg13_lv_pmos w=1.805u l=0.13u
X1 Y B np VDD sg13_lv_pmos w=1.805u l=0.13u
X2 Y B nn VSS sg13_lv_nmos w=0.9u l=0.13u
X3 nn A VSS VSS sg13_lv_nmos w=0.9u l=0.13u
Cw0 B Y 8e-16
.ends CE2_X1
