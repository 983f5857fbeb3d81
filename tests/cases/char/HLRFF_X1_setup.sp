HLRFF_X1 setup of a rising D against the rising CLK, apart from ebret char
* D rises so that its 50% point lies `setup` before CLK's; both ramps take 290 ps from 0 to 100%
* (174 ps from 20% to 80%). A first clock pulse loads Q with 0. q_end is Q 2.5 ns after CLK.
.param setup = 0
.param full  = 290p
.param clock = 3n
.include header.spice
.include HLRFF_X1.spice

xdut clk d q vdd vss HLRFF_X1
vvdd vdd 0 {vdd}
vvss vss 0 0
cq   q   0 1f

* clock: the loading pulse, then the measured edge
vclk clk 0 pwl(0 0 0.2n 0 0.23n {vdd} 0.9n {vdd} 0.93n 0 {clock-full/2} 0 {clock+full/2} {vdd})

* data: low, then the measured edge
vd d 0 pwl(0 0 {clock-setup-full/2} 0 {clock-setup+full/2} {vdd})

.option noinit klu method=gear reltol=1e-4
.tran 5p 5.6n 0 20p
.meas tran q_end find v(q) at=5.5n
.end
