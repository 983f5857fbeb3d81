# INV_X1 sticks: one NMOS under one PMOS; A enters between the pad rows, Y leaves on Metal2.
cell INV_X1
schematic INV_X1.cdl
sites 4
nmos MN
pmos MP
pin A input m1 track 7 sites 0-1
pin Y output m2 site 2 tracks 3-11
