* FILL_X2: filler, 2 site(s). Continues the rails, NWell and pSD; has its own ring taps, so a
* routed row keeps NWell and substrate tied in every gap. ebret schematic.
* Ring taps: A and P are the drawn rings' area and perimeter (2 site(s)).
.SUBCKT FILL_X2 VDD VSS
*.PININFO VDD:B VSS:B
R1 VSS sub! ptap1 A=1.1061p P=11.720u
R2 VDD well ntap1 A=1.1100p P=13.600u
.ENDS
