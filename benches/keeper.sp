HLRFF_X1 keeper: CE6 restores Q against the keeper after a strike in slave hold
* ------------------------------------------------------------------------------------------------
* keeper.sp: a strike on Q in slave hold, both stored values
* ------------------------------------------------------------------------------------------------
* One flip-flop stores 1 and one stores 0. CLK rises at 1 ns and falls at 2 ns, so that from
* 2 ns the slave holds with CE6 and the keeper driving Q and D equal to the stored value. At
* 3 ns each Q takes seu_qmax_fc of the corner's double-exponential pulse, discharging a 1 and
* charging a 0. q_back is 1 when both Q are within 10% of their rail at 5.9 ns, before CLK
* rises again at 6 ns.

* supplies and stimulus
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vclk clk 0 PWL(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 6n 0 6.1n {vdd})
Vd1  d1 0 {vdd}
Vd0  d0 0 0

* flip-flops under test, each with the kit flip-flop's Liberty load
Xone  clk d1 q1 vdd vss HLRFF_X1
Xzero clk d0 q0 vdd vss HLRFF_X1
C1 q1 0 23f
C0 q0 0 23f

* strikes: I(t) = I0 (exp(-t/tf) - exp(-t/tr)), I0 = Q / (tf - tr)
.param i0 = {seu_qmax_fc * 1e-15 / ((seu_tf_ps - seu_tr_ps) * 1e-12)}
Ione  q1 0 EXP(0 {i0} 3n {seu_tr_ps * 1p} 3n {seu_tf_ps * 1p})
Izero 0 q0 EXP(0 {i0} 3n {seu_tr_ps * 1p} 3n {seu_tf_ps * 1p})

.tran 2p 6n
.control
run
meas tran q1_end find v(q1) at=5.9n
meas tran q0_end find v(q0) at=5.9n
meas tran q1_least min v(q1) from=3n to=5.9n
meas tran q0_most max v(q0) from=3n to=5.9n
let top = v(vdd)[0]
let q_back = (q1_end gt 0.9 * top) and (q0_end lt 0.1 * top)
print q_back
print q1_least q0_most
.endc
.end
