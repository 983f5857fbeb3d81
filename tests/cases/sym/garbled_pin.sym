# expect: garbled_pin.sym:6: is garbled
cell INV_T
schematic INV_T.cdl
nmos MN
pmos MP
pin A input m1 track 7
pin Y output m2 site 2 tracks 3-11
