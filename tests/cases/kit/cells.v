// Small cell models for the kit reader tests
`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS
module kit_and2 (X, A, B, VPWR, VGND);
    output X;
    input  A;
    input  B;
    input  VPWR;
    input  VGND;
    wire and0_out;
    and and0 (and0_out, A, B);
    kit_udp_pwrgood pwrgood0 (X, and0_out, VPWR, VGND);
endmodule
`else
module kit_and2 (X, A, B);
    output X;
    input  A;
    input  B;
    wire and0_out;
    and and0 (and0_out, A, B);
    buf buf0 (X, and0_out);
endmodule
`endif

module kit_majority (X, A, B, C);
    output X;
    input  A, B, C;
    kit_udp_majority maj0 (X, A, B, C);
endmodule

module kit_dangling (Y, A);
    output Y;
    input  A;
    wire floating;
    nand nand0 (Y, A, floating);
endmodule

module kit_unused (Y, A);
    output Y;
    input  A;
    wire spare;
    not not0 (Y, A);
endmodule

module kit_unknown (Y, A);
    output Y;
    input  A;
    mystery_gate gate0 (Y, A);
endmodule

module kit_latch (Q, D, GATE);
    output Q;
    input  D;
    input  GATE;
    kit_udp_latch latch0 (Q, D, GATE);
endmodule

module kit_loop (Y, A);
    output Y;
    input  A;
    wire first, second;
    and and0 (first, A, second);
    buf buf0 (second, first);
    buf buf1 (Y, first);
endmodule

module kit_gap (Y, A, B);
    output Y;
    input  A;
    input  B;
    kit_udp_gap gap0 (Y, A, B);
endmodule

`default_nettype wire
