// Hand-written test fixture for the delay calculator comparison
module stage_buf8_line (in, o1, o2);
  input in;
  output o1;
  output o2;

  wire w;

  sky130_fd_sc_hd__buf_8 u0 (.A(in), .X(w));
  sky130_fd_sc_hd__inv_1 u1 (.A(w), .Y(o1));
  sky130_fd_sc_hd__inv_1 u2 (.A(w), .Y(o2));
endmodule
