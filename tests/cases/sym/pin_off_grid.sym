# expect: pin_off_grid.sym:6: track 7.5 is off the track grid
cell INV_T
schematic INV_T.cdl
nmos MN
pmos MP
pin A input m1 track 7.5 sites 0-1
pin Y output m2 site 2 tracks 3-11
