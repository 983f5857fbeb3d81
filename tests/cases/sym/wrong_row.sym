# expect: wrong_row.sym:4: MP is sg13_lv_pmos, not for the nmos row
cell INV_T
schematic INV_T.cdl
nmos MP
pmos MN
pin A input m1 track 7 sites 0-1
pin Y output m2 site 2 tracks 3-11
