# the good inverter every bad case above departs from
cell INV_T
schematic INV_T.cdl
nmos MN
pmos MP
pin A input m1 track 7 sites 0-1
pin Y output m2 site 2 tracks 3-11
