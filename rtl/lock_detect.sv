`timescale 1ns/1ps

module lock_detect #(
    parameter int FRACTION_BITS = 8,
    parameter int LOCK_SUM = 8,
    parameter int LOSS_SUM = 32,
    parameter int LOCK_CHANGES = 16,
    parameter int SHIFT_CHANGES = 8,
    parameter int SHIFT_SUM = 4,
    parameter int RUN_LIMIT = 8,
    parameter int LOSS_RUN = 32,
    parameter int LOCK_COUNT_ERROR = 1,
    parameter int LOSS_COUNT_ERROR = 1
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     run,
    input  logic                     early,
    input  logic                     lock_enable,
    input  logic [FRACTION_BITS+6:0] integral,
    input  logic [5:0]               track_count,
    input  logic [11:0]              fb_count,
    output logic                     shift_ok,
    output logic                     loss,
    output logic                     saturated,
    output logic                     lock
);

    localparam logic [FRACTION_BITS+6:0] INTEGRAL_MAX = (FRACTION_BITS + 7)'(64 << FRACTION_BITS);
    localparam logic signed [12:0] LOCK_ERROR = 13'(LOCK_COUNT_ERROR);
    localparam logic signed [12:0] LOSS_ERROR = 13'(LOSS_COUNT_ERROR);

    logic [62:0] history;
    logic [63:0] history_next;
    logic [6:0]  filled, filled_next, end_age, end_age_next;
    logic [5:0]  run_length, run_length_next, block_phase;
    logic [11:0] block_start, block_count;
    logic        block_valid, at_end, full, lock_window, lock_next;
    logic [6:0]  early64, changes64;
    logic [5:0]  changes32, early32;
    logic signed [12:0] count_error;

    function automatic logic [6:0] ones(input logic [63:0] bits);
        ones = '0;
        for (int bit_index = 0; bit_index < 64; bit_index++)
            ones += {6'd0, bits[bit_index]};
    endfunction

    // a run of more than RUN_LIMIT equal decisions among the newest `span`
    function automatic logic long_run(input logic [63:0] bits, input int span);
        long_run = 1'b0;
        for (int start = 0; start + RUN_LIMIT < span; start++)
            if (bits[start +: RUN_LIMIT + 1] == '0 || bits[start +: RUN_LIMIT + 1] == '1)
                long_run = 1'b1;
    endfunction

    // banks at an end
    assign saturated = (integral == INTEGRAL_MAX && track_count == 6'd32) || (integral == '0 && track_count == 6'd0);
    assign at_end = integral == '0 || integral == INTEGRAL_MAX || track_count == 6'd0 || track_count == 6'd32;

    // decision history, newest in bit 0
    assign history_next = run ? {history, early} : '0;
    assign filled_next = !run ? '0 : filled == 7'd64 ? filled : filled + 1'b1;
    assign run_length_next = !run ? '0 : filled != '0 && early == history[0] ? (run_length == 6'd63 ? run_length
                           : run_length + 1'b1) : 6'd1;
    assign end_age_next = !run || at_end ? '0 : end_age == 7'd64 ? end_age : end_age + 1'b1;
    assign full = filled_next == 7'd64;

    // gear-shift window, the newest 32 decisions
    assign changes32 = 6'(ones({33'd0, history_next[30:0] ^ history_next[31:1]}));
    assign early32 = 6'(ones({32'd0, history_next[31:0]}));
    assign shift_ok = run && filled_next >= 7'd32 && changes32 >= 6'(SHIFT_CHANGES) && !long_run(history_next, 32)
                    && early32 >= 6'(16 - SHIFT_SUM / 2) && early32 <= 6'(16 + SHIFT_SUM / 2);

    // lock window, the newest 64 decisions
    assign early64 = ones(history_next);
    assign changes64 = ones({1'b0, history_next[62:0] ^ history_next[63:1]});
    assign count_error = $signed({1'b0, block_count}) - 13'sd64;
    assign lock_window = full && early64 >= 7'(32 - LOCK_SUM / 2) && early64 <= 7'(32 + LOCK_SUM / 2)
                       && changes64 >= 7'(LOCK_CHANGES) && !long_run(history_next, 64) && end_age_next == 7'd64
                       && block_valid && count_error >= -LOCK_ERROR && count_error <= LOCK_ERROR;

    // loss of lock, with wider limits than the lock window
    assign loss = run && (saturated
                          || (block_valid && (count_error < -LOSS_ERROR || count_error > LOSS_ERROR))
                          || run_length_next > 6'(LOSS_RUN)
                          || (full && (early64 < 7'(32 - LOSS_SUM / 2) || early64 > 7'(32 + LOSS_SUM / 2))));

    assign lock_next = run && lock_enable && (lock ? !loss : lock_window);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            filled <= '0;
            run_length <= '0;
            end_age <= '0;
            block_phase <= '0;
            block_start <= '0;
            block_count <= '0;
            block_valid <= 1'b0;
            lock <= 1'b0;
        end else begin
            history <= history_next[62:0];
            filled <= filled_next;
            run_length <= run_length_next;
            end_age <= end_age_next;
            lock <= lock_next;

            // feedback edges counted over blocks of 64 running cycles
            if (!run) begin
                block_phase <= '0;
                block_start <= fb_count;
                block_valid <= 1'b0;
            end else begin
                block_phase <= block_phase + 1'b1;
                if (block_phase == 6'd63) begin
                    block_start <= fb_count;
                    block_count <= fb_count - block_start;
                    block_valid <= 1'b1;
                end
            end
        end
    end

endmodule
