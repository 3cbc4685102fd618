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
    parameter int LOSS_COUNT_ERROR = 1,
    // wake gear shifts on the newest 16 decisions
    parameter int WAKE_SHIFT_CHANGES = 4,
    parameter int WAKE_SHIFT_SUM = 4,
    // the first lock window after a wake
    parameter int WAKE_RUN = 24,
    parameter int WAKE_CHANGES = 4
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     run,
    input  logic                     early,
    input  logic                     auto_wake,
    input  logic                     wake_gains,
    input  logic                     woken,
    input  logic                     lock_enable,
    input  logic [FRACTION_BITS+6:0] integral,
    input  logic [5:0]               track_count,
    input  logic [11:0]              fb_count,
    output logic                     shift_ok,
    output logic signed [7:0]        shift_late,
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
    logic [5:0]  since_wake, since_wake_next;
    logic [5:0]  run_length, run_length_next, block_phase;
    logic [1:0]  block_wait;
    logic [11:0] block_start, block_count;
    logic        block_valid, at_end, full, lock_window, lock_next, shift_wake, shift_slow, long_lock_run;
    logic [6:0]  early64, changes64;
    logic [5:0]  changes32, early32;
    logic [4:0]  changes16, early16;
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

    // a run of more than WAKE_RUN equal decisions among all 64
    function automatic logic long_wake_run(input logic [63:0] bits);
        long_wake_run = 1'b0;
        for (int start = 0; start + WAKE_RUN < 64; start++)
            if (bits[start +: WAKE_RUN + 1] == '0 || bits[start +: WAKE_RUN + 1] == '1)
                long_wake_run = 1'b1;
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

    // The lock window also needs 32 cycles away from the wake gains, whose decisions say little about a phase
    // that a gear override moves straight on to tracking gains.
    assign since_wake_next = !run || wake_gains ? '0 : since_wake == 6'd32 ? since_wake : since_wake + 1'b1;

    // gear-shift windows, the newest 16 decisions in wake gear and the newest 32 otherwise
    assign changes16 = 5'(ones({49'd0, history_next[14:0] ^ history_next[15:1]}));
    assign early16 = 5'(ones({48'd0, history_next[15:0]}));
    assign shift_wake = filled_next >= 7'd16 && changes16 >= 5'(WAKE_SHIFT_CHANGES) && !long_run(history_next, 16)
                      && early16 >= 5'(8 - WAKE_SHIFT_SUM / 2) && early16 <= 5'(8 + WAKE_SHIFT_SUM / 2);
    assign changes32 = 6'(ones({33'd0, history_next[30:0] ^ history_next[31:1]}));
    assign early32 = 6'(ones({32'd0, history_next[31:0]}));
    assign shift_slow = filled_next >= 7'd32 && changes32 >= 6'(SHIFT_CHANGES) && !long_run(history_next, 32)
                      && early32 >= 6'(16 - SHIFT_SUM / 2) && early32 <= 6'(16 + SHIFT_SUM / 2);
    assign shift_ok = run && (auto_wake ? shift_wake : shift_slow);
    assign shift_late = auto_wake ? 8'sd16 - $signed({2'b0, early16, 1'b0}) : 8'sd32 - $signed({1'b0, early32, 1'b0});

    // lock window, the newest 64 decisions, with runs up to WAKE_RUN for the first lock after a wake
    assign early64 = ones(history_next);
    assign changes64 = ones({1'b0, history_next[62:0] ^ history_next[63:1]});
    assign count_error = $signed({1'b0, block_count}) - 13'sd64;
    assign long_lock_run = woken ? long_wake_run(history_next) : long_run(history_next, 64);
    assign lock_window = full && early64 >= 7'(32 - LOCK_SUM / 2) && early64 <= 7'(32 + LOCK_SUM / 2)
                       && changes64 >= (woken ? 7'(WAKE_CHANGES) : 7'(LOCK_CHANGES)) && !long_lock_run
                       && end_age_next == 7'd64 && since_wake_next == 6'd32 && block_valid
                       && count_error >= -LOCK_ERROR && count_error <= LOCK_ERROR;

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
            since_wake <= '0;
            block_phase <= '0;
            block_wait <= '0;
            block_start <= '0;
            block_count <= '0;
            block_valid <= 1'b0;
            lock <= 1'b0;
        end else begin
            history <= history_next[62:0];
            filled <= filled_next;
            run_length <= run_length_next;
            end_age <= end_age_next;
            since_wake <= since_wake_next;
            lock <= lock_next;

            // Feedback edges are counted over blocks of 64 running cycles. The first block starts two cycles
            // after the loop does, because the synchroniser shows the count two cycles late and a block that
            // starts with the loop would miss the edges of those cycles.
            if (!run) begin
                block_phase <= '0;
                block_wait <= 2'd2;
                block_start <= fb_count;
                block_valid <= 1'b0;
            end else if (block_wait != '0) begin
                block_wait <= block_wait - 1'b1;
                block_start <= fb_count;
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
