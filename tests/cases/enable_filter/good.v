// ------------------------------------------------------------------------------------------------
// good.v: routed-style netlist of two inverters behind CE2_X1
// ------------------------------------------------------------------------------------------------
// As OpenROAD writes a routed netlist, with a filler, a bus and an escaped instance name.
module tiny (EN_A,
    EN_B,
    Q);
 input EN_A;
 input EN_B;
 output [1:0] Q;

 wire SHIFT_N;

 FILL_X1 FILLER_0_0 ();
 CE2_X1 enable_join (.A(EN_A),
    .B(EN_B),
    .Y(SHIFT_N));
 INV_X1 enable_inverter (.A(SHIFT_N),
    .Y(Q[0]));
 INV_X1 \q_inverter[1]  (.A(Q[0]),
    .Y(Q[1]));
endmodule
