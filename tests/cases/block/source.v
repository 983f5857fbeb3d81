// source netlist of three cells
module tiny (A, Y);
  input A;
  output Y;
  wire n;
  INV_X1 first (.A(A), .Y(n));
  INV_X1 second (.A(n), .Y(Y));
  CE2_X1 merge (.A(A), .B(A), .Y(n));
endmodule
