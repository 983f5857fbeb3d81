* INV_X1: inverter, one drive. ebret schematic (its own source; the layout is checked against it).
* Sizes: the kit's unit drive at 1.2 V (NMOS 0.74u, PMOS 1.12u, L 0.13u): sg13_lv_pmos carries
* about 0.65 of the NMOS current per width, so 1.5 x the width gives near-equal rise and fall.
* Ring taps: ptap1 ties VSS to the substrate under the NMOS (sub!), ntap1 ties VDD to the NWell;
* A and P are the drawn rings' area and perimeter (4 sites), which the kit's LVS compares exactly.
.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MP Y A VDD well sg13_lv_pmos W=1.12u L=0.13u
R1 VSS sub! ptap1 A=1.5381p P=15.560u
R2 VDD well ntap1 A=1.5420p P=17.440u
.ENDS
