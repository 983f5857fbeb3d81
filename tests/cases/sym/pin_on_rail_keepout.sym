# expect: pin_on_rail_keepout.sym:6: track 1 is off the pin tracks
cell INV_T
schematic INV_T.cdl
nmos MN
pmos MP
pin A input m1 track 1 sites 0-1
pin Y output m2 site 2 tracks 3-11
