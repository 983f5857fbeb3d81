* INV2F_T: an inverter in two fingers, whose same-net gates the router joins on GatPoly (a test input).
.SUBCKT INV2F_T A Y VDD VSS
MN1 Y A VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MN2 Y A VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MP1 Y A VDD well sg13_lv_pmos W=1.12u L=0.13u
MP2 Y A VDD well sg13_lv_pmos W=1.12u L=0.13u
R1 VSS sub! ptap1 A=1.7541p P=17.480u
R2 VDD well ntap1 A=1.7580p P=19.360u
.ENDS
