HLRFF_X1 hiz_hold: the keeper alone holds QS in slave hold, both stored values
* ------------------------------------------------------------------------------------------------
* hiz_hold.sp: slave hold with CE6 off, keeper only
* ------------------------------------------------------------------------------------------------

* The hold is at least three times the time that a keeperless QS storing 0 takes to drift past
* mid-supply at ff, 1.32 V and 125 C, 593.9 ns. Storing 1, such a QS settles above mid-supply
* and leaves the 10% band after 198.1 ns. scripts/keeper_drift.py measures both drifts and reads
* this line. Both figures are from make build/keeper_drift/report.txt on the current extraction.
.param hold_ns     = 2000

* QS and the port Q must be back within 10% of their rail this long after the disturbance, two
* and a half times the slowest return found, 0.796 ns of QS at slow, 125 C, stored 1, by
* scripts/keeper_charge.py --sweep on the study's variant b2. The port Q never left its band at
* any of the nine points there. The sweep was not run again on the committed cell, whose nine
* points signoff's hiz_hold row judges against this constant in make check.
.param back_ns     = 2

* The disturbance is one half of 17.92 fC. The keeper loop's least critical charge on QS with N11
* and N12 forced lies between 17.87 and 17.92 fC at slow and 125 C with a stored 1, from make
* build/keeper_charge/report.txt on the committed cell, by one run at seu_qmax_fc and 12 halvings
* from there to 0 on this deck with the hold cut to 20 ns.
* scripts/keeper_charge.py --sweep, which finds the least over typ, slow and fast at -40, 25 and
* 125 C and both stored values, last ran on the study's variant b2 and found it at slow, 125 C
* with a stored 1. It was not run again on the committed cell.
.param q_hit_fc    = 8.96

* Timeline, in ns. Through the drivers CKN and CKP were within 2% of their rails by 2.585 ns,
* and D and M by 3.563 ns, at the latest of the nine points (slow, 125 C), in the same sweep on
* variant b2. So D flips after the clock has settled, and the forcing comes after D and M have.
* D's flip couples more than 2% onto CKN for a while, so the sweep judges the clocks up to the
* flip.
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
Vd1_in  d1_in  0 PWL(0 {vdd} {d_flip_ns * 1n} {vdd} {(d_flip_ns + edge_ns) * 1n} 0)
Vd0_in  d0_in  0 PWL(0 0 {d_flip_ns * 1n} 0 {(d_flip_ns + edge_ns) * 1n} {vdd})

* drivers, one for each pin of each flip-flop
Xclk_one  clk_in clk1 vdd vss INV_X1
Xd_one    d1_in  d1   vdd vss INV_X1
Xclk_zero clk_in clk0 vdd vss INV_X1
Xd_zero   d0_in  d0   vdd vss INV_X1

* Flip-flops under test. The latches store the complement of D, so Xone, which takes D low,
* holds QS at 1 and its port Q at 0, and Xzero the other way. The port Q carries no load, which QS
* behind the output stage would not feel anyway.
Xone  clk1 d1 q1 vdd vss HLRFF_X1
Xzero clk0 d0 q0 vdd vss HLRFF_X1

* Start state, CLK low with the slave holding what the open master holds. The slave's N7..N10
* float behind off TGs in the operating point, and without a start ngspice found none for the
* keeperless cell of the fault keeper_tg_removed at slow and -40 C, even by its transient
* fallback. A nodeset only starts the iteration and is then released, so the operating point is
* still the circuit's. ngspice only warns of a name the cell lacks, and
* test_the_hold_benches_name_only_inner_nets_of_the_extraction holds each to the extraction.
.nodeset v(xone.ckn)={vdd}   v(xone.ckp)=0       v(xone.ckn2)={vdd}  v(xone.ckp2)=0
+        v(xone.dn)={vdd}    v(xone.dp)=0        v(xone.da)={vdd}    v(xone.db)={vdd}    v(xone.dc)={vdd}
+        v(xone.n1)={vdd}    v(xone.n2)={vdd}    v(xone.n3)={vdd}    v(xone.n4)={vdd}    v(xone.m)={vdd}
+        v(xone.n5)=0        v(xone.n6)=0
+        v(xone.n7)={vdd}    v(xone.n8)={vdd}    v(xone.n9)={vdd}    v(xone.n10)={vdd}
+        v(xone.n11)=0       v(xone.n12)=0       v(xone.qs)={vdd}    v(xone.qb)=0        v(xone.qk)={vdd}
.nodeset v(xzero.ckn)={vdd}  v(xzero.ckp)=0      v(xzero.ckn2)={vdd} v(xzero.ckp2)=0
+        v(xzero.dn)=0       v(xzero.dp)={vdd}   v(xzero.da)=0       v(xzero.db)=0       v(xzero.dc)=0
+        v(xzero.n1)=0       v(xzero.n2)=0       v(xzero.n3)=0       v(xzero.n4)=0       v(xzero.m)=0
+        v(xzero.n5)={vdd}   v(xzero.n6)={vdd}
+        v(xzero.n7)=0       v(xzero.n8)=0       v(xzero.n9)=0       v(xzero.n10)=0
+        v(xzero.n11)={vdd}  v(xzero.n12)={vdd}  v(xzero.qs)=0       v(xzero.qb)={vdd}   v(xzero.qk)=0

