// ------------------------------------------------------------------------------------------------
// unknown_cell.v: good.v with an instance of a cell the library lacks
// ------------------------------------------------------------------------------------------------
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
 BUF_X2 enable_buffer (.A(SHIFT_N),
    .Y(Q[0]));
 INV_X1 \q_inverter[1]  (.A(Q[0]),
    .Y(Q[1]));
endmodule
