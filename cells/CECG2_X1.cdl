* ------------------------------------------------------------------------------------------------
* CECG2_X1.cdl: clock-gated 2-input C-element, the reference paper's Fig. 1b
* ------------------------------------------------------------------------------------------------
* ebret schematic, its own source; the layout is checked against it. Y = !A when CK = 1,
* CKN = 0 and A = B, else high impedance (CK and CKN are a complementary pair). The clock
* devices sit next to Y so that a closed clock isolates Y from the data stacks' inner nodes.
*
* Sizes. NMOS 0.9u and PMOS 1.805u, the whole PMOS Activ band of the row. Three in series cost
* sg13_lv_pmos more of its drive than sg13_lv_nmos, so NMOS 1.2u under PMOS 1.68u left Y's rise
* the slower edge by up to 34% at the middle table point. The PMOS were widened to the band and
* the NMOS narrowed to 0.9u until rise and fall met within 5% on every arc. The narrower NMOS
* take about 0.3 fF off A and B and slow the fall, and the rise stays the slower edge.
* Ring taps: A and P are the drawn rings' area and perimeter (6 sites).
.SUBCKT CECG2_X1 A B CK CKN Y VDD VSS
*.PININFO A:I B:I CK:I CKN:I Y:O VDD:B VSS:B
MP1 NP1 A VDD well sg13_lv_pmos W=1.805u L=0.13u
MP2 NP2 B NP1 well sg13_lv_pmos W=1.805u L=0.13u
MP3 Y CKN NP2 well sg13_lv_pmos W=1.805u L=0.13u
MN3 Y CK NN2 sub! sg13_lv_nmos W=0.9u L=0.13u
MN2 NN2 B NN1 sub! sg13_lv_nmos W=0.9u L=0.13u
MN1 NN1 A VSS sub! sg13_lv_nmos W=0.9u L=0.13u
R1 VSS sub! ptap1 A=1.9701p P=19.400u
R2 VDD well ntap1 A=1.9740p P=21.280u
.ENDS