* Start switches. Revision C's keeperless cell of the fault keeper_tg_removed found no operating
* point at slow and -40 C even from the nodesets, so 1 ohm switches also hold N1..N4 and N7..N10
* of both flip-flops at their start values and open at start_ns, half a nanosecond before CLK
* first rises and rewrites every one of them through the open latches.
.param start_ns    = 0.5
.model start_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vstart   start   0 PWL(0 1 {start_ns * 1n} 1 {(start_ns + 0.01) * 1n} 0)
Vhigh    high    0 {vdd}
Vlow     low     0 0
Sone1    xone.n1   high start 0 start_switch
Sone2    xone.n2   high start 0 start_switch
Sone3    xone.n3   high start 0 start_switch
Sone4    xone.n4   high start 0 start_switch
Sone7    xone.n7   high start 0 start_switch
Sone8    xone.n8   high start 0 start_switch
Sone9    xone.n9   high start 0 start_switch
Sone10   xone.n10  high start 0 start_switch
Szero1   xzero.n1  low  start 0 start_switch
Szero2   xzero.n2  low  start 0 start_switch
Szero3   xzero.n3  low  start 0 start_switch
Szero4   xzero.n4  low  start 0 start_switch
Szero7   xzero.n7  low  start 0 start_switch
Szero8   xzero.n8  low  start 0 start_switch
Szero9   xzero.n9  low  start 0 start_switch
Szero10  xzero.n10 low  start 0 start_switch

* Forcing. Each source starts at its net's held value and is switched onto it at force_ns. N11
* keeps its value and N12 moves to the other rail, because in the extraction N11 couples more
* onto QS than N12 does. Both stay forced to the end of the run, so that every check comes before
* their release.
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

* Disturbance, I(t) = I0 (exp(-t/tf) - exp(-t/tr)) and I0 = Q / (tf - tr), on each storage net
* QS. ngspice silently makes a new node of a name the cell lacks, so each name here is a net of
* the extracted netlist.
.param i0 = {q_hit_fc * 1e-15 / ((seu_tf_ps - seu_tr_ps) * 1e-12)}
Ione  xone.qs 0 EXP(0 {i0} {hit_ns * 1n} {seu_tr_ps * 1p} {hit_ns * 1n} {seu_tf_ps * 1p})
Izero 0 xzero.qs EXP(0 {i0} {hit_ns * 1n} {seu_tr_ps * 1p} {hit_ns * 1n} {seu_tf_ps * 1p})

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
meas tran qs1_hold_min min v(xone.qs) from=$&forced to=$&hit
meas tran qs0_hold_max max v(xzero.qs) from=$&forced to=$&hit
meas tran q1_hold_max max v(q1) from=$&forced to=$&hit
meas tran q0_hold_min min v(q0) from=$&forced to=$&hit

* swing under the disturbance
meas tran qs1_dip min v(xone.qs) from=$&hit to=$&back
meas tran qs0_peak max v(xzero.qs) from=$&hit to=$&back

* back after the disturbance
meas tran qs1_back_min min v(xone.qs) from=$&back to=$&stop
meas tran qs0_back_max max v(xzero.qs) from=$&back to=$&stop
meas tran q1_back_max max v(q1) from=$&back to=$&stop
meas tran q0_back_min min v(q0) from=$&back to=$&stop

* A 1 stays above 90% of the supply and a 0 below 10%, on QS and on the port Q, its complement.
* A swing past its own rail counts as held.
let qs_held = (qs1_hold_min gt 0.9 * top) and (qs0_hold_max lt 0.1 * top) and (qs1_back_min gt 0.9 * top) and (qs0_back_max lt 0.1 * top)
let port_held = (q1_hold_max lt 0.1 * top) and (q0_hold_min gt 0.9 * top) and (q1_back_max lt 0.1 * top) and (q0_back_min gt 0.9 * top)
let q_held = qs_held and port_held
print q_held
print qs1_hold_min qs0_hold_max q1_hold_max q0_hold_min qs1_dip qs0_peak qs1_back_min qs0_back_max q1_back_max q0_back_min
.endc
.end
