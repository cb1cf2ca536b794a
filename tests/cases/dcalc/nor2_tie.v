// Hand-written test fixture for the delay calculator comparison
module stage_nor2_tie (in, tie0, o1, s1);
  input in;
  input tie0;
  output o1;
  output s1;

  wire w;

  sky130_fd_sc_hd__nor2_2 u0 (.A(in), .B(tie0), .Y(w));
  sky130_fd_sc_hd__inv_1 u1 (.A(w), .Y(o1));
  assign s1 = w;
endmodule
