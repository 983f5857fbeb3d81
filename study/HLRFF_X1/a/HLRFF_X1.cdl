* ------------------------------------------------------------------------------------------------
* HLRFF_X1.cdl: the reference paper's DNU-hardened flip-flop, rising edge
* ------------------------------------------------------------------------------------------------
* ebret schematic, its own source; the layout is checked against it. Nets are named as in the
* reference paper, section II. CKN = !CLK and CKP = !CKN, so the master is transparent while CLK
* is low and Q takes D at the rising edge of CLK.
*
* Sizes. Every device is 0.42u wide, the least the kit's own flip-flops use and the narrowest
* that takes a contact on this template, except the path from CLK to Q: the clock inverters,
* CE3, the fast slave TG and CE6 are 0.74u NMOS and 1.12u PMOS, the kit's unit drive. In slave
* transparency CE3 drives Q through the fast TG, and CE6 restores Q after a strike. The keeper's
* second inverter is 0.50u long, so that CE6 (three in series at 0.74u) overpowers the keeper
* loop and restores Q against it.
* Stack nodes take their C-element's name: CE1N is the NMOS stack node of CE1, CE3P2 the second
* PMOS stack node of CE3.
* Ring taps: A and P are the drawn rings' area and perimeter.
.SUBCKT HLRFF_X1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* clock inverters
MNC1 CKN CLK VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MPC1 CKN CLK VDD well sg13_lv_pmos W=1.12u L=0.13u
MNC2 CKP CKN VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MPC2 CKP CKN VDD well sg13_lv_pmos W=1.12u L=0.13u
* master TGs, on while CLK is low: D to N1..N4, and the fast TG D to M
MNT1 D CKN N1 sub! sg13_lv_nmos W=0.42u L=0.13u
MPT1 D CKP N1 well sg13_lv_pmos W=0.42u L=0.13u
MNT2 N2 CKN D sub! sg13_lv_nmos W=0.42u L=0.13u
MPT2 N2 CKP D well sg13_lv_pmos W=0.42u L=0.13u
MNT3 D CKN N3 sub! sg13_lv_nmos W=0.42u L=0.13u
MPT3 D CKP N3 well sg13_lv_pmos W=0.42u L=0.13u
MNT4 N4 CKN D sub! sg13_lv_nmos W=0.42u L=0.13u
MPT4 N4 CKP D well sg13_lv_pmos W=0.42u L=0.13u
MNT5 M CKN D sub! sg13_lv_nmos W=0.42u L=0.13u
MPT5 M CKP D well sg13_lv_pmos W=0.42u L=0.13u
* CE1: N1, N2 to N5
MN1A CE1N N1 VSS sub! sg13_lv_nmos W=0.42u L=0.13u
MN1B N5 N2 CE1N sub! sg13_lv_nmos W=0.42u L=0.13u
MP1A CE1P N1 VDD well sg13_lv_pmos W=0.42u L=0.13u
MP1B N5 N2 CE1P well sg13_lv_pmos W=0.42u L=0.13u
* CE2: N3, N4 to N6
MN2A CE2N N3 VSS sub! sg13_lv_nmos W=0.42u L=0.13u
MN2B N6 N4 CE2N sub! sg13_lv_nmos W=0.42u L=0.13u
MP2A CE2P N3 VDD well sg13_lv_pmos W=0.42u L=0.13u
MP2B N6 N4 CE2P well sg13_lv_pmos W=0.42u L=0.13u
* CE3: N5, N6 to M, clock-gated, on while the master holds (CLK high)
MN3A CE3N1 N5 VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MN3B CE3N2 N6 CE3N1 sub! sg13_lv_nmos W=0.74u L=0.13u
MN3C M CKP CE3N2 sub! sg13_lv_nmos W=0.74u L=0.13u
MP3A CE3P1 N5 VDD well sg13_lv_pmos W=1.12u L=0.13u
MP3B CE3P2 N6 CE3P1 well sg13_lv_pmos W=1.12u L=0.13u
MP3C M CKN CE3P2 well sg13_lv_pmos W=1.12u L=0.13u
* slave TGs, on while CLK is high: M to N7..N10, and the fast TG M to Q
MNT6 M CKP N7 sub! sg13_lv_nmos W=0.42u L=0.13u
MPT6 M CKN N7 well sg13_lv_pmos W=0.42u L=0.13u
MNT7 N8 CKP M sub! sg13_lv_nmos W=0.42u L=0.13u
MPT7 N8 CKN M well sg13_lv_pmos W=0.42u L=0.13u
MNT8 M CKP N9 sub! sg13_lv_nmos W=0.42u L=0.13u
MPT8 M CKN N9 well sg13_lv_pmos W=0.42u L=0.13u
MNT9 N10 CKP M sub! sg13_lv_nmos W=0.42u L=0.13u
MPT9 N10 CKN M well sg13_lv_pmos W=0.42u L=0.13u
MNT10 Q CKP M sub! sg13_lv_nmos W=0.74u L=0.13u
MPT10 Q CKN M well sg13_lv_pmos W=1.12u L=0.13u
* CE4: N7, N8 to N11
MN4A CE4N N7 VSS sub! sg13_lv_nmos W=0.42u L=0.13u
MN4B N11 N8 CE4N sub! sg13_lv_nmos W=0.42u L=0.13u
MP4A CE4P N7 VDD well sg13_lv_pmos W=0.42u L=0.13u
MP4B N11 N8 CE4P well sg13_lv_pmos W=0.42u L=0.13u
* CE5: N9, N10 to N12
MN5A CE5N N9 VSS sub! sg13_lv_nmos W=0.42u L=0.13u
MN5B N12 N10 CE5N sub! sg13_lv_nmos W=0.42u L=0.13u
MP5A CE5P N9 VDD well sg13_lv_pmos W=0.42u L=0.13u
MP5B N12 N10 CE5P well sg13_lv_pmos W=0.42u L=0.13u
* CE6: N11, N12 to Q, clock-gated, on while the slave holds (CLK low)
MN6A CE6N1 N11 VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MN6B CE6N2 N12 CE6N1 sub! sg13_lv_nmos W=0.74u L=0.13u
MN6C Q CKN CE6N2 sub! sg13_lv_nmos W=0.74u L=0.13u
MP6A CE6P1 N11 VDD well sg13_lv_pmos W=1.12u L=0.13u
MP6B CE6P2 N12 CE6P1 well sg13_lv_pmos W=1.12u L=0.13u
MP6C Q CKP CE6P2 well sg13_lv_pmos W=1.12u L=0.13u
* keeper: Q to QB to QK, and a TG QK to Q, on while the slave holds
MNK1 QB Q VSS sub! sg13_lv_nmos W=0.42u L=0.13u
MPK1 QB Q VDD well sg13_lv_pmos W=0.42u L=0.13u
MNK2 QK QB VSS sub! sg13_lv_nmos W=0.42u L=0.50u
MPK2 QK QB VDD well sg13_lv_pmos W=0.42u L=0.50u
MNK3 Q CKN QK sub! sg13_lv_nmos W=0.42u L=0.13u
MPK3 Q CKP QK well sg13_lv_pmos W=0.42u L=0.13u
R1 VSS sub! ptap1 A=11.25810p P=101.960u
R2 VDD well ntap1 A=11.26200p P=103.840u
.ENDS
