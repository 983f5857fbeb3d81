# expect: INV_T.cdl:4: schematic device MP is in no row of the sticks
cell INV_T
schematic INV_T.cdl
nmos MN
pin A input m1 track 7 sites 0-1
pin Y output m2 site 2 tracks 3-11
