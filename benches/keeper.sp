HLRFF_X1 keeper: CE6 restores QS against the keeper after a strike in slave hold
* ------------------------------------------------------------------------------------------------
* keeper.sp: a strike on QS in slave hold, both stored values
* ------------------------------------------------------------------------------------------------

* supplies
Vdd  vdd 0 {vdd}
Vss  vss 0 0

* Stimulus. Each ideal source drives an INV_X1 and carries the inverse of its pin, because an
* ideal source on a pin absorbs a strike on any net that an on TG ties to it. CLK rises at 1 ns
* and falls at 2 ns, an inverter delay later at the pins, and rises again at 6 ns. From 2 ns the
* slave holds with CE6 and the keeper driving QS. The latches store the complement of D, so
* Xone, which takes D low, holds QS at 1 and its port Q at 0, and D stays at the value it took.
Vclk_in clk_in 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
Vd1_in  d1_in  0 {vdd}
Vd0_in  d0_in  0 0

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

* Strikes, I(t) = I0 (exp(-t/tf) - exp(-t/tr)) and I0 = Q / (tf - tr). At 3 ns each storage net
* QS takes seu_qmax_fc, discharging a 1 and charging a 0. CE6 drives QS, and the port Q is an
* inverter's output. ngspice silently makes a new node of a name the cell lacks, so each name here
* is a net of the extracted netlist.
.param i0 = {seu_qmax_fc * 1e-15 / ((seu_tf_ps - seu_tr_ps) * 1e-12)}
Ione  xone.qs 0 EXP(0 {i0} 3n {seu_tr_ps * 1p} 3n {seu_tf_ps * 1p})
Izero 0 xzero.qs EXP(0 {i0} 3n {seu_tr_ps * 1p} 3n {seu_tf_ps * 1p})

.tran 2p 6n
.control
run

* QS and Q at the end of the hold
meas tran qs1_end find v(xone.qs) at=5.9n
meas tran qs0_end find v(xzero.qs) at=5.9n
meas tran q1_end find v(q1) at=5.9n
meas tran q0_end find v(q0) at=5.9n

* swing from the strike on
meas tran qs1_least min v(xone.qs) from=3n to=5.9n
meas tran qs0_most max v(xzero.qs) from=3n to=5.9n

* Both QS and both ports Q, their complements, must be within 10% of their rail at 5.9 ns,
* before CLK rises again.
let top = v(vdd)[0]
let qs_back = (qs1_end gt 0.9 * top) and (qs0_end lt 0.1 * top)
let port_back = (q1_end lt 0.1 * top) and (q0_end gt 0.9 * top)
let q_back = qs_back and port_back
print q_back
print qs1_least qs0_most qs1_end qs0_end q1_end q0_end
.endc
.end
