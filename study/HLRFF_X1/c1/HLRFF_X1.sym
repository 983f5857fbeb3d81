# ------------------------------------------------------------------------------------------------
# HLRFF_X1.sym: sticks of the hardened flip-flop
# ------------------------------------------------------------------------------------------------
cell HLRFF_X1
schematic HLRFF_X1.cdl
sites 75

# input stage, master TGs and C-elements, clock chain, CE3, slave TGs with the CLK inverter, slave C-elements, CE6, keeper, output
nmos MNIA | MNI0 | MNI1 | MNIC1 MNIC2 MNT5 | MNT1 | MNT2 | MNIB | MNT3 | MNT4 | MN1B MN1A MN2A MN2B | MNC4 | MNC3 | MNC2 | MN3A1 MN3B1 MN3C1 MN3C2 MN3B2 MN3A2 | MNT10 | MNT6 | MNT7 | MNC1 | MNT8 | MNT9 | MN4B MN4A MN5A MN5B | MN6A MN6B MN6C | MNK3 MNK2 MNK1 | MNO1 MNO2
pmos MPIA | MPI0 | MPI1 | MPIC1 MPIC2 MPT5 | MPT1 | MPT2 | MPIB | MPT3 | MPT4 | MP1B MP1A MP2A MP2B | MPC4 | MPC3 | MPC2 | MP3A1 MP3B1 MP3C1 MP3C2 MP3B2 MP3A2 | MPT10 | MPT6 | MPT7 | MPC1 | MPT8 | MPT9 | MP4B MP4A MP5A MP5B | MP6A MP6B MP6C | MPK3 MPK2 MPK1 | MPO1 MPO2

pin D input m2 site 4 tracks 6-8
pin CLK input m2 site 43 tracks 6-8
pin Q output m2 site 73 tracks 6-8

label N1
label N2
label N3
label N4
label N5
label N6
label M
label N7
label N8
label N9
label N10
label N11
label N12
label QS
label QB
label QK
label CKN
label CKP
label CKN2
label CKP2
label DN
label DA
label DB
label DC
label DP
