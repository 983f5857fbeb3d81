* NOR2_T: a two-input NOR whose rows can be made unequal (a test input, not a library cell).
.SUBCKT NOR2_T A B Y VDD VSS
MN1 Y A VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MN2 Y B VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MP1 NP A VDD well sg13_lv_pmos W=1.12u L=0.13u
MP2 Y B NP well sg13_lv_pmos W=1.12u L=0.13u
R1 VSS sub! ptap1 A=1.9701p P=19.400u
R2 VDD well ntap1 A=1.9740p P=21.280u
.ENDS
