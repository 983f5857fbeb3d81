# expect: INV_T_bulk.cdl:4: MP: bulk VDD is not its ring's net well
cell INV_T
schematic INV_T_bulk.cdl
nmos MN
pmos MP
pin A input m1 track 7 sites 0-1
pin Y output m2 site 2 tracks 3-11
