# expect: INV_T_tap.cdl:5: R1: the drawn ptap1 ring has A=1.53810p
cell INV_T
schematic INV_T_tap.cdl
nmos MN
pmos MP
pin A input m1 track 7 sites 0-1
pin Y output m2 site 2 tracks 3-11
