# expect: unknown_layer.sym:6: unknown layer 'm7'
cell INV_T
schematic INV_T.cdl
nmos MN
pmos MP
pin A input m7 track 7 sites 0-1
pin Y output m2 site 2 tracks 3-11
