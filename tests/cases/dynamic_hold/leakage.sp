HLRFF_X1 leakage of N1 in clock-high hold
* ------------------------------------------------------------------------------------------------
* leakage.sp: current N1 leaks towards DA in clock-high hold
* ------------------------------------------------------------------------------------------------
* CLK is high, so the master's TGs are off, and D and DA are low, opposite to the stored 1.
* Sources hold N1..N4 at the middle of N1's swing, and i(vn1) is the current they feed into N1,
* which is the current N1 leaks. The test sets the header, the netlist and the held voltage.
.include HEADER
.include NETLIST
.param held = 0
.option abstol=1e-15

* supplies and stimulus
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vclk clk 0 {vdd}
Vd   d 0 0

* flip-flop with its master nodes held
Xdut clk d q vdd vss HLRFF_X1
Vn1  xdut.n1 0 {held}
Vn2  xdut.n2 0 {held}
Vn3  xdut.n3 0 {held}
Vn4  xdut.n4 0 {held}

.control
op
print i(vn1)
quit
.endc
.end
