HLRFF_X1 hand check: one strike on CKN in slave hold, Q stored 1, D opposite
* ------------------------------------------------------------------------------------------------
* hand_strike.sp: a strike on CKN written out by hand
* ------------------------------------------------------------------------------------------------
* The test replaces HEADER, NETLIST and DRIVER with the corner's models, the extracted cell and
* the extracted INV_X1, MAX_STEP with the harness's largest step, and charge_fc with the charge
* to try. The sources drive CLK and D through INV_X1, so each is written inverted. CLK rises at
* 0.5 ns with D high and falls at 3 ns, D falls at 0.8 ns, and at 4 ns CKN, which sits at the
* supply while CLK is low, is pulled down by the charge. Revision C's slave takes its NMOS gates
* from the pin, so CKN, on the slave's PMOS gates, is the clock net that opens it in slave hold.
* Q must still be 1 at 5.95 ns.

.include HEADER
.include NETLIST
.include DRIVER
.param charge_fc = 0
.param peak = {charge_fc * 1e-15 / 95e-12}

* supplies and stimulus
Vdd      vdd 0 1.2
Vss      vss 0 0
Vclk     clk_in 0 PWL(0 1.2 0.5n 1.2 0.55n 0 3n 0 3.05n 1.2)
Xclk_inv clk_in clk vdd vss INV_X1
Vd       d_in 0 PWL(0 0 0.8n 0 0.85n 1.2)
Xd_inv   d_in d vdd vss INV_X1

* flip-flop and its load
Xdut  clk d q vdd vss HLRFF_X1
Cload q 0 5f

* charge out of CKN: 5 ps rise, 100 ps fall
Istrike xdut.ckn 0 EXP(0 {peak} 4n 5p 4n 100p)

.tran 50p 6n 0 MAX_STEP
.control
run
meas tran q_end find v(q) at=5.95n
print q_end
.endc
.end
