* CE2_X1: 2-input C-element (the reference paper's Fig. 1a). Y = !A when A = B, else high
* impedance. ebret schematic (its own source; the layout is checked against it).
* Sizes: each stack of two carries the unit drive of a kit X1 gate at about 2/3: NMOS 1.0u and
* PMOS 1.5u in series act as 0.5u and 0.75u singles at 1.2 V; sg13_lv_pmos is sized 1.5 x the
* NMOS for near-equal rise and fall. NP and NN are the stacks' inner nodes, uncontacted.
* Ring taps: A and P are the drawn rings' area and perimeter (5 sites).
.SUBCKT CE2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 NP A VDD well sg13_lv_pmos W=1.5u L=0.13u
MP2 Y B NP well sg13_lv_pmos W=1.5u L=0.13u
MN2 Y B NN sub! sg13_lv_nmos W=1.0u L=0.13u
MN1 NN A VSS sub! sg13_lv_nmos W=1.0u L=0.13u
R1 VSS sub! ptap1 A=1.7541p P=17.480u
R2 VDD well ntap1 A=1.7580p P=19.360u
.ENDS
