* ------------------------------------------------------------------------------------------------
* port_keeper_tg.spice: revision A's keeper, its TG on the port Q and no net qs
* ------------------------------------------------------------------------------------------------
.subckt HLRFF_X1 CLK D Q VDD VSS
X0 VDD CLK ckn VDD sg13_lv_pmos w=1.12u l=0.13u
X1 VSS CLK ckn VSS sg13_lv_nmos w=0.74u l=0.13u
X2 VDD ckn ckp VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VSS ckn ckp VSS sg13_lv_nmos w=0.74u l=0.13u
X4 qb Q VDD VDD sg13_lv_pmos w=0.42u l=0.13u
X5 qb Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X6 VDD qb qk VDD sg13_lv_pmos w=0.42u l=0.5u
X7 VSS qb qk VSS sg13_lv_nmos w=0.42u l=0.5u
X8 qk ckn Q VSS sg13_lv_nmos w=0.42u l=0.13u
X9 qk CLK Q VDD sg13_lv_pmos w=0.42u l=0.13u
.ends HLRFF_X1
