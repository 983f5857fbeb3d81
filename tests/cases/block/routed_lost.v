module tiny (A, Y);
  input A;
  output Y;
  wire n;
  INV_X1 first (.A(A), .Y(n));
  CE2_X1 merge (.A(A), .B(A), .Y(n));
  FILL_X1 FILLER_0_0 ();
endmodule
