# expect: net_not_in_schematic.sym:7: pin Z is not a port of the schematic
cell INV_T
schematic INV_T.cdl
nmos MN
pmos MP
pin A input m1 track 7 sites 0-1
pin Z output m2 site 2 tracks 3-11
