* INV_T whose PMOS bulk is VDD, not the ntap1 ring's NWell net: a PMOS in the wrong well (F3).
.SUBCKT INV_T A Y VDD VSS
MN Y A VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MP Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
R1 VSS sub! ptap1 A=1.5381p P=15.560u
R2 VDD well ntap1 A=1.5420p P=17.440u
.ENDS
