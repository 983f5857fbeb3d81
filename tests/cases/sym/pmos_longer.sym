# width: 2.88 (the PMOS row, broken in two, is the longer: 6 sites; the NMOS needs 5)
cell NOR2_T
schematic NOR2_T.cdl
nmos MN1 MN2
pmos MP1 | MP2
pin A input m1 track 7 sites 0-1
pin B input m2 site 3 tracks 2-12
pin Y output m2 site 4 tracks 2-12
