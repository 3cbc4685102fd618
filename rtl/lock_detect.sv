`timescale 1ns/1ps

module lock_detect #(
    parameter int FRACTION_BITS = 10,
    parameter int LOCK_SUM = 8,
    parameter int LOSS_SUM = 48,
    parameter int LOCK_CHANGES = 16,
    parameter int SHIFT_CHANGES = 8,
    parameter int SHIFT_SUM = 4,
    parameter int RUN_LIMIT = 8,
    parameter int LOSS_RUN = 32,
    // cycles of tracking gear before the lock window is judged
    parameter int SHIFT_AGE = 12,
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
    input  logic                     run_next,
    input  logic                     early,
    input  logic                     auto_wake,
    input  logic                     tracking_gains,
    input  logic                     woken,
    input  logic                     lock_enable,
    input  logic [FRACTION_BITS+6:0] integral,
    input  logic [5:0]               track_count,
    input  logic [11:0]              count_fall,
    input  logic [11:0]              count_fall_gray,
    // decision-dependent outputs in pairs, [1] for an early decision and [0] for a late one
    output logic [1:0]               shift_ok,
    output logic [1:0]               late_negative,
    output logic [1:0]               late_double,
    output logic [1:0]               late_quadruple,
    output logic [1:0]               loss,
    output logic [1:0]               boost,
    output logic                     saturated,
    output logic                     lock
);

    localparam logic [FRACTION_BITS+6:0] INTEGRAL_MAX = (FRACTION_BITS + 7)'(64 << FRACTION_BITS);
    localparam logic [5:0] AGE_LIMIT = 6'd63;

    // History holds the newest 63 decisions, newest in bit 0, and steady is high when the loop ran at the
    // previous edge and runs at this one. The counts are over the newest 15, 31 and 63 decisions, so a window of
    // 16, 32 or 64 with this edge's decision is the count plus the decision. The flags hold the compares of the
    // run length, the ages and the fill, so every window at an edge is formed from registers.
    logic [62:0] history;
    logic [6:0]  filled, filled_next, end_age, end_age_next;
    logic [5:0]  since_shift, since_shift_next, run_length, long_age, wake_age;
    logic [3:0]  early15, changes14;
    logic [4:0]  early31, changes30;
    logic [5:0]  early63, changes62;
    logic        steady, filled15, filled31, filled63, run_wake, run_lost;
    logic        long_in16, long_in32, long_in64, wake_in64;
    logic [5:0]  block_phase;
    logic [1:0]  block_wait;
    logic        count_lock, count_loss, at_end;

    // Gray codes of the counts that end a block within the loss limits, formed when the block starts, so the block's
    // end compares the synchroniser's Gray count for equality and needs neither its decode nor a subtraction
    localparam int TARGETS = 2 * LOSS_COUNT_ERROR + 1;
    logic [TARGETS-1:0][11:0] target_next, target;
    logic [TARGETS-1:0] at_target;
    logic        within_lock, within_loss;

    logic [5:0]  run_length_next [2];
    logic [5:0]  long_age_next [2];
    logic [5:0]  wake_age_next [2];
    logic [3:0]  early15_next [2];
    logic [4:0]  early31_next [2];
    logic [5:0]  early63_next [2];
    logic [3:0]  changes14_next [2];
    logic [4:0]  changes30_next [2];
    logic [5:0]  changes62_next [2];
    logic [1:0]  lock_next;
    logic [1:0]  boost_next [2];

    // shift_late = N - 2 early over the shift window, decoded for the next edge's pair of decisions
    logic [1:0]  wake_negative, wake_double, wake_quadruple, slow_negative, slow_double, slow_quadruple;
    logic [1:0]  wake_negative_next [2];
    logic [1:0]  wake_double_next [2];
    logic [1:0]  wake_quadruple_next [2];
    logic [1:0]  slow_negative_next [2];
    logic [1:0]  slow_double_next [2];
    logic [1:0]  slow_quadruple_next [2];

    // a shift sees shift_late within +-SHIFT_SUM, and the correction takes only 0, +-2 and +-4
    if (SHIFT_SUM > 4 || WAKE_SHIFT_SUM > 4) begin : unsupported_sum
        $error("shift_late is decoded up to +-4 only");
    end

    // banks at an end
    assign saturated = (integral == INTEGRAL_MAX && track_count == 6'd32) || (integral == '0 && track_count == 6'd0);
    assign at_end = integral == '0 || integral == INTEGRAL_MAX || track_count == 6'd0 || track_count == 6'd32;

    assign filled_next = !run ? '0 : filled == 7'd64 ? filled : filled + 1'b1;
    assign end_age_next = !run || at_end ? '0 : end_age == 7'd64 ? end_age : end_age + 1'b1;

    // The lock window also needs SHIFT_AGE cycles in tracking gear. A frequency error left at the shift shows as
    // a run longer than RUN_LIMIT only after the run and the integral path's latency, and a window of the other
    // gears' decisions says nothing of it.
    assign since_shift_next = !run || !tracking_gains ? '0 : since_shift == 6'd32 ? since_shift : since_shift + 1'b1;

    // A run of more than RUN_LIMIT lies in the newest `span` decisions when this decision extends one past the
    // limit or one ended at most span - RUN_LIMIT - 2 decisions before it. long_age counts from the last one.
    for (genvar decision = 0; decision < 2; decision++) begin : outcome
        localparam logic DECISION = decision[0];

        logic       continues, full, long16, long32, long64, long_wake, shift_wake, shift_slow, lock_window;
        logic       changed;

        assign continues = steady && history[0] == DECISION;
        assign changed = history[0] ^ DECISION;
        assign full = run && filled63;

        // Boost of the next edge for either of its decisions, high when that decision continues this one's run
        // past RUN_LIMIT. It leaves out whether the loop runs at that edge, since every reader is gated by run.
        assign boost_next[decision] = run && run_length_next[decision] >= 6'(RUN_LIMIT)
                                    ? (DECISION ? 2'b10 : 2'b01) : 2'b00;

        assign run_length_next[decision] = !run ? '0 : !continues ? 6'd1 : run_length == 6'd63 ? run_length
                                         : run_length + 1'b1;
        assign long_age_next[decision] = !run ? AGE_LIMIT : boost[decision] ? '0
                                       : long_age == AGE_LIMIT ? long_age : long_age + 1'b1;
        assign wake_age_next[decision] = !run ? AGE_LIMIT : continues && run_wake ? '0
                                       : wake_age == AGE_LIMIT ? wake_age : wake_age + 1'b1;

        // running counts, the oldest decision of each window out and this one in
        assign early15_next[decision] = !run ? '0 : early15 - {3'd0, history[14]} + {3'd0, DECISION};
        assign early31_next[decision] = !run ? '0 : early31 - {4'd0, history[30]} + {4'd0, DECISION};
        assign early63_next[decision] = !run ? '0 : early63 - {5'd0, history[62]} + {5'd0, DECISION};
        assign changes14_next[decision] = !run ? '0 : changes14 - {3'd0, history[13] ^ history[14]} + {3'd0, changed};
        assign changes30_next[decision] = !run ? '0 : changes30 - {4'd0, history[29] ^ history[30]} + {4'd0, changed};
        assign changes62_next[decision] = !run ? '0 : changes62 - {5'd0, history[61] ^ history[62]} + {5'd0, changed};

        // shift_late of the next edge, for either of its decisions
        for (genvar next = 0; next < 2; next++) begin : ahead
            logic [4:0] wake_count;
            logic [5:0] slow_count;

            assign wake_count = {1'b0, early15_next[decision]} + 5'(next);
            assign slow_count = {1'b0, early31_next[decision]} + 6'(next);
            assign wake_negative_next[decision][next] = wake_count > 5'd8;
            assign wake_double_next[decision][next] = wake_count == 5'd7 || wake_count == 5'd9;
            assign wake_quadruple_next[decision][next] = wake_count == 5'd6 || wake_count == 5'd10;
            assign slow_negative_next[decision][next] = slow_count > 6'd16;
            assign slow_double_next[decision][next] = slow_count == 6'd15 || slow_count == 6'd17;
            assign slow_quadruple_next[decision][next] = slow_count == 6'd14 || slow_count == 6'd18;
        end

        assign long16 = boost[decision] || long_in16;
        assign long32 = boost[decision] || long_in32;
        assign long64 = boost[decision] || long_in64;
        assign long_wake = (continues && run_wake) || wake_in64;

        // gear-shift windows, the newest 16 decisions in wake gear and the newest 32 otherwise, the compares
        // taking their bounds less the decision
        assign shift_wake = filled15 && !long16
                          && changes14 >= 4'(WAKE_SHIFT_CHANGES - int'(changed))
                          && {1'b0, early15} >= 5'(8 - WAKE_SHIFT_SUM / 2 - decision)
                          && {1'b0, early15} <= 5'(8 + WAKE_SHIFT_SUM / 2 - decision);
        // the shift into tracking gear also waits for a sign change, where the limit cycle's phase is near zero
        assign shift_slow = filled31 && !long32 && changed
                          && changes30 >= 5'(SHIFT_CHANGES - int'(changed))
                          && {1'b0, early31} >= 6'(16 - SHIFT_SUM / 2 - decision)
                          && {1'b0, early31} <= 6'(16 + SHIFT_SUM / 2 - decision);
        assign shift_ok[decision] = run && (auto_wake ? shift_wake : shift_slow);
        assign late_negative[decision] = auto_wake ? wake_negative[decision] : slow_negative[decision];
        assign late_double[decision] = auto_wake ? wake_double[decision] : slow_double[decision];
        assign late_quadruple[decision] = auto_wake ? wake_quadruple[decision] : slow_quadruple[decision];

        // lock window, the newest 64 decisions, with runs up to WAKE_RUN for the first lock after a wake
        assign lock_window = full && {1'b0, early63} >= 7'(32 - LOCK_SUM / 2 - decision)
                           && {1'b0, early63} <= 7'(32 + LOCK_SUM / 2 - decision)
                           && changes62 >= 6'((woken ? WAKE_CHANGES : LOCK_CHANGES) - int'(changed))
                           && !(woken ? long_wake : long64) && !at_end && end_age >= 7'd63 && tracking_gains
                           && since_shift >= 6'(SHIFT_AGE - 1) && count_lock;

        // loss of lock, with wider limits than the lock window
        assign loss[decision] = run && (saturated || count_loss || (continues && run_lost)
                                        || (full && ({1'b0, early63} < 7'(32 - LOSS_SUM / 2 - decision)
                                                     || {1'b0, early63} > 7'(32 + LOSS_SUM / 2 - decision))));

        assign lock_next[decision] = run && lock_enable && (lock ? !loss[decision] : lock_window);
    end

    if (LOCK_COUNT_ERROR > LOSS_COUNT_ERROR) begin : unsupported_count
        $error("the lock count limit lies within the loss count limit");
    end

    for (genvar offset = 0; offset < TARGETS; offset++) begin : ends
        logic [11:0] sum;

        assign sum = count_fall + 12'(64 - LOSS_COUNT_ERROR + offset);
        assign target_next[offset] = sum ^ (sum >> 1);
        assign at_target[offset] = count_fall_gray == target[offset];
    end

    assign within_loss = |at_target;
    assign within_lock = |at_target[LOSS_COUNT_ERROR + LOCK_COUNT_ERROR:LOSS_COUNT_ERROR - LOCK_COUNT_ERROR];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            steady <= 1'b0;
            filled <= '0;
            filled15 <= 1'b0;
            filled31 <= 1'b0;
            filled63 <= 1'b0;
            run_length <= '0;
            boost <= '0;
            run_wake <= 1'b0;
            run_lost <= 1'b0;
            long_age <= AGE_LIMIT;
            long_in16 <= 1'b0;
            long_in32 <= 1'b0;
            long_in64 <= 1'b0;
            wake_age <= AGE_LIMIT;
            wake_in64 <= 1'b0;
            early15 <= '0;
            early31 <= '0;
            early63 <= '0;
            changes14 <= '0;
            changes30 <= '0;
            changes62 <= '0;
            wake_negative <= '0;
            wake_double <= '0;
            wake_quadruple <= '0;
            slow_negative <= '0;
            slow_double <= '0;
            slow_quadruple <= '0;
            end_age <= '0;
            since_shift <= '0;
            block_phase <= '0;
            block_wait <= '0;
            target <= '0;
            count_lock <= 1'b0;
            count_loss <= 1'b0;
            lock <= 1'b0;
        end else begin
            history <= run ? {history[61:0], early} : '0;
            steady <= run && run_next;
            filled <= filled_next;
            filled15 <= filled_next >= 7'd15;
            filled31 <= filled_next >= 7'd31;
            filled63 <= filled_next >= 7'd63;
            run_length <= run_length_next[early];
            boost <= boost_next[early];
            run_wake <= run_length_next[early] >= 6'(WAKE_RUN);
            run_lost <= run_length_next[early] >= 6'(LOSS_RUN);
            long_age <= long_age_next[early];
            long_in16 <= long_age_next[early] <= 6'(16 - RUN_LIMIT - 2);
            long_in32 <= long_age_next[early] <= 6'(32 - RUN_LIMIT - 2);
            long_in64 <= long_age_next[early] <= 6'(64 - RUN_LIMIT - 2);
            wake_age <= wake_age_next[early];
            wake_in64 <= wake_age_next[early] <= 6'(64 - WAKE_RUN - 2);
            early15 <= early15_next[early];
            early31 <= early31_next[early];
            early63 <= early63_next[early];
            changes14 <= changes14_next[early];
            changes30 <= changes30_next[early];
            changes62 <= changes62_next[early];
            wake_negative <= wake_negative_next[early];
            wake_double <= wake_double_next[early];
            wake_quadruple <= wake_quadruple_next[early];
            slow_negative <= slow_negative_next[early];
            slow_double <= slow_double_next[early];
            slow_quadruple <= slow_quadruple_next[early];
            end_age <= end_age_next;
            since_shift <= since_shift_next;
            lock <= lock_next[early];

            // Feedback edges are counted over blocks of 64 running cycles. The first block starts two cycles
            // after the loop does, because the synchroniser shows the count two cycles late and a block that
            // starts with the loop would miss the edges of those cycles.
            if (!run) begin
                block_phase <= '0;
                block_wait <= 2'd2;
                target <= target_next;
                count_lock <= 1'b0;
                count_loss <= 1'b0;
            end else if (block_wait != '0) begin
                block_wait <= block_wait - 1'b1;
                target <= target_next;
            end else begin
                block_phase <= block_phase + 1'b1;
                if (block_phase == 6'd63) begin
                    target <= target_next;
                    count_lock <= within_lock;
                    count_loss <= !within_loss;
                end
            end
        end
    end

endmodule
