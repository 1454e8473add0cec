// Adder and comparator
module adder_compare (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    output [3:0] sum,
    output       carry_out,
    output       lt,
    output       eq,
    output       gt
);

    assign {carry_out, sum} = a + b + carry_in;

    assign lt = a < b;
    assign eq = a == b;
    assign gt = a > b;

endmodule
