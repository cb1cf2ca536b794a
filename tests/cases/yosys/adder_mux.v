// Small combinational design for the Yosys mapping check
module adder_mux (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    input  [3:0] d0,
    input  [3:0] d1,
    input  [3:0] d2,
    input  [3:0] d3,
    input  [1:0] select,
    output [3:0] sum,
    output       carry_out,
    output [3:0] chosen
);

    assign {carry_out, sum} = a + b + carry_in;

    assign chosen = select == 2'd0 ? d0 :
                    select == 2'd1 ? d1 :
                    select == 2'd2 ? d2 : d3;

endmodule
