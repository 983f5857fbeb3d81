HLRFF_X1 CLK to Q at the kit flip-flop's table point
* ------------------------------------------------------------------------------------------------
* clk_q.sp: CLK to Q, rising and falling, 0.097 ns slew and 23 fF
* ------------------------------------------------------------------------------------------------
* The kit flip-flop gives 0.26 ns at this point of its typical Liberty (input slew
* 0.097 ns between 20% and 80%, so the full ramp is 0.162 ns; load 23 fF). CLK rises at 1 ns
* with D low, which clears Q; D rises at 1.5 ns and falls at 3.5 ns, and CLK rises at 2 ns (Q
* rises) and at 5 ns (Q falls), each measured from
* CLK's 50% to Q's 50%.

* supplies and stimulus
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vclk clk 0 PWL(0 0 1n 0 1.162n {vdd} 1.5n {vdd} 1.662n 0 2n 0 2.162n {vdd} 3n {vdd} 3.162n 0 5n 0 5.162n {vdd} 6n {vdd})
Vd   d 0 PWL(0 0 1.5n 0 1.6n {vdd} 3.5n {vdd} 3.6n 0)

Xdut clk d q vdd vss HLRFF_X1
Cload q 0 23f

.tran 1p 6.5n
.control
run
let half = v(vdd)[0] / 2
meas tran clk_q_rise_s trig v(clk) val=half rise=2 targ v(q) val=half rise=1
meas tran clk_q_fall_s trig v(clk) val=half rise=3 targ v(q) val=half fall=1 td=4n
let clk_q_rise_ns = clk_q_rise_s * 1e9
let clk_q_fall_ns = clk_q_fall_s * 1e9
let clk_q_ns = max(clk_q_rise_ns, clk_q_fall_ns)
print clk_q_rise_ns clk_q_fall_ns clk_q_ns
.endc
.end
