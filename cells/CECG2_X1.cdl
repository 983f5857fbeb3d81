* CECG2_X1: clock-gated 2-input C-element (the reference paper's Fig. 1b). Y = !A when CK = 1,
* CKN = 0 and A = B, else high impedance (CK and CKN are a complementary pair).
* ebret schematic (its own source; the layout is checked against it).
* Sizes: stacks of three; NMOS 1.2u and PMOS 1.68u act as 0.4u and 0.56u singles at 1.2 V, the
* most the row's Activ bands (1.365u and 1.805u) allow at 6 sites. The clock devices sit next to
* Y so that a closed clock isolates Y from the data stacks' inner nodes.
* Ring taps: A and P are the drawn rings' area and perimeter (6 sites).
.SUBCKT CECG2_X1 A B CK CKN Y VDD VSS
*.PININFO A:I B:I CK:I CKN:I Y:O VDD:B VSS:B
MP1 NP1 A VDD well sg13_lv_pmos W=1.68u L=0.13u
MP2 NP2 B NP1 well sg13_lv_pmos W=1.68u L=0.13u
MP3 Y CKN NP2 well sg13_lv_pmos W=1.68u L=0.13u
MN3 Y CK NN2 sub! sg13_lv_nmos W=1.2u L=0.13u
MN2 NN2 B NN1 sub! sg13_lv_nmos W=1.2u L=0.13u
MN1 NN1 A VSS sub! sg13_lv_nmos W=1.2u L=0.13u
R1 VSS sub! ptap1 A=1.9701p P=19.400u
R2 VDD well ntap1 A=1.9740p P=21.280u
.ENDS
