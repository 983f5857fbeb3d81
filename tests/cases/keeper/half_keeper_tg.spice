* ------------------------------------------------------------------------------------------------
* half_keeper_tg.spice: HLRFF_X1's keeper TG with its NMOS only
* ------------------------------------------------------------------------------------------------
.subckt HLRFF_X1 CLK D Q VDD VSS
X0 VDD CLK ckn VDD sg13_lv_pmos w=1.12u l=0.13u
X1 VSS CLK ckn VSS sg13_lv_nmos w=0.74u l=0.13u
X2 VDD ckn ckp VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VSS ckn ckp VSS sg13_lv_nmos w=0.74u l=0.13u
X4 qb qs VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X5 qb qs VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X6 VDD qb qk VDD sg13_lv_pmos w=0.42u l=0.5u
X7 VSS qb qk VSS sg13_lv_nmos w=0.42u l=0.5u
X8 qk ckn qs VSS sg13_lv_nmos w=0.42u l=0.13u
X9 Q qb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X10 Q qb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends HLRFF_X1
