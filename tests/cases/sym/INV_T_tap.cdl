* INV_T whose ptap1 area is 0.01 um2 off the drawn ring: a case just past the limit.
.SUBCKT INV_T A Y VDD VSS
MN Y A VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MP Y A VDD well sg13_lv_pmos W=1.12u L=0.13u
R1 VSS sub! ptap1 A=1.5281p P=15.560u
R2 VDD well ntap1 A=1.5420p P=17.440u
.ENDS
