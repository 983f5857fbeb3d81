* ------------------------------------------------------------------------------------------------
* CE2_X1.cdl: 2-input C-element, the reference paper's Fig. 1a
* ------------------------------------------------------------------------------------------------
* ebret schematic, its own source; the layout is checked against it. Y = !A when A = B, else
* high impedance. NP and NN are the stacks' inner nodes, uncontacted.
*
* Sizes. NMOS 0.9u and PMOS 1.805u, the whole PMOS Activ band of the row. Two in series cost
* sg13_lv_pmos more of its drive than sg13_lv_nmos, so the inverter's 1.5 times the NMOS width
* (1.0u and 1.5u before) left Y's rise the slower edge by up to 18% at the middle table point.
* The PMOS were widened to the band and the NMOS narrowed to 0.9u until rise and fall met within
* 2%. The wider PMOS add about 0.2 fF to A and B, and the fall is now the slower edge.
* Ring taps: A and P are the drawn rings' area and perimeter (5 sites).
.SUBCKT CE2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 NP A VDD well sg13_lv_pmos W=1.805u L=0.13u
MP2 Y B NP well sg13_lv_pmos W=1.805u L=0.13u
MN2 Y B NN sub! sg13_lv_nmos W=0.9u L=0.13u
MN1 NN A VSS sub! sg13_lv_nmos W=0.9u L=0.13u
R1 VSS sub! ptap1 A=1.7541p P=17.480u
R2 VDD well ntap1 A=1.7580p P=19.360u
.ENDS
