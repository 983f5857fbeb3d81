# expect: device_not_in_schematic.sym:4: device MN9 is not in the schematic
cell INV_T
schematic INV_T.cdl
nmos MN MN9
pmos MP
pin A input m1 track 7 sites 0-1
pin Y output m2 site 2 tracks 3-11
