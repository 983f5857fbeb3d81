* INPUT_ON_DIFFUSION_T: input B reaches only the NMOS source, no gate (a test input, not a library cell).
.SUBCKT INPUT_ON_DIFFUSION_T A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN Y A B sub! sg13_lv_nmos W=0.74u L=0.13u
MP Y A VDD well sg13_lv_pmos W=1.12u L=0.13u
R1 VSS sub! ptap1 A=1.5381p P=15.560u
R2 VDD well ntap1 A=1.5420p P=17.440u
.ENDS
