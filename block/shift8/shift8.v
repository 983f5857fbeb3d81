// ------------------------------------------------------------------------------------------------
// shift8.v: eight-stage HLRFF_X1 shift register with hold enable
// ------------------------------------------------------------------------------------------------
// The netlist is written by hand, because Yosys's ABC cannot map logic onto a library whose
// only plain gate is INV_X1. The flow adds the fillers.

`timescale 1ns/1ps
`default_nettype none

module shift8 (CLK, EN_A, EN_B, SI, Q);
  input        CLK;
  input        EN_A;
  input        EN_B;
  input        SI;
  output [7:0] Q;

  wire SHIFT, SHIFT_N, SI_N;
  wire QN_0, QN_1, QN_2, QN_3, QN_4, QN_5, QN_6, QN_7;
  wire D_0, D_1, D_2, D_3, D_4, D_5, D_6, D_7;

  // ----------------------------------------------------------------------------------------------
  // Enable
  // ----------------------------------------------------------------------------------------------
  // While the copies disagree, SHIFT_N floats and keeps its last value on its own capacitance.
  // enable copies joined
  CE2_X1 enable_join (
    .A (EN_A),
    .B (EN_B),
    .Y (SHIFT_N)
  );

  // true shift
  INV_X1 enable_inverter (
    .A (SHIFT_N),
    .Y (SHIFT)
  );

  // serial input complement
  INV_X1 si_inverter (
    .A (SI),
    .Y (SI_N)
  );

  // ----------------------------------------------------------------------------------------------
  // Stage 0
  // ----------------------------------------------------------------------------------------------
  // SI while shifting
  CECG2_X1 pass_0 (
    .A   (SI_N),
    .B   (SI_N),
    .CK  (SHIFT),
    .CKN (SHIFT_N),
    .Y   (D_0)
  );

  // Q[0] while holding
  CECG2_X1 hold_0 (
    .A   (QN_0),
    .B   (QN_0),
    .CK  (SHIFT_N),
    .CKN (SHIFT),
    .Y   (D_0)
  );

  // register
  HLRFF_X1 ff_0 (
    .CLK (CLK),
    .D   (D_0),
    .Q   (Q[0])
  );

  // complement for the muxes
  INV_X1 q_inverter_0 (
    .A (Q[0]),
    .Y (QN_0)
  );

  // ----------------------------------------------------------------------------------------------
  // Stage 1
  // ----------------------------------------------------------------------------------------------
  // Q[0] while shifting
  CECG2_X1 pass_1 (
    .A   (QN_0),
    .B   (QN_0),
    .CK  (SHIFT),
    .CKN (SHIFT_N),
    .Y   (D_1)
  );

  // Q[1] while holding
  CECG2_X1 hold_1 (
    .A   (QN_1),
    .B   (QN_1),
    .CK  (SHIFT_N),
    .CKN (SHIFT),
    .Y   (D_1)
  );

  // register
  HLRFF_X1 ff_1 (
    .CLK (CLK),
    .D   (D_1),
    .Q   (Q[1])
  );

  // complement for the muxes
  INV_X1 q_inverter_1 (
    .A (Q[1]),
    .Y (QN_1)
  );

  // ----------------------------------------------------------------------------------------------
  // Stage 2
  // ----------------------------------------------------------------------------------------------
  // Q[1] while shifting
  CECG2_X1 pass_2 (
    .A   (QN_1),
    .B   (QN_1),
    .CK  (SHIFT),
    .CKN (SHIFT_N),
    .Y   (D_2)
  );

  // Q[2] while holding
  CECG2_X1 hold_2 (
    .A   (QN_2),
    .B   (QN_2),
    .CK  (SHIFT_N),
    .CKN (SHIFT),
    .Y   (D_2)
  );

  // register
  HLRFF_X1 ff_2 (
    .CLK (CLK),
    .D   (D_2),
    .Q   (Q[2])
  );

  // complement for the muxes
  INV_X1 q_inverter_2 (
    .A (Q[2]),
    .Y (QN_2)
  );

  // ----------------------------------------------------------------------------------------------
  // Stage 3
  // ----------------------------------------------------------------------------------------------
  // Q[2] while shifting
  CECG2_X1 pass_3 (
    .A   (QN_2),
    .B   (QN_2),
    .CK  (SHIFT),
    .CKN (SHIFT_N),
    .Y   (D_3)
  );

  // Q[3] while holding
  CECG2_X1 hold_3 (
    .A   (QN_3),
    .B   (QN_3),
    .CK  (SHIFT_N),
    .CKN (SHIFT),
    .Y   (D_3)
  );

  // register
  HLRFF_X1 ff_3 (
    .CLK (CLK),
    .D   (D_3),
    .Q   (Q[3])
  );

  // complement for the muxes
  INV_X1 q_inverter_3 (
    .A (Q[3]),
    .Y (QN_3)
  );

  // ----------------------------------------------------------------------------------------------
  // Stage 4
  // ----------------------------------------------------------------------------------------------
  // Q[3] while shifting
  CECG2_X1 pass_4 (
    .A   (QN_3),
    .B   (QN_3),
    .CK  (SHIFT),
    .CKN (SHIFT_N),
    .Y   (D_4)
  );

  // Q[4] while holding
  CECG2_X1 hold_4 (
    .A   (QN_4),
    .B   (QN_4),
    .CK  (SHIFT_N),
    .CKN (SHIFT),
    .Y   (D_4)
  );

  // register
  HLRFF_X1 ff_4 (
    .CLK (CLK),
    .D   (D_4),
    .Q   (Q[4])
  );

  // complement for the muxes
  INV_X1 q_inverter_4 (
    .A (Q[4]),
    .Y (QN_4)
  );

  // ----------------------------------------------------------------------------------------------
  // Stage 5
  // ----------------------------------------------------------------------------------------------
  // Q[4] while shifting
  CECG2_X1 pass_5 (
    .A   (QN_4),
    .B   (QN_4),
    .CK  (SHIFT),
    .CKN (SHIFT_N),
    .Y   (D_5)
  );

  // Q[5] while holding
  CECG2_X1 hold_5 (
    .A   (QN_5),
    .B   (QN_5),
    .CK  (SHIFT_N),
    .CKN (SHIFT),
    .Y   (D_5)
  );

  // register
  HLRFF_X1 ff_5 (
    .CLK (CLK),
    .D   (D_5),
    .Q   (Q[5])
  );

  // complement for the muxes
  INV_X1 q_inverter_5 (
    .A (Q[5]),
    .Y (QN_5)
  );

  // ----------------------------------------------------------------------------------------------
  // Stage 6
  // ----------------------------------------------------------------------------------------------
  // Q[5] while shifting
  CECG2_X1 pass_6 (
    .A   (QN_5),
    .B   (QN_5),
    .CK  (SHIFT),
    .CKN (SHIFT_N),
    .Y   (D_6)
  );

  // Q[6] while holding
  CECG2_X1 hold_6 (
    .A   (QN_6),
    .B   (QN_6),
    .CK  (SHIFT_N),
    .CKN (SHIFT),
    .Y   (D_6)
  );

  // register
  HLRFF_X1 ff_6 (
    .CLK (CLK),
    .D   (D_6),
    .Q   (Q[6])
  );

  // complement for the muxes
  INV_X1 q_inverter_6 (
    .A (Q[6]),
    .Y (QN_6)
  );

  // ----------------------------------------------------------------------------------------------
  // Stage 7
  // ----------------------------------------------------------------------------------------------
  // Q[6] while shifting
  CECG2_X1 pass_7 (
    .A   (QN_6),
    .B   (QN_6),
    .CK  (SHIFT),
    .CKN (SHIFT_N),
    .Y   (D_7)
  );

  // Q[7] while holding
  CECG2_X1 hold_7 (
    .A   (QN_7),
    .B   (QN_7),
    .CK  (SHIFT_N),
    .CKN (SHIFT),
    .Y   (D_7)
  );

  // register
  HLRFF_X1 ff_7 (
    .CLK (CLK),
    .D   (D_7),
    .Q   (Q[7])
  );

  // complement for the muxes
  INV_X1 q_inverter_7 (
    .A (Q[7]),
    .Y (QN_7)
  );
endmodule

`default_nettype wire
