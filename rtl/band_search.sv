`timescale 1ns/1ps

module band_search #(
    parameter int SETTLE = 8,
    parameter int WINDOW = 512,
    // feedback edges in a window at 3.2 GHz, one count is 6.25 MHz
    parameter int TARGET = 512,
    // counts that the fine and tracking banks can still pull in from an end band
    parameter int REACH = 4,
    // tracking units per count in 1/16 (6.25 MHz over a 4.8 MHz tracking step)
    parameter int TRIM_GAIN = 21
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        active,
    input  logic        load,
    input  logic [4:0]  load_band,
    input  logic [11:0] fb_count,
    input  logic [11:0] fb_count_gray,
    output logic [4:0]  band,
    output logic        done,
    output logic        fail,
    output logic [5:0]  trim_track
);

    localparam int LIMITS = 5;

    logic        busy, counting, verifying, unwrapped, fast, below_reach, above_reach;
    logic [2:0]  bit_index;
    logic [9:0]  timer;
    logic [11:0] count_start, unused_count;
    logic [4:0]  band_kept;
    logic [5:0]  trim, low_count, low_inverse;
    logic [5:0]  trim_table [2];
    logic        high_parity;
    logic [LIMITS-1:0] at_least;
    logic [13:0] excess [LIMITS];

    // tracking code that takes up the residual r of the last count, r clamped to +-16
    function automatic logic [5:0] trim_for(input int residual);
        int code;

        code = 16 - ((residual * TRIM_GAIN + 8) >>> 4);
        trim_for = code < 0 ? 6'd0 : code > 32 ? 6'd32 : 6'(code);
    endfunction

    // trim code of each count - (TARGET - 16) in reach, stored at that count modulo 64
    function automatic logic [383:0] trim_codes();
        trim_codes = '0;
        for (int offset = 0; offset < 64; offset++)
            trim_codes[6 * ((offset + TARGET - 16) % 64) +: 6] = trim_for(offset <= 32 ? offset - 16 : 16);
    endfunction

    localparam logic [383:0] TRIM_CODES = trim_codes();

    // The count is fb_count - count_start modulo 4096, so count >= K is y >= 0 when fb_count has wrapped below
    // count_start and y >= 4096 otherwise, for y = fb_count - count_start + 4096 - K. Each limit has a sum of
    // its own beside the subtraction, so no compare follows it. The limits are the bottom of the reach, the
    // failure test at band 31, the trial's own, the failure test at band 0 and the top of the reach.
    prefix_adder #(.WIDTH(12)) counter (
        .a(fb_count), .b(~count_start), .carry_in(1'b1), .sum(unused_count), .carry_out(unwrapped)
    );

    for (genvar index = 0; index < LIMITS; index++) begin : limit
        localparam int LIMIT = index == 0 ? TARGET - 16 : index == 1 ? TARGET - REACH : index == 2 ? TARGET
                             : index == 3 ? TARGET + REACH + 1 : TARGET + 17;

        logic [13:0] save, carry;
        logic        unused_carry;

        carry_save #(.WIDTH(14)) excess_save (
            .a(14'(fb_count)), .b(~14'(count_start)), .c(14'(4097 - LIMIT)), .sum(save), .carry(carry)
        );
        prefix_adder #(.WIDTH(14)) excess_adder (
            .a(save), .b(carry), .carry_in(1'b0), .sum(excess[index]), .carry_out(unused_carry)
        );

        assign at_least[index] = !excess[index][13] && (excess[index][12] || !unwrapped);
    end

    assign below_reach = !at_least[0];
    assign above_reach = at_least[4];
    assign fast = at_least[2];

    // a trial band that runs fast loses its bit, and the next bit down is tried
    always_comb begin
        band_kept = band;
        if (fast)
            band_kept[bit_index] = 1'b0;
        if (bit_index != 3'd0)
            band_kept[bit_index - 3'd1] = 1'b1;
    end

    // A table indexed by the low six bits of count - (TARGET - 16). Those bits of fb_count are the Gray decode
    // of the low six Gray bits, inverted when the high six have odd parity, and the low bits are the last of
    // the decode to settle, so the table is looked up for either parity and the parity picks one.
    assign high_parity = ^fb_count_gray[11:6];
    assign low_count = {^fb_count_gray[5:5], ^fb_count_gray[5:4], ^fb_count_gray[5:3], ^fb_count_gray[5:2],
                        ^fb_count_gray[5:1], ^fb_count_gray[5:0]};
    assign low_inverse = ~low_count;

    for (genvar parity = 0; parity < 2; parity++) begin : lookup
        localparam logic ODD = parity[0];

        logic [5:0] reach;
        logic       unused_carry;

        prefix_adder #(.WIDTH(6)) reach_adder (
            .a(ODD ? low_inverse : low_count), .b(~count_start[5:0]), .carry_in(1'b1), .sum(reach),
            .carry_out(unused_carry)
        );

        assign trim_table[parity] = TRIM_CODES[6 * reach +: 6];
    end

    assign trim = below_reach ? trim_for(-16) : above_reach ? trim_for(16) : trim_table[high_parity];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band <= 5'd16;
            busy <= 1'b0;
            counting <= 1'b0;
            verifying <= 1'b0;
            bit_index <= 3'd4;
            timer <= '0;
            count_start <= '0;
            done <= 1'b0;
            fail <= 1'b0;
            trim_track <= 6'd16;
        end else begin
            done <= 1'b0;
            if (start) begin
                band <= 5'd16;
                bit_index <= 3'd4;
                busy <= 1'b1;
                counting <= 1'b0;
                verifying <= 1'b0;
                timer <= 10'(SETTLE - 1);
                fail <= 1'b0;
            end else if (load) begin
                band <= load_band;
            end else if (!active) begin
                busy <= 1'b0;
            end else if (busy) begin
                if (timer != '0) begin
                    timer <= timer - 1'b1;
                end else if (!counting) begin
                    counting <= 1'b1;
                    timer <= 10'(WINDOW - 1);
                    count_start <= fb_count;
                end else if (!verifying) begin
                    band <= band_kept;
                    counting <= 1'b0;
                    timer <= 10'(SETTLE - 1);
                    if (bit_index == 3'd0)
                        verifying <= 1'b1;
                    else
                        bit_index <= bit_index - 1'b1;
                end else begin
                    // one more count at the chosen band gives the residual and the end-band check
                    busy <= 1'b0;
                    done <= 1'b1;
                    fail <= (band == 5'd31 && !at_least[1]) || (band == 5'd0 && at_least[3]);
                    trim_track <= trim;
                end
            end
        end
    end

endmodule
