# expect: too_few_sites.sym:4: sites 3: the devices need 4
cell INV_T
schematic INV_T.cdl
sites 3
nmos MN
pmos MP
pin A input m1 track 7 sites 0-1
pin Y output m2 site 2 tracks 3-11
