# the NMOS exactly as wide as its band: builds
cell INV_T
schematic INV_T_widest.cdl
nmos MN
pmos MP
pin A input m1 track 7 sites 0-1
pin Y output m2 site 2 tracks 3-11
