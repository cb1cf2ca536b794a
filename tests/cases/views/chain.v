// Hand-written test fixture for the SDF and Verilog read checks
module chain (a, b, s, y, z);
  input [3:0] a;
  input b;
  input s;
  output y;
  output [1:0] z;

  wire n1;
  wire n3;

  sky130_fd_sc_hd__inv_1 u1 (.A(a[0]), .Y(n1));
  sky130_fd_sc_hd__nor2_2 u2 (.A(n1), .B(b), .Y(y));
  sky130_fd_sc_hd__a22o_1 u3 (.A1(y), .A2(a[1]), .B1(a[2]), .B2(a[3]), .X(n3));
  sky130_fd_sc_hd__mux2_4 u4 (.A0(n3), .A1(n1), .S(s), .X(z[0]));
  sky130_fd_sc_hd__inv_1 u5 (.A(z[0]), .Y(z[1]));
endmodule
