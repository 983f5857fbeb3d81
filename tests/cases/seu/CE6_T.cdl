* ------------------------------------------------------------------------------------------------
* CE6_T.cdl: a slave output C-element with an output inverter after it
* ------------------------------------------------------------------------------------------------
* The clock-gated C-element on N11 and N12 drives QS, and the port Q is QS inverted, so that the
* net CE6 drives is not the port.
.SUBCKT CE6_T N11 N12 CKN CKP Q VDD VSS
MN6A CE6N1 N11 VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MN6B CE6N2 N12 CE6N1 sub! sg13_lv_nmos W=0.74u L=0.13u
MN6C QS CKN CE6N2 sub! sg13_lv_nmos W=0.74u L=0.13u
MP6A CE6P1 N11 VDD well sg13_lv_pmos W=1.12u L=0.13u
MP6B CE6P2 N12 CE6P1 well sg13_lv_pmos W=1.12u L=0.13u
MP6C QS CKP CE6P2 well sg13_lv_pmos W=1.12u L=0.13u
MNO Q QS VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MPO Q QS VDD well sg13_lv_pmos W=1.12u L=0.13u
.ENDS
