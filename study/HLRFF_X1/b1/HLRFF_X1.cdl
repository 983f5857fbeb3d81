* ------------------------------------------------------------------------------------------------
* HLRFF_X1.cdl: study variant b1 of revision B
* ------------------------------------------------------------------------------------------------
.SUBCKT HLRFF_X1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* clock inverters
MNC1 CKN CLK VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MPC1 CKN CLK VDD well sg13_lv_pmos W=1.12u L=0.13u
MNC2 CKP CKN VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MPC2 CKP CKN VDD well sg13_lv_pmos W=1.12u L=0.13u
* input inverters: D to DN, DN to DA, DB and DC
MNI0 DN D VSS sub! sg13_lv_nmos W=0.42u L=0.13u
MPI0 DN D VDD well sg13_lv_pmos W=0.64u L=0.13u
MNIA DA DN VSS sub! sg13_lv_nmos W=0.42u L=0.13u
MPIA DA DN VDD well sg13_lv_pmos W=0.64u L=0.13u
MNIB DB DN VSS sub! sg13_lv_nmos W=0.42u L=0.13u
MPIB DB DN VDD well sg13_lv_pmos W=0.64u L=0.13u
MNIC1 DC DN VSS sub! sg13_lv_nmos W=1.26u L=0.13u
MNIC2 DC DN VSS sub! sg13_lv_nmos W=1.26u L=0.13u
MPIC1 DC DN VDD well sg13_lv_pmos W=1.68u L=0.13u
MPIC2 DC DN VDD well sg13_lv_pmos W=1.68u L=0.13u
* master TGs
MNT1 DA CKN N1 sub! sg13_lv_nmos W=0.42u L=0.13u
MPT1 DA CKP N1 well sg13_lv_pmos W=0.42u L=0.13u
MNT2 N2 CKN DA sub! sg13_lv_nmos W=0.42u L=0.13u
MPT2 N2 CKP DA well sg13_lv_pmos W=0.42u L=0.13u
MNT3 DB CKN N3 sub! sg13_lv_nmos W=0.42u L=0.13u
MPT3 DB CKP N3 well sg13_lv_pmos W=0.42u L=0.13u
MNT4 N4 CKN DB sub! sg13_lv_nmos W=0.42u L=0.13u
MPT4 N4 CKP DB well sg13_lv_pmos W=0.42u L=0.13u
MNT5 M CKN DC sub! sg13_lv_nmos W=1.26u L=0.13u
MPT5 M CKP DC well sg13_lv_pmos W=1.68u L=0.13u
* CE1
MN1A CE1N N1 VSS sub! sg13_lv_nmos W=0.42u L=0.13u
MN1B N5 N2 CE1N sub! sg13_lv_nmos W=0.42u L=0.13u
MP1A CE1P N1 VDD well sg13_lv_pmos W=0.42u L=0.13u
MP1B N5 N2 CE1P well sg13_lv_pmos W=0.42u L=0.13u
* CE2
MN2A CE2N N3 VSS sub! sg13_lv_nmos W=0.42u L=0.13u
MN2B N6 N4 CE2N sub! sg13_lv_nmos W=0.42u L=0.13u
MP2A CE2P N3 VDD well sg13_lv_pmos W=0.42u L=0.13u
MP2B N6 N4 CE2P well sg13_lv_pmos W=0.42u L=0.13u
* CE3
MN3A CE3N1 N5 VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MN3B CE3N2 N6 CE3N1 sub! sg13_lv_nmos W=0.74u L=0.13u
MN3C M CKP CE3N2 sub! sg13_lv_nmos W=0.74u L=0.13u
MP3A CE3P1 N5 VDD well sg13_lv_pmos W=1.12u L=0.13u
MP3B CE3P2 N6 CE3P1 well sg13_lv_pmos W=1.12u L=0.13u
MP3C M CKN CE3P2 well sg13_lv_pmos W=1.12u L=0.13u
* slave TGs
MNT6 M CKP N7 sub! sg13_lv_nmos W=0.42u L=0.13u
MPT6 M CKN N7 well sg13_lv_pmos W=0.42u L=0.13u
MNT7 N8 CKP M sub! sg13_lv_nmos W=0.42u L=0.13u
MPT7 N8 CKN M well sg13_lv_pmos W=0.42u L=0.13u
MNT8 M CKP N9 sub! sg13_lv_nmos W=0.42u L=0.13u
MPT8 M CKN N9 well sg13_lv_pmos W=0.42u L=0.13u
MNT9 N10 CKP M sub! sg13_lv_nmos W=0.42u L=0.13u
MPT9 N10 CKN M well sg13_lv_pmos W=0.42u L=0.13u
MNT10 QS CKP M sub! sg13_lv_nmos W=0.42u L=0.13u
MPT10 QS CKN M well sg13_lv_pmos W=0.42u L=0.13u
* CE4
MN4A CE4N N7 VSS sub! sg13_lv_nmos W=0.42u L=0.13u
MN4B N11 N8 CE4N sub! sg13_lv_nmos W=0.42u L=0.13u
MP4A CE4P N7 VDD well sg13_lv_pmos W=0.42u L=0.13u
MP4B N11 N8 CE4P well sg13_lv_pmos W=0.42u L=0.13u
* CE5
MN5A CE5N N9 VSS sub! sg13_lv_nmos W=0.42u L=0.13u
MN5B N12 N10 CE5N sub! sg13_lv_nmos W=0.42u L=0.13u
MP5A CE5P N9 VDD well sg13_lv_pmos W=0.42u L=0.13u
MP5B N12 N10 CE5P well sg13_lv_pmos W=0.42u L=0.13u
* CE6
MN6A CE6N1 N11 VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MN6B CE6N2 N12 CE6N1 sub! sg13_lv_nmos W=0.74u L=0.13u
MN6C QS CKN CE6N2 sub! sg13_lv_nmos W=0.74u L=0.13u
MP6A CE6P1 N11 VDD well sg13_lv_pmos W=1.12u L=0.13u
MP6B CE6P2 N12 CE6P1 well sg13_lv_pmos W=1.12u L=0.13u
MP6C QS CKP CE6P2 well sg13_lv_pmos W=1.12u L=0.13u
* keeper and output
MNK1 QB QS VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MPK1 QB QS VDD well sg13_lv_pmos W=1.12u L=0.13u
MNK2 QK QB VSS sub! sg13_lv_nmos W=0.42u L=0.50u
MPK2 QK QB VDD well sg13_lv_pmos W=0.42u L=0.50u
MNK3 QS CKN QK sub! sg13_lv_nmos W=0.42u L=0.13u
MPK3 QS CKP QK well sg13_lv_pmos W=0.42u L=0.13u
MNO Q QB VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MPO Q QB VDD well sg13_lv_pmos W=1.12u L=0.13u
R1 VSS sub! ptap1 A=13.41810p P=121.160u
R2 VDD well ntap1 A=13.42200p P=123.040u
.ENDS
