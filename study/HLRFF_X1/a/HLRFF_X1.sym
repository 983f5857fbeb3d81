# ------------------------------------------------------------------------------------------------
# HLRFF_X1.sym: sticks of the hardened flip-flop
# ------------------------------------------------------------------------------------------------
cell HLRFF_X1
schematic HLRFF_X1.cdl

# master TGs and C-elements, the CLK-to-Q devices, slave C-elements, keeper, slave TGs
nmos MNT1 | MNT2 | MNT5 | MNT3 | MNT4 | MN1B MN1A MN2A MN2B | MNC1 MN3A MN3B MN3C | MNT6 | MNT7 | MNT10 | MNT8 | MNT9 | MN4B MN4A MN5A MN5B | MNC2 MN6A MN6B MN6C | MNK3 MNK2 MNK1
pmos MPT1 | MPT2 | MPT5 | MPT3 | MPT4 | MP1B MP1A MP2A MP2B | MPC1 MP3A MP3B MP3C | MPT6 | MPT7 | MPT10 | MPT8 | MPT9 | MP4B MP4A MP5A MP5B | MPC2 MP6A MP6B MP6C | MPK3 MPK2 MPK1

pin D input m2 site 1 tracks 6-8
pin CLK input m2 site 30 tracks 6-8
pin Q output m2 site 24 tracks 6-8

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
label QB
label QK
label CKN
label CKP
