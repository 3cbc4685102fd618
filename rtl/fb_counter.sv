`timescale 1ns/1ps

module fb_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             fb,
    input  logic             rst_n,
    input  logic             div_rst_n,
    output logic [WIDTH-1:0] count,
    output logic [WIDTH-1:0] count_gray,
    output logic [WIDTH-1:0] count_fall,
    output logic [WIDTH-1:0] count_fall_gray,
    output logic             none
);

    logic [WIDTH-1:0] fb_binary, fb_next, fb_gray, first, second;
    logic [WIDTH-1:0] fall_first, fall_second;
    logic             fb_rst_n;

    // The feedback counter is cleared while the divider is held, when fb has no edges, so its reset
    // is released with no removal hazard and every count starts from a known value.
    assign fb_rst_n = rst_n && div_rst_n;
    assign fb_next = fb_binary + 1'b1;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray <= fb_next ^ (fb_next >> 1);
        end
    end

    // reference domain, two flops on the Gray code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= '0;
            second <= '0;
        end else begin
            first <= fb_gray;
            second <= first;
        end
    end

    // In lock the feedback edge sits on the rising reference edge, so the lock windows and the refinement read a
    // second pair whose first flop samples on the falling edge, half a period away.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            fall_first <= '0;
        else
            fall_first <= fb_gray;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fall_second <= '0;
        else
            fall_second <= fall_first;
    end

    // XOR of every fourth bit from each position up
    function automatic logic [WIDTH-1:0] groups(input logic [WIDTH-1:0] quads);
        groups = quads;
        for (int shift = 4; shift < WIDTH; shift += 4)
            groups ^= quads >> shift;
    endfunction

    // Gray to binary as a suffix scan, XORs of 2 and then 4 neighbours kept so that abc does not fold them into
    // a chain, and the groups of 4 in the last step
    for (genvar pair = 0; pair < 2; pair++) begin : decode
        /* verilator lint_off UNOPTFLAT */
        (* keep *) logic [2:0][WIDTH-1:0] scan;
        /* verilator lint_on UNOPTFLAT */
        (* keep *) logic [WIDTH-1:0] binary;

        assign scan[0] = pair == 0 ? second : fall_second;
        assign scan[1] = scan[0] ^ (scan[0] >> 1);
        assign scan[2] = scan[1] ^ (scan[1] >> 2);
        assign binary = groups(scan[2]);
    end

    // Gray 0 is binary 0, so no edge since the release is read off the synchroniser directly
    assign none = second == '0;
    assign count_gray = second;
    assign count = decode[0].binary;
    assign count_fall = decode[1].binary;
    assign count_fall_gray = fall_second;

endmodule
