# CECG2_X1 sticks: three-high stacks, data next to the rails, clock next to Y; CK and CKN leave
# along their pad rows to one Metal2 column at the right edge.
cell CECG2_X1
schematic CECG2_X1.cdl
nmos MN1 MN2 MN3
pmos MP1 MP2 MP3
pin A input m1 track 7 sites 0-1
pin B input m2 site 2 tracks 2-12
pin CK input m2 site 5 tracks 2-6
pin CKN input m2 site 5 tracks 8-12
pin Y tristate m2 site 4 tracks 2-12
