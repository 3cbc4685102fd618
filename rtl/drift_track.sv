`timescale 1ns/1ps

module drift_track #(
    parameter int FRACTION_BITS = 10,
    parameter int HANDOFF_ZONE = 8,
    parameter int HANDOFF_HOLDOFF = 64,
    // In wake gear the zone is as wide as the proportional step, so the step is never clipped at a bank end,
    // and the short holdoff lets the tracking bank follow the integrator's slew while a wake pulls in.
    parameter int WAKE_ZONE = 16,
    parameter int WAKE_HOLDOFF = 8,
    // a quarter of a fine unit between the averages of consecutive blocks
    parameter int SETTLE_TOLERANCE = 256
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     run,
    input  logic                     measure,
    input  logic                     wake_gains,
    input  logic                     load,
    input  logic [5:0]               load_track,
    input  logic [FRACTION_BITS+6:0] integral,
    input  logic [15:0]              equivalent,
    input  logic [11:0]              count_fall,
    output logic [15:0]              step,
    output logic                     step_up,
    output logic                     step_down,
    output logic [31:0]              track,
    output logic [5:0]               track_count,
    output logic                     handoff,
    output logic                     equivalent_update,
    output logic [15:0]              equivalent_found,
    output logic                     measure_done,
    output logic                     measure_fail
);

    // The integrator is summed over blocks of 64 running cycles, which restart on the edge that applies a step
    // of the tracking bank. A settled value is the sum of the second and third blocks after a restart, 128
    // cycles that start 64 cycles after a step.
    localparam int BLOCK = 64;
    localparam int INTEGRAL_BITS = FRACTION_BITS + 7;
    localparam int BLOCK_BITS = INTEGRAL_BITS + 6;
    localparam int PAIR_BITS = BLOCK_BITS + 1;
    localparam int CHANGE_BITS = PAIR_BITS + 1;
    localparam int WIDE_BITS = CHANGE_BITS + 1;
    localparam int RAW_BITS = CHANGE_BITS - 7;
    localparam int MEAN_BITS = WIDE_BITS - 8;
    localparam int HOLDOFF_BITS = $clog2(HANDOFF_HOLDOFF + 1);
    localparam logic signed [PAIR_BITS-1:0] TOLERANCE = PAIR_BITS'(BLOCK * SETTLE_TOLERANCE);
    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] REFERENCE = 3'd1;
    localparam logic [2:0] FIRST = 3'd2;
    localparam logic [2:0] SECOND = 3'd3;
    localparam logic [2:0] DONE = 3'd4;

    logic [HOLDOFF_BITS-1:0]       holdoff, holdoff_start, holdoff_next;
    logic [6:0]                    whole;
    logic                          holdoff_clear, top_zone, bottom_zone;
    logic [5:0]                    block_phase;
    logic [2:0]                    blocks, measure_step;
    logic [BLOCK_BITS-1:0]         block_sum, block_total, newest, previous;
    logic [PAIR_BITS-1:0]          reference, pair_total, pair_ended;
    logic [PAIR_BITS-1:0]          reference_start;
    logic signed [PAIR_BITS-1:0]   settle_difference, block_difference;
    logic [11:0]                   refine_start, count_end, refine_count;
    logic                          pending_up, pending_down, pending, applied, restart, block_end, ended;
    logic                          refine_active, refine_up, measure_up, first_up, start, change_up;
    logic                          settled, settled_after, settled_before;
    logic                          automatic_ok, up_auto, down_auto, up, down;
    logic                          measure_first, measure_second, measure_finish, measure_second_ok;
    logic                          refine_finish, refine_ok, first_positive, measured_positive, refined_positive;
    logic signed [CHANGE_BITS-1:0] change, change_next, first_change;
    logic [CHANGE_BITS-1:0]        held_total, held_sum, start_total, start_sum, raw_up_sum, raw_down_sum;
    logic signed [RAW_BITS-1:0]    first_raw, first_raw_next;
    logic [PAIR_BITS-1:0]          pair_save, pair_carry, settle_save, settle_carry;
    logic [CHANGE_BITS-1:0]        first_save, first_carry, held_save, held_carry, start_save, start_carry;
    logic [CHANGE_BITS-1:0]        raw_up_save, raw_up_carry, raw_down_save, raw_down_carry;
    logic [WIDE_BITS-1:0]          measured_save, measured_carry, refined_save, refined_carry;
    logic signed [MEAN_BITS-1:0]   measured, refined;
    logic [7:0]                    unused_measured_fraction, unused_refined_fraction;
    logic [15:0]                   first_estimate;
    logic [15:0]                   unused_carries;
    logic [WIDE_BITS-1:0]          measured_test_save, measured_test_carry, refined_test_save, refined_test_carry;
    logic [WIDE_BITS-2:0]          unused_measured_test, unused_refined_test;
    logic                          measured_negative, refined_negative;

    function automatic logic [31:0] thermometer(input logic [5:0] count);
        for (int unit = 0; unit < 32; unit++)
            thermometer[unit] = unit < count;
    endfunction

    function automatic logic [15:0] clamp16(input logic signed [MEAN_BITS-1:0] value);
        clamp16 = value < 0 ? 16'd0 : value > MEAN_BITS'(65535) ? 16'hFFFF : value[15:0];
    endfunction

    // hand-off, decided on the registered integral and applied one edge later
    assign whole = integral[INTEGRAL_BITS-1:FRACTION_BITS];
    assign pending = pending_up || pending_down;
    assign automatic_ok = run && !measure && holdoff_clear && !pending;
    assign holdoff_start = wake_gains ? HOLDOFF_BITS'(WAKE_HOLDOFF - 1) : HOLDOFF_BITS'(HANDOFF_HOLDOFF - 1);
    assign holdoff_next = !run ? '0 : pending ? holdoff_start : holdoff != '0 ? holdoff - 1'b1 : '0;
    assign top_zone = wake_gains ? whole >= 7'(64 - WAKE_ZONE) : whole >= 7'(64 - HANDOFF_ZONE);
    assign bottom_zone = wake_gains ? whole < 7'(WAKE_ZONE) : whole < 7'(HANDOFF_ZONE);
    assign up_auto = automatic_ok && top_zone && track_count < 6'd32;
    assign down_auto = automatic_ok && !up_auto && bottom_zone && track_count > 6'd0;
    assign start = up_auto || down_auto;

    assign up = up_auto || (measure_first && first_up) || (measure_second_ok && !measure_up);
    assign down = down_auto || (measure_first && !first_up) || (measure_second_ok && measure_up);
    assign step = measure_second ? first_estimate : equivalent;
    assign step_up = up;
    assign step_down = down;

    // blocks
    assign restart = !run || pending || (measure && measure_step == IDLE);
    assign block_end = run && block_phase == 6'(BLOCK - 1);

    prefix_adder #(.WIDTH(BLOCK_BITS)) block_adder (
        .a(block_sum), .b(BLOCK_BITS'(integral)), .carry_in(1'b0), .sum(block_total), .carry_out(unused_carries[0])
    );

    // Stage one, on a block's last edge: the pair total, the settling test, the change across the step and
    // first_raw. The change is formed for the reference and sign that the next edge will hold. Nothing writes
    // them on a block's last edge but a refinement that starts there, with reference newest + previous and the
    // sign of its hand-off, so both cases are formed and selected. first_raw, (change + 64) >>> 7, is read only
    // at the measurement's first step, whose sign is measure_up.
    carry_save #(.WIDTH(PAIR_BITS)) pair_save_stage (
        .a(PAIR_BITS'(newest)), .b(PAIR_BITS'(block_sum)), .c(PAIR_BITS'(integral)), .sum(pair_save), .carry(pair_carry)
    );

    prefix_adder #(.WIDTH(PAIR_BITS)) pair_adder (
        .a(pair_save), .b(pair_carry), .carry_in(1'b0), .sum(pair_total),
        .carry_out(unused_carries[1])
    );

    carry_save #(.WIDTH(PAIR_BITS)) settle_save_stage (
        .a(PAIR_BITS'(block_sum)), .b(PAIR_BITS'(integral)), .c(~PAIR_BITS'(newest)), .sum(settle_save),
        .carry(settle_carry)
    );

    prefix_adder #(.WIDTH(PAIR_BITS)) settle_adder (
        .a(settle_save), .b(settle_carry), .carry_in(1'b1), .sum(settle_difference),
        .carry_out(unused_carries[2])
    );

    assign settled = settle_difference >= -TOLERANCE && settle_difference <= TOLERANCE;

    // refinement start, with the two blocks before the hand-off settled
    prefix_adder #(.WIDTH(PAIR_BITS)) reference_adder (
        .a(PAIR_BITS'(newest)), .b(PAIR_BITS'(previous)), .carry_in(1'b0), .sum(reference_start),
        .carry_out(unused_carries[12])
    );
    prefix_adder #(.WIDTH(PAIR_BITS)) block_difference_adder (
        .a(PAIR_BITS'(newest)), .b(~PAIR_BITS'(previous)), .carry_in(1'b1), .sum(block_difference),
        .carry_out(unused_carries[13])
    );

    assign settled_before = block_difference >= -TOLERANCE && block_difference <= TOLERANCE;

    // pair - reference - 1 in carry-save form, and block_sum + integral - previous - 1 for a refinement that
    // starts here
    carry_save #(.WIDTH(CHANGE_BITS)) first_save_stage (
        .a(~CHANGE_BITS'(reference)), .b(CHANGE_BITS'(newest)), .c(CHANGE_BITS'(block_sum)), .sum(first_save),
        .carry(first_carry)
    );
    carry_save #(.WIDTH(CHANGE_BITS)) held_save_stage (
        .a(first_save), .b(first_carry), .c(CHANGE_BITS'(integral)), .sum(held_save), .carry(held_carry)
    );
    carry_save #(.WIDTH(CHANGE_BITS)) start_save_stage (
        .a(~CHANGE_BITS'(previous)), .b(CHANGE_BITS'(block_sum)), .c(CHANGE_BITS'(integral)), .sum(start_save),
        .carry(start_carry)
    );
    carry_save #(.WIDTH(CHANGE_BITS)) raw_up_save_stage (
        .a(held_save), .b(held_carry), .c(-CHANGE_BITS'(BLOCK)), .sum(raw_up_save), .carry(raw_up_carry)
    );
    carry_save #(.WIDTH(CHANGE_BITS)) raw_down_save_stage (
        .a(held_save), .b(held_carry), .c(CHANGE_BITS'(BLOCK)), .sum(raw_down_save), .carry(raw_down_carry)
    );

    prefix_adder #(.WIDTH(CHANGE_BITS)) held_adder (
        .a(held_save), .b(held_carry), .carry_in(1'b0), .sum(held_total),
        .carry_out(unused_carries[3])
    );
    prefix_adder #(.WIDTH(CHANGE_BITS)) held_next_adder (
        .a(held_save), .b(held_carry), .carry_in(1'b1), .sum(held_sum),
        .carry_out(unused_carries[4])
    );
    prefix_adder #(.WIDTH(CHANGE_BITS)) start_adder (
        .a(start_save), .b(start_carry), .carry_in(1'b0), .sum(start_total),
        .carry_out(unused_carries[5])
    );
    prefix_adder #(.WIDTH(CHANGE_BITS)) start_next_adder (
        .a(start_save), .b(start_carry), .carry_in(1'b1), .sum(start_sum),
        .carry_out(unused_carries[6])
    );
    prefix_adder #(.WIDTH(CHANGE_BITS)) raw_up_adder (
        .a(raw_up_save), .b(raw_up_carry), .carry_in(1'b0), .sum(raw_up_sum),
        .carry_out(unused_carries[7])
    );
    prefix_adder #(.WIDTH(CHANGE_BITS)) raw_down_adder (
        .a(raw_down_save), .b(raw_down_carry), .carry_in(1'b1),
        .sum(raw_down_sum), .carry_out(unused_carries[8])
    );

    // reference - pair is ~held_total and pair - reference is held_sum, and the same holds for a start
    assign change_up = measure ? measure_up ^ (measure_step == SECOND) : refine_up;
    assign change_next = start ? (up_auto ? ~start_total : start_sum) : change_up ? ~held_total : held_sum;
    assign first_raw_next = measure_up ? RAW_BITS'(~raw_up_sum >> 7) : RAW_BITS'(raw_down_sum >> 7);

    // Stage two, the edge after a block ends, taken only while the loop still runs
    assign measure_first = run && measure && measure_step == REFERENCE && ended;
    assign measure_second = run && measure && measure_step == FIRST && ended;
    assign measure_finish = run && measure && measure_step == SECOND && ended;
    assign first_up = track_count == 6'd0 || (track_count < 6'd32 && whole >= 7'd32);

    // cold-start measurement, one tracking step each way, the first step's change sizing the step back
    assign first_positive = first_raw > 0;
    assign first_estimate = first_raw < 0 ? 16'd0 : first_raw > RAW_BITS'(65535) ? 16'hFFFF : first_raw[15:0];
    assign measure_second_ok = measure_second && first_positive;

    // mean of both changes, (first_change + change + 128) >>> 8
    carry_save #(.WIDTH(WIDE_BITS)) measured_save_stage (
        .a(WIDE_BITS'(first_change)), .b(WIDE_BITS'(change)), .c(WIDE_BITS'(2 * BLOCK)), .sum(measured_save),
        .carry(measured_carry)
    );

    prefix_adder #(.WIDTH(WIDE_BITS)) measured_adder (
        .a(measured_save), .b(measured_carry), .carry_in(1'b0), .sum({measured, unused_measured_fraction}),
        .carry_out(unused_carries[9])
    );

    // measured > 0 and refined > 0 are the signs of the same sums less 256, formed beside them
    carry_save #(.WIDTH(WIDE_BITS)) measured_test_stage (
        .a(WIDE_BITS'(first_change)), .b(WIDE_BITS'(change)), .c(-WIDE_BITS'(2 * BLOCK)), .sum(measured_test_save),
        .carry(measured_test_carry)
    );
    prefix_adder #(.WIDTH(WIDE_BITS)) measured_test (
        .a(measured_test_save), .b(measured_test_carry), .carry_in(1'b0),
        .sum({measured_negative, unused_measured_test}), .carry_out(unused_carries[14])
    );

    assign measured_positive = !measured_negative;

    // refinement, half of the residual after a hand-off that slipped no cycle:
    // equivalent + ((change - 128 equivalent + 128) >>> 8), formed as (change + 128 equivalent + 128) >>> 8
    carry_save #(.WIDTH(WIDE_BITS)) refined_save_stage (
        .a(WIDE_BITS'(change)), .b(WIDE_BITS'({equivalent, 7'd0})), .c(WIDE_BITS'(2 * BLOCK)), .sum(refined_save),
        .carry(refined_carry)
    );

    prefix_adder #(.WIDTH(WIDE_BITS)) refined_adder (
        .a(refined_save), .b(refined_carry), .carry_in(1'b0), .sum({refined, unused_refined_fraction}),
        .carry_out(unused_carries[10])
    );
    prefix_adder #(.WIDTH(12)) count_adder (
        .a(count_end), .b(~refine_start), .carry_in(1'b1), .sum(refine_count), .carry_out(unused_carries[11])
    );

    carry_save #(.WIDTH(WIDE_BITS)) refined_test_stage (
        .a(WIDE_BITS'(change)), .b(WIDE_BITS'({equivalent, 7'd0})), .c(-WIDE_BITS'(2 * BLOCK)),
        .sum(refined_test_save), .carry(refined_test_carry)
    );
    prefix_adder #(.WIDTH(WIDE_BITS)) refined_test (
        .a(refined_test_save), .b(refined_test_carry), .carry_in(1'b0), .sum({refined_negative, unused_refined_test}),
        .carry_out(unused_carries[15])
    );

    assign refined_positive = !refined_negative;
    assign refine_finish = run && refine_active && !measure && ended;
    assign refine_ok = refine_finish && settled_after && refine_count == 12'(3 * BLOCK) && refined_positive;

    assign equivalent_update = measure_second_ok || (measure_finish && measured_positive) || refine_ok;
    assign equivalent_found = measure_finish ? clamp16(measured) : measure_second ? first_estimate
                            : clamp16(refined);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending_up <= 1'b0;
            pending_down <= 1'b0;
            applied <= 1'b0;
            handoff <= 1'b0;
            holdoff <= '0;
            holdoff_clear <= 1'b1;
            track_count <= 6'd16;
            track <= thermometer(6'd16);
            block_phase <= '0;
            blocks <= '0;
            block_sum <= '0;
            newest <= '0;
            previous <= '0;
            ended <= 1'b0;
            pair_ended <= '0;
            settled_after <= 1'b0;
            count_end <= '0;
            change <= '0;
            first_raw <= '0;
            reference <= '0;
            refine_start <= '0;
            refine_active <= 1'b0;
            refine_up <= 1'b0;
            measure_step <= IDLE;
            measure_up <= 1'b0;
            first_change <= '0;
            measure_done <= 1'b0;
            measure_fail <= 1'b0;
        end else begin
            pending_up <= run && up;
            pending_down <= run && down;
            track_count <= load ? (load_track > 6'd32 ? 6'd32 : load_track) : run && pending_up ? track_count + 1'b1
                         : run && pending_down ? track_count - 1'b1 : track_count;
            track <= thermometer(track_count);
            applied <= run && pending;
            handoff <= applied;
            holdoff <= holdoff_next;
            holdoff_clear <= holdoff_next == '0;

            if (restart) begin
                block_phase <= '0;
                block_sum <= '0;
                blocks <= '0;
            end else begin
                block_phase <= block_phase + 1'b1;
                if (block_end) begin
                    previous <= newest;
                    newest <= block_total;
                    block_sum <= '0;
                    blocks <= blocks == 3'd7 ? blocks : blocks + 1'b1;
                end else begin
                    block_sum <= block_total;
                end
            end

            ended <= block_end && !restart && blocks == 3'd2;
            pair_ended <= pair_total;
            settled_after <= settled;
            count_end <= count_fall;
            change <= change_next;
            first_raw <= first_raw_next;

            // refinement after an automatic hand-off
            if (!run || measure)
                refine_active <= 1'b0;
            else if (start) begin
                refine_active <= blocks >= 3'd2 && settled_before;
                refine_up <= up_auto;
                reference <= reference_start;
            end else if (refine_finish)
                refine_active <= 1'b0;
            if (run && pending && !measure)
                refine_start <= count_fall;

            // measurement steps
            measure_done <= measure_finish && measured_positive;
            measure_fail <= (measure_second && !first_positive) || (measure_finish && !measured_positive);
            if (!run || !measure)
                measure_step <= IDLE;
            else case (measure_step)
                IDLE:
                    measure_step <= REFERENCE;
                REFERENCE:
                    if (measure_first) begin
                        measure_step <= FIRST;
                        measure_up <= first_up;
                        reference <= pair_ended;
                    end
                FIRST:
                    if (measure_second_ok) begin
                        measure_step <= SECOND;
                        first_change <= change;
                        reference <= pair_ended;
                    end
                SECOND:
                    if (measure_finish)
                        measure_step <= DONE;
                default: ;
            endcase
        end
    end

endmodule
