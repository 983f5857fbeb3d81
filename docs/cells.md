# Cells

Size of each cell against the kit's nearest cell. ebret figures: signoff's `CELL.area_um2` from
`make check` (signoff run signoff/ebret.toml) on the commit that adds this table; kit figures: the
kit's LEF (sg13g2_stdcell.lef, SIZE). Height 6.30 um (15 tracks) against the kit's 3.78 um.

| cell | sites | size (um) | area (um2) | kit cell | kit area (um2) | ratio |
|---|---|---|---|---|---|---|
| INV_X1 | 4 | 1.92 x 6.30 | 12.096 | sg13g2_inv_1 | 5.443 | 2.22 |
| CE2_X1 | 5 | 2.40 x 6.30 | 15.120 | sg13g2_nand2_1 (four devices) | 7.258 | 2.08 |
| CECG2_X1 | 6 | 2.88 x 6.30 | 18.144 | sg13g2_einvn_2 (nearest three-state) | 16.330 | 1.11 |
| FILL_X1 | 1 | 0.48 x 6.30 | 3.024 | sg13g2_fill_1 | 1.814 | 1.67 |
| FILL_X2 | 2 | 0.96 x 6.30 | 6.048 | sg13g2_fill_2 | 3.629 | 1.67 |
| FILL_X4 | 4 | 1.92 x 6.30 | 12.096 | sg13g2_fill_4 | 7.258 | 1.67 |

Where the area goes: the 15-track height (1.67 x the kit's), the two closed tap rings each cell
carries (about 0.5 um of width), and one GatPoly pad per gate in a pad row beside each device row,
because gates do not cross the rings. The kit has no C-element; its cells here are the nearest in
device count (nand2_1) and in kind (einvn_2, a three-state inverter of twice the drive).
Delay and power against the kit come with the Liberty (`plan:tool:ebret-char`).
