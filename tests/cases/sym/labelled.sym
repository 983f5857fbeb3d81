# CE2_X1 with its stack nodes labelled: labels make them contacted and put Metal1 text on them (F1)
cell CE2_X1
schematic ../../../cells/CE2_X1.cdl
nmos MN1 MN2
pmos MP1 MP2
pin A input m1 track 7 sites 0-1
pin B input m2 site 2 tracks 2-12
pin Y tristate m2 site 3 tracks 2-12
label NN
label NP
