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
    output logic [4:0]  band,
    output logic        done,
    output logic        fail,
    output logic [5:0]  trim_track
);

    logic        busy, counting, verifying;
    logic [2:0]  bit_index;
    logic [9:0]  timer;
    logic [11:0] count_start, count;
    logic [4:0]  band_kept;
    logic signed [12:0] residual, clamped, trim;

    assign count = fb_count - count_start;

    // a trial band that runs fast loses its bit, and the next bit down is tried
    always_comb begin
        band_kept = band;
        if (count >= 12'(TARGET))
            band_kept[bit_index] = 1'b0;
        if (bit_index != 3'd0)
            band_kept[bit_index - 3'd1] = 1'b1;
    end

    // tracking code that takes up the residual of the last count
    assign residual = $signed({1'b0, count}) - 13'sd512;
    assign clamped = residual < -13'sd16 ? -13'sd16 : residual > 13'sd16 ? 13'sd16 : residual;
    assign trim = 13'sd16 - ((clamped * 13'(TRIM_GAIN) + 13'sd8) >>> 4);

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
                    fail <= (band == 5'd31 && count < 12'(TARGET - REACH)) || (band == 5'd0 && count > 12'(TARGET + REACH));
                    trim_track <= trim < 13'sd0 ? 6'd0 : trim > 13'sd32 ? 6'd32 : trim[5:0];
                end
            end
        end
    end

endmodule
