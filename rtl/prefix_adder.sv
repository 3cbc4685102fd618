`timescale 1ns/1ps

module prefix_adder #(
    parameter int WIDTH = 16
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    input  logic             carry_in,
    output logic [WIDTH-1:0] sum,
    output logic             carry_out
);

    localparam int LEVELS = $clog2(WIDTH);

    // Kogge-Stone carries. Every level is kept, because abc otherwise folds the tree back into a ripple chain,
    // which takes about 0.9 ns a bit at the slow corner.
    // each level reads only the one below, which Verilator cannot see inside one packed array
    /* verilator lint_off UNOPTFLAT */
    (* keep *) logic [LEVELS:0][WIDTH-1:0] carries;
    (* keep *) logic [LEVELS-1:0][WIDTH-1:0] groups;
    /* verilator lint_on UNOPTFLAT */

    assign carries[0] = (a & b) | {{(WIDTH - 1){1'b0}}, (a[0] ^ b[0]) & carry_in};
    assign groups[0] = a ^ b;

    for (genvar level = 1; level <= LEVELS; level++) begin : tree
        localparam int SPAN = 1 << (level - 1);

        assign carries[level] = carries[level-1] | (groups[level-1] & {carries[level-1][WIDTH-1-SPAN:0], SPAN'(0)});
        if (level < LEVELS) begin : spread
            assign groups[level] = groups[level-1] & {groups[level-1][WIDTH-1-SPAN:0], SPAN'(0)};
        end
    end

    assign sum = (a ^ b) ^ {carries[LEVELS][WIDTH-2:0], carry_in};
    assign carry_out = carries[LEVELS][WIDTH-1];

endmodule
