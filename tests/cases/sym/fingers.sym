# poly: A (two fingers a row: the gates of each row join on GatPoly)
cell INV2F_T
schematic INV2F_T.cdl
nmos MN1 MN2
pmos MP1 MP2
pin A input m1 track 7 sites 0-1
pin Y output m2 site 3 tracks 2-12
