HLRFF_X1 leakage of QS in slave hold with CE6 off
* ------------------------------------------------------------------------------------------------
* leakage.sp: current that QS leaks towards M in slave hold
* ------------------------------------------------------------------------------------------------
* CLK is low and D high, opposite to the stored 0, so that M is high. N11 and N12 are held apart
* as the hiz_hold bench holds them for a stored 0, so that CE6 is off. A source holds the storage
* net QS, and i(vqs) is the current that the cell feeds into it. The test sets the header, the
* netlist and the held voltage.
.include HEADER
.include NETLIST
.param held = 0
.option abstol=1e-15

* supplies and stimulus
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vclk clk 0 0
Vd   d 0 {vdd}

* flip-flop with QS, N11 and N12 held
Xdut clk d q vdd vss HLRFF_X1
Vqs  xdut.qs 0 {held}
Vn11 xdut.n11 0 {vdd}
Vn12 xdut.n12 0 0

.control
op
print i(vqs)
quit
.endc
.end
