# expect: INV_T_wide.cdl:3: MN: W=1370n is wider than the row allows
cell INV_T
schematic INV_T_wide.cdl
nmos MN
pmos MP
pin A input m1 track 7 sites 0-1
pin Y output m2 site 2 tracks 3-11
