# expect: missing_schematic.sym:3: no_such_file.cdl: cannot read the schematic
cell INV_T
schematic no_such_file.cdl
nmos MN
pmos MP
pin A input m1 track 7 sites 0-1
pin Y output m2 site 2 tracks 3-11
