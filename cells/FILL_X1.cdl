* FILL_X1: filler, 1 site(s). Continues the rails, NWell and pSD; has its own ring taps, so a
* routed row keeps NWell and substrate tied in every gap. ebret schematic.
* Ring taps: A and P are the drawn rings' area and perimeter (1 site(s); solid: the sides meet).
.SUBCKT FILL_X1 VDD VSS
*.PININFO VDD:B VSS:B
R1 VSS sub! ptap1 A=0.69795p P=5.710u
R2 VDD well ntap1 A=0.81675p P=6.590u
.ENDS
