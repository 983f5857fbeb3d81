INV_X1's two devices alone with A low, apart from ebret char
* The NMOS is off with the supply across it. The PMOS is on, its gate at 0 V under the whole
* supply, so its gate current flows too. Both drains sit on the supply, which feeds all current.
.include header.spice

xn drain 0 0 0 sg13_lv_nmos w=0.74u l=0.13u
xp drain 0 drain drain sg13_lv_pmos w=1.12u l=0.13u
vdrain drain 0 {vdd}

.control
op
print i(vdrain)
.endc
.end
