HLRFF_X1 hiz_hold: the keeper alone holds Q in slave hold, both stored values
* ------------------------------------------------------------------------------------------------
* hiz_hold.sp: slave hold with CE6 off, keeper only
* ------------------------------------------------------------------------------------------------

* The hold is at least three times the time that a keeperless Q storing 0 takes to drift past
* mid-supply at ff, 1.32 V and 125 C. Storing 1, such a Q settles above mid-supply.
* scripts/keeper_drift.py measures both drifts and reads this line.
.param hold_ns     = 1200

* Q must be back within 10% of its rail this long after the disturbance, two and a half times
* the slowest return found (0.80 ns at slow, 125 C, stored 1).
.param back_ns     = 2

* The disturbance is one half of 12.79 fC. The keeper loop's least critical charge on Q with N11
* and N12 forced lies between 12.74 and 12.79 fC, at slow and 125 C with a stored 1. It is the
* least over typ, slow and fast at -40, 25 and 125 C and both stored values, each found with the
* functions of scripts/keeper_charge.py on this deck with the hold cut to 20 ns, by one run at
* seu_qmax_fc and 12 halvings from there to 0. make check runs that script at slow and 125 C.
.param q_hit_fc    = 6.4

* Timeline, in ns. Through the drivers CKN and CKP are within 2% of their rails by 2.6 ns, and
* D and M by 3.9 ns, at the latest of the nine points (slow, 125 C). So D flips after the clock
* has settled, and the forcing comes after D and M have.
.param clk_rise_ns = 1
.param clk_fall_ns = 2
.param d_flip_ns   = 3
.param force_ns    = 4.5
.param edge_ns     = 0.1
.param held_ns     = {force_ns + edge_ns}
.param hit_ns      = {held_ns + hold_ns}
.param end_ns      = {hit_ns + 2 * back_ns}

* window edges for the measures
.csparam forced = {force_ns * 1n}
.csparam hit    = {hit_ns * 1n}
.csparam back   = {(hit_ns + back_ns) * 1n}
.csparam stop   = {end_ns * 1n}

* supplies
Vdd  vdd 0 {vdd}
Vss  vss 0 0

* Stimulus. Each ideal source drives an INV_X1 and carries the inverse of its pin, because an
* ideal source on a pin absorbs a strike on any net that an on TG ties to it. The pins' edges
* come an inverter delay after the times above. D flips after CLK falls, so that the slave's fast
* TG leaks against the keeper.
Vclk_in clk_in 0 PWL(0 {vdd} {clk_rise_ns * 1n} {vdd} {(clk_rise_ns + edge_ns) * 1n} 0
+ {clk_fall_ns * 1n} 0 {(clk_fall_ns + edge_ns) * 1n} {vdd})
Vd1_in  d1_in  0 PWL(0 0 {d_flip_ns * 1n} 0 {(d_flip_ns + edge_ns) * 1n} {vdd})
Vd0_in  d0_in  0 PWL(0 {vdd} {d_flip_ns * 1n} {vdd} {(d_flip_ns + edge_ns) * 1n} 0)

* drivers, one for each pin of each flip-flop
Xclk_one  clk_in clk1 vdd vss INV_X1
Xd_one    d1_in  d1   vdd vss INV_X1
Xclk_zero clk_in clk0 vdd vss INV_X1
Xd_zero   d0_in  d0   vdd vss INV_X1

* Flip-flops under test. Q carries no load, so that its own capacitance alone stands against
* leakage and the disturbance.
Xone  clk1 d1 q1 vdd vss HLRFF_X1
Xzero clk0 d0 q0 vdd vss HLRFF_X1

* Forcing. Each source starts at its net's held value and is switched onto it at force_ns. N11
* keeps its value and N12 moves to the other rail, because N11 couples 2 fF onto Q and N12 hardly
* any. Both stay forced to the end of the run, so that every check comes before their release.
.model force sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vforce   force   0 PWL(0 0 {force_ns * 1n} 0 {(force_ns + 0.01) * 1n} 1)
Vn11one  f11one  0 0
Vn12one  f12one  0 PWL(0 0 {force_ns * 1n} 0 {(force_ns + edge_ns) * 1n} {vdd})
Vn11zero f11zero 0 {vdd}
Vn12zero f12zero 0 PWL(0 {vdd} {force_ns * 1n} {vdd} {(force_ns + edge_ns) * 1n} 0)
S11one   xone.n11  f11one  force 0 force
S12one   xone.n12  f12one  force 0 force
S11zero  xzero.n11 f11zero force 0 force
S12zero  xzero.n12 f12zero force 0 force

* disturbance, I(t) = I0 (exp(-t/tf) - exp(-t/tr)) and I0 = Q / (tf - tr)
* CE6 drives the port Q, whose nodes are q1 and q0. ngspice silently makes a new node of xone.q.
.param i0 = {q_hit_fc * 1e-15 / ((seu_tf_ps - seu_tr_ps) * 1e-12)}
Ione  q1 0 EXP(0 {i0} {hit_ns * 1n} {seu_tr_ps * 1p} {hit_ns * 1n} {seu_tf_ps * 1p})
Izero 0 q0 EXP(0 {i0} {hit_ns * 1n} {seu_tr_ps * 1p} {hit_ns * 1n} {seu_tf_ps * 1p})

* Step control. The edges of this source, every 10 ps for 2 ns from the disturbance, are
* breakpoints that keep ngspice's step short through the pulse. At a 0.1 ns step alone the swing
* of Q came out up to 17% small.
Vtick tick 0 PULSE(0 1m {hit_ns * 1n} 1p 1p 4p 10p 200)
Rtick tick 0 1k

.tran 0.1n {end_ns * 1n}
.control
run
let top = v(vdd)[0]

* held from forcing to the disturbance
meas tran q1_hold_min min v(q1) from=$&forced to=$&hit
meas tran q0_hold_max max v(q0) from=$&forced to=$&hit

* swing under the disturbance
meas tran q1_dip min v(q1) from=$&hit to=$&back
meas tran q0_peak max v(q0) from=$&hit to=$&back

* back after the disturbance
meas tran q1_back_min min v(q1) from=$&back to=$&stop
meas tran q0_back_max max v(q0) from=$&back to=$&stop

* A 1 stays above 90% of the supply and a 0 below 10%. A swing past its own rail counts as held.
let q_held = (q1_hold_min gt 0.9 * top) and (q0_hold_max lt 0.1 * top) and (q1_back_min gt 0.9 * top) and (q0_back_max lt 0.1 * top)
print q_held
print q1_hold_min q0_hold_max q1_dip q0_peak q1_back_min q0_back_max
.endc
.end
