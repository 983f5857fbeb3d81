* INV_T with an NMOS as wide as the NMOS band (0.735 to 2.10 um) allows: a case at the limit, which builds.
.SUBCKT INV_T A Y VDD VSS
MN Y A VSS sub! sg13_lv_nmos W=1.365u L=0.13u
MP Y A VDD well sg13_lv_pmos W=1.12u L=0.13u
R1 VSS sub! ptap1 A=1.5381p P=15.560u
R2 VDD well ntap1 A=1.5420p P=17.440u
.ENDS
