HLRFF_X1 keeper: CE6 restores Q against the keeper after a strike in slave hold
* ------------------------------------------------------------------------------------------------
* keeper.sp: a strike on Q in slave hold, both stored values
* ------------------------------------------------------------------------------------------------

* supplies
Vdd  vdd 0 {vdd}
Vss  vss 0 0

* Stimulus. Each ideal source drives an INV_X1 and carries the inverse of its pin, because an
* ideal source on a pin absorbs a strike on any net that an on TG ties to it. CLK rises at 1 ns
* and falls at 2 ns, an inverter delay later at the pins, and rises again at 6 ns. From 2 ns the
* slave holds with CE6 and the keeper driving Q, and D equals the stored value.
Vclk_in clk_in 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
Vd1_in  d1_in  0 0
Vd0_in  d0_in  0 {vdd}

* drivers, one for each pin of each flip-flop
Xclk_one  clk_in clk1 vdd vss INV_X1
Xd_one    d1_in  d1   vdd vss INV_X1
Xclk_zero clk_in clk0 vdd vss INV_X1
Xd_zero   d0_in  d0   vdd vss INV_X1

* flip-flops under test, each with the kit flip-flop's Liberty load
Xone  clk1 d1 q1 vdd vss HLRFF_X1
Xzero clk0 d0 q0 vdd vss HLRFF_X1
C1 q1 0 23f
C0 q0 0 23f

* Strikes, I(t) = I0 (exp(-t/tf) - exp(-t/tr)) and I0 = Q / (tf - tr). At 3 ns each Q takes
* seu_qmax_fc, discharging a 1 and charging a 0.
* CE6 drives the port Q, whose nodes are q1 and q0. ngspice silently makes a new node of xone.q.
.param i0 = {seu_qmax_fc * 1e-15 / ((seu_tf_ps - seu_tr_ps) * 1e-12)}
Ione  q1 0 EXP(0 {i0} 3n {seu_tr_ps * 1p} 3n {seu_tf_ps * 1p})
Izero 0 q0 EXP(0 {i0} 3n {seu_tr_ps * 1p} 3n {seu_tf_ps * 1p})

.tran 2p 6n
.control
run

* Q at the end of the hold
meas tran q1_end find v(q1) at=5.9n
meas tran q0_end find v(q0) at=5.9n

* swing from the strike on
meas tran q1_least min v(q1) from=3n to=5.9n
meas tran q0_most max v(q0) from=3n to=5.9n

* Both Q must be within 10% of their rail at 5.9 ns, before CLK rises again.
let top = v(vdd)[0]
let q_back = (q1_end gt 0.9 * top) and (q0_end lt 0.1 * top)
print q_back
print q1_least q0_most
.endc
.end
