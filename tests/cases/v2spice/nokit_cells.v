module chain(A, B, Y);
  input A;
  input B;
  output Y;
  wire n;
  nokit__nand2_1 g0 (.A(A), .B(B), .Y(n));
  nokit__inv_1 g1 (.A(n), .Y(Y));
endmodule
