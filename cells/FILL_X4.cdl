* FILL_X4: filler, 4 site(s). Continues the rails, NWell and pSD; has its own ring taps, so a
* routed row keeps NWell and substrate tied in every gap. ebret schematic.
* Ring taps: A and P are the drawn rings' area and perimeter (4 site(s)).
.SUBCKT FILL_X4 VDD VSS
*.PININFO VDD:B VSS:B
R1 VSS sub! ptap1 A=1.5381p P=15.560u
R2 VDD well ntap1 A=1.5420p P=17.440u
.ENDS
