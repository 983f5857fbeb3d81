# expect: pin_outside_cell.sym:7: site 4 is outside the cell's 4 sites
cell INV_T
schematic INV_T.cdl
nmos MN
pmos MP
pin A input m1 track 7 sites 0-1
pin Y output m2 site 4 tracks 3-11
