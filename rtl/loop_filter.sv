`timescale 1ns/1ps

module loop_filter #(
    parameter int FRACTION_BITS = 10,
    // One fine unit (0.4 MHz) moves the 100 MHz edge by about 1.25 ps a cycle, and one proportional
    // unit (0.06 MHz) by about 0.19 ps.
    parameter int KP_ACQUIRE = 3,
    parameter int KI_ACQUIRE = 96,
    // set for the tracking gear's damping, and raised to KI_ACQUIRE while a run exceeds 8 decisions
    parameter int KI_TRACK = 3,
    // tracking gear's proportional on the sigma-delta's input, beside one prop unit of swing
    parameter int KP_TRACK = 72,
    // run before the boost plus the decision's latency, for the give-back at the end of a boosted run
    parameter int BOOST_LEAD = 11,
    // 20 ps and 0.3 MHz a cycle pull in a wake's first edge, up to 940 ps late, against 10 C of drift and the
    // start transient
    parameter int KP_WAKE = 16,
    parameter int KI_WAKE = 576,
    parameter int SHIFT_DWELL = 32,
    parameter int WAKE_DWELL = 16,
    parameter int GEAR_SETTLE = 64
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     run,
    input  logic                     early,
    input  logic                     load,
    input  logic [6:0]               load_fine,
    input  logic                     start_wake,
    input  logic                     hold_acquisition,
    input  logic [1:0]               shift_ok,
    input  logic [1:0]               late_negative,
    input  logic [1:0]               late_double,
    input  logic [1:0]               late_quadruple,
    input  logic [1:0]               loss,
    input  logic [1:0]               boost,
    input  logic                     lock,
    input  logic [1:0]               gear_override,
    input  logic [1:0]               gear_override_next,
    input  logic                     gain_override_next,
    input  logic [4:0]               kp_override_next,
    input  logic [9:0]               ki_override_next,
    input  logic [15:0]              step,
    input  logic                     step_up,
    input  logic                     step_down,
    output logic [FRACTION_BITS+6:0] integral,
    output logic [1:0]               gear,
    output logic                     auto_wake,
    output logic                     acquired,
    output logic [63:0]              fine,
    output logic [6:0]               fine_ones,
    output logic [1:0]               prop,
    output logic                     tracking
);

    localparam int INTEGRAL_BITS = FRACTION_BITS + 7;
    localparam int ADJUST_BITS = FRACTION_BITS + 8;
    localparam int SUM_BITS = FRACTION_BITS + 9;
    localparam logic [INTEGRAL_BITS-1:0] INTEGRAL_MAX = INTEGRAL_BITS'(64 << FRACTION_BITS);
    localparam logic [1:0] ACQUIRE = 2'd0;
    localparam logic [1:0] TRACKING = 2'd1;
    localparam logic [1:0] WAKE = 2'd2;
    localparam int ONE = 1 << FRACTION_BITS;

    logic [FRACTION_BITS-1:0]         residue;
    logic [5:0]                       boosted;
    logic [11:0]                      giveback;
    logic signed [12:0]               giveback_negative;
    logic signed [ADJUST_BITS-1:0]    adjustment;
    logic [1:0]                       auto_gear;
    logic [6:0]                       gear_age, load_units, whole;
    logic [4:0]                       kp, kp_gear;
    logic [9:0]                       ki_gear;
    logic                             boostable, boosting;
    logic [5:0]                       kp_negative, kp_override_negative;
    logic                             shift_ready, shift_allowed, held_gear;
    logic [63:0]                      idle_fine;
    logic [6:0]                       idle_ones;
    logic                             fraction_carry;
    logic [FRACTION_BITS-1:0]         unused_fraction;

    // Every next state is formed for both decisions from registered state and early picks one. The candidates
    // are kept, or abc merges early into the clamps and decoders ahead of the flops.
    (* keep *) logic [INTEGRAL_BITS-1:0]      integral_next [2];
    (* keep *) logic signed [ADJUST_BITS-1:0] adjustment_next [2];
    (* keep *) logic [1:0]                    auto_gear_next [2];
    (* keep *) logic [6:0]                    gear_age_next [2];
    (* keep *) logic [63:0]                   fine_next [2];
    (* keep *) logic [6:0]                    fine_ones_next [2];
    (* keep *) logic [1:0]                    prop_next [2];
    (* keep *) logic [4:0]                    kp_next [2];
    (* keep *) logic [5:0]                    kp_negative_next [2];
    (* keep *) logic [4:0]                    kp_gear_next [2];
    (* keep *) logic [9:0]                    ki_gear_next [2];
    (* keep *) logic [1:0]                    boostable_next, boosting_next;
    (* keep *) logic [1:0]                    shift_pending_next, shift_ready_next, tracking_next, acquired_next;
    (* keep *) logic [FRACTION_BITS-1:0]      residue_next [2];
    (* keep *) logic [5:0]                    boosted_next [2];
    (* keep *) logic [11:0]                   giveback_next [2];
    logic                             shift_pending;

    // Decodes of boostable, kept so that its buffer tree does not head the integrator and the sigma-delta.
    (* keep *) logic                          sigma_proportional;
    (* keep *) logic [1:0]                    boosted_gain, boost_counted;

    function automatic logic [1:0] effective(input logic [1:0] automatic_gear, input logic [1:0] override);
        case (override)
            2'd1:    effective = ACQUIRE;
            2'd2:    effective = TRACKING;
            2'd3:    effective = WAKE;
            default: effective = automatic_gear;
        endcase
    endfunction

    // fine code of a signed count, clamped to 0..64, decoded in two 3-bit halves to stay shallow
    function automatic logic [63:0] thermometer(input logic signed [7:0] count);
        for (int unit = 0; unit < 64; unit++)
            thermometer[unit] = !count[7] && (count[6] || 3'(unit >> 3) < count[5:3]
                                              || (3'(unit >> 3) == count[5:3] && 3'(unit) < count[2:0]));
    endfunction

    function automatic logic [6:0] clamp_count(input logic signed [7:0] count);
        clamp_count = count[7] ? 7'd0 : count[6] ? 7'd64 : count[6:0];
    endfunction

    // Integrator steps given back at the sign change that ends a boosted run of `steps` boosted decisions: those
    // past the phase's turn, which comes steps^2 / (2 (steps + BOOST_LEAD)) into the ramp.
    function automatic int giveback_of(input int steps);
        giveback_of = KI_ACQUIRE * steps * (steps + 2 * BOOST_LEAD) / (2 * (steps + BOOST_LEAD));
    endfunction

    // The tables are indexed by the registered count and hold the give-back of the count that follows a boosted
    // decision, so neither the division nor the increment is left in the path. Icarus takes no packed array as a
    // parameter, hence one flat vector of 64 entries of 13 bits.
    function automatic logic [64*13-1:0] giveback_table(input logic negative);
        giveback_table = '0;
        for (int steps = 0; steps < 64; steps++)
            giveback_table[steps*13 +: 13] = negative ? -13'(giveback_of(steps == 63 ? 63 : steps + 1))
                                                      : 13'(giveback_of(steps == 63 ? 63 : steps + 1));
    endfunction

    localparam logic [64*13-1:0] GIVEBACK_NEXT = giveback_table(1'b0);
    localparam logic [64*13-1:0] GIVEBACK_NEGATIVE_NEXT = giveback_table(1'b1);

    // the negative table and the carry bounds below need a 12-bit give-back and KP_TRACK under one unit
    if (giveback_of(63) >= 1 << 12 || KP_TRACK >= ONE) begin : unsupported_gain
        $error("give-back wider than 12 bits or KP_TRACK of a fine unit or more");
    end

    // Gear: wake, then acquisition, then tracking, each shift once its window holds after a dwell in the
    // gear, and back to acquisition on a loss of lock. The shift to tracking waits while the sequencer holds
    // acquisition for the equivalent measurement. A shift is registered and takes effect one edge later.
    // auto_wake is registered beside auto_gear rather than decoded from it, because it heads lock_detect's
    // window selects and the correction, ahead of the adjustment adders.
    assign gear = effective(auto_gear, gear_override);
    assign shift_allowed = run && shift_ready;
    assign held_gear = auto_gear == ACQUIRE && hold_acquisition;

    assign load_units = load_fine > 7'd64 ? 7'd64 : load_fine;
    assign sigma_proportional = run && boostable;
    assign whole = integral[INTEGRAL_BITS-1:FRACTION_BITS];

    // negated override gain, formed off the gear decode
    assign kp_override_negative = -{1'b0, kp_override_next};

    // fine code and count of a loop that does not run, whole units with no proportional and no carry
    assign idle_fine = thermometer({1'b0, whole});
    assign idle_ones = clamp_count({1'b0, whole});

    // sigma-delta carry with no proportional on its input
    prefix_adder #(.WIDTH(FRACTION_BITS)) fraction_sum (
        .a(residue), .b(integral[FRACTION_BITS-1:0]), .carry_in(1'b0), .sum(unused_fraction),
        .carry_out(fraction_carry)
    );

    for (genvar decision = 0; decision < 2; decision++) begin : outcome
        localparam logic DECISION = decision[0];
        // residue + fraction from which the sigma-delta carries one more unit in tracking gear
        localparam int LOW_BOUND = DECISION ? KP_TRACK : ONE - KP_TRACK;

        logic [9:0]                    ki;
        logic [SUM_BITS-1:0]           step_sum, step_carry, stepped, excess_sum, excess_carry;
        logic [SUM_BITS-2:0]           unused_excess;
        logic signed [ADJUST_BITS-1:0] signed_kp;
        // kept, so that abc maps the step adders apart from the decodes that feed them
        (* keep *) logic signed [ADJUST_BITS-1:0] correction, given;
        logic [ADJUST_BITS-1:0]        correction_up, correction_down, given_up, given_down;
        logic signed [ADJUST_BITS-1:0] corrected_sum, given_sum;
        logic [FRACTION_BITS-1:0]      dither_sum, dither_save, dither_carries;
        logic [FRACTION_BITS:0]        low_save, low_carries, high_save, high_carries, unused_low, unused_high;
        logic                          unused_dither_carry, ending_boost;
        logic                          above_low, above_high;
        logic [2:0]                    unused_count_carries;
        logic                          carry_two, carry_one;
        logic [7:0]                    proportional, count_save, count_carry;
        logic [7:0]                    counts [3];
        (* keep *) logic [7:0]         eighths_above, eighths_equal, units_above;
        logic [65:0]                   reach;
        logic [6:0]                    ones [3];
        logic                          shift, held, corrected, dropped, below, in_range;
        logic                          unused_sum_carry, unused_excess_carry;
        logic [3:0]                    unused_adjust_carries;
        logic [1:0]                    gear_next;

        assign boosted_gain[decision] = boostable && boost[decision];
        assign boost_counted[decision] = run && boosted_gain[decision];
        assign ki = boosted_gain[decision] ? 10'(KI_ACQUIRE) : ki_gear;

        // integrator, integral -+ ki + adjustment
        carry_save #(.WIDTH(SUM_BITS)) step_save (
            .a(SUM_BITS'(integral)), .b(SUM_BITS'(adjustment)), .c(DECISION ? ~SUM_BITS'(ki) : SUM_BITS'(ki)),
            .sum(step_sum), .carry(step_carry)
        );

        prefix_adder #(.WIDTH(SUM_BITS)) integrator (
            .a(step_sum), .b(step_carry), .carry_in(DECISION), .sum(stepped), .carry_out(unused_sum_carry)
        );

        // clamp, with the test against INTEGRAL_MAX formed beside the sum rather than from it
        carry_save #(.WIDTH(SUM_BITS)) excess_save (
            .a(step_sum), .b(step_carry), .c(-SUM_BITS'(INTEGRAL_MAX) - 1'b1), .sum(excess_sum), .carry(excess_carry)
        );
        prefix_adder #(.WIDTH(SUM_BITS)) excess_test (
            .a(excess_sum), .b(excess_carry), .carry_in(DECISION), .sum({in_range, unused_excess}),
            .carry_out(unused_excess_carry)
        );

        assign below = stepped[SUM_BITS-1];
        assign integral_next[decision] = load ? {load_units, FRACTION_BITS'(0)} : !run ? integral
                                       : below ? '0 : !in_range ? INTEGRAL_MAX : stepped[INTEGRAL_BITS-1:0];

        // shift window and its correction: the integrator takes the mean code applied over the window, which
        // adds kp (late - early) / N fine units for a window of N decisions
        assign shift = shift_allowed && shift_ok[decision];
        assign held = shift && held_gear;
        assign corrected = shift && !held_gear && gear_override == 2'd0;

        // shift_ok keeps the early count within SHIFT_SUM / 2 of the middle, so a correction only ever takes
        // shift_late = 0, +-2 or +-4, which lock_detect passes decoded, and is kp or -kp shifted left
        assign signed_kp = late_negative[decision] ? ADJUST_BITS'($signed(kp_negative)) : ADJUST_BITS'(kp);
        assign correction = late_double[decision] ? signed_kp <<< (auto_wake ? 7 : 6)
                          : late_quadruple[decision] ? signed_kp <<< (auto_wake ? 8 : 7) : '0;

        // A boosted run in tracking gear ends at this decision when it changes the sign. The give-back goes against
        // the run, up after early decisions. It never meets a shift correction, which needs another gear.
        // giveback_negative is loaded from the table at every edge, boosted or not, so it needs no decision. It is
        // -giveback whenever boosted is above zero, the only time it is read.
        assign ending_boost = boosting && !boost[decision];
        assign given = !ending_boost ? '0 : DECISION ? ADJUST_BITS'(giveback_negative)
                     : ADJUST_BITS'($signed({1'b0, giveback}));
        assign boosted_next[decision] = !boost_counted[decision] ? '0
                                      : boosted == 6'd63 ? boosted : boosted + 1'b1;
        assign giveback_next[decision] = !boost_counted[decision] ? '0 : GIVEBACK_NEXT[13*boosted +: 12];

        // Hand-off offset, -step up and +step down, added to the correction and to the give-back apart. The
        // shift's window test then picks a sum rather than heading both adders.
        prefix_adder #(.WIDTH(ADJUST_BITS)) correction_up_adder (
            .a(~ADJUST_BITS'(step)), .b(correction), .carry_in(1'b1), .sum(correction_up),
            .carry_out(unused_adjust_carries[0])
        );
        prefix_adder #(.WIDTH(ADJUST_BITS)) correction_down_adder (
            .a(ADJUST_BITS'(step)), .b(correction), .carry_in(1'b0), .sum(correction_down),
            .carry_out(unused_adjust_carries[1])
        );
        prefix_adder #(.WIDTH(ADJUST_BITS)) given_up_adder (
            .a(~ADJUST_BITS'(step)), .b(given), .carry_in(1'b1), .sum(given_up), .carry_out(unused_adjust_carries[2])
        );
        prefix_adder #(.WIDTH(ADJUST_BITS)) given_down_adder (
            .a(ADJUST_BITS'(step)), .b(given), .carry_in(1'b0), .sum(given_down), .carry_out(unused_adjust_carries[3])
        );

        assign corrected_sum = step_up ? $signed(correction_up) : step_down ? $signed(correction_down) : correction;
        assign given_sum = step_up ? $signed(given_up) : step_down ? $signed(given_down) : given;
        assign adjustment_next[decision] = !run ? '0 : corrected ? corrected_sum : given_sum;
        assign shift_pending_next[decision] = shift && !held_gear;
        assign acquired_next[decision] = held;

        assign dropped = loss[decision] && (lock || gear_age == 7'(GEAR_SETTLE));
        assign auto_gear_next[decision] = !run ? (start_wake ? WAKE : ACQUIRE)
                                        : auto_gear == TRACKING ? (dropped ? ACQUIRE : TRACKING)
                                        : shift_pending ? (auto_gear == ACQUIRE ? TRACKING : ACQUIRE) : auto_gear;

        assign gear_age_next[decision] = !run || auto_gear_next[decision] != auto_gear ? '0
                                       : gear_age == 7'(GEAR_SETTLE) ? gear_age : gear_age + 1'b1;

        // a shift of the next edge needs a gear other than tracking, its dwell in the gear and no shift pending
        assign shift_ready_next[decision] = auto_gear_next[decision] != TRACKING && !shift_pending_next[decision]
                                          && gear_age_next[decision] >= (auto_gear_next[decision] == WAKE
                                                                         ? 7'(WAKE_DWELL) : 7'(SHIFT_DWELL));
        assign tracking_next[decision] = effective(auto_gear_next[decision], gear_override) == TRACKING;

        // The gains of the next edge are registered, so the fine path and the integrator start at flops. They
        // read the next values of the overrides. kp_gear is zero in tracking gear, where the run-length boost
        // may replace ki_gear.
        assign gear_next = effective(auto_gear_next[decision], gear_override_next);
        assign kp_next[decision] = gain_override_next ? kp_override_next : gear_next == WAKE ? 5'(KP_WAKE)
                                 : 5'(KP_ACQUIRE);
        assign kp_negative_next[decision] = gain_override_next ? kp_override_negative
                                          : gear_next == WAKE ? -6'(KP_WAKE) : -6'(KP_ACQUIRE);
        assign kp_gear_next[decision] = gear_next != TRACKING ? kp_next[decision] : '0;
        assign ki_gear_next[decision] = gain_override_next ? ki_override_next
                                      : gear_next == TRACKING ? 10'(KI_TRACK) : gear_next == WAKE ? 10'(KI_WAKE)
                                      : 10'(KI_ACQUIRE);
        assign boostable_next[decision] = !gain_override_next && gear_next == TRACKING;
        assign boosting_next[decision] = boostable_next[decision] && boost_counted[decision];

        // First-order sigma-delta on the registered fraction. In tracking gear it also takes -+KP_TRACK, so its
        // carry runs from -1 to +2 fine units. Only the residue is taken from this sum.
        carry_save #(.WIDTH(FRACTION_BITS)) dither_inputs (
            .a(residue), .b(integral[FRACTION_BITS-1:0]),
            .c(!sigma_proportional ? '0 : DECISION ? -FRACTION_BITS'(KP_TRACK) : FRACTION_BITS'(KP_TRACK)),
            .sum(dither_save), .carry(dither_carries)
        );
        prefix_adder #(.WIDTH(FRACTION_BITS)) sigma_delta (
            .a(dither_save), .b(dither_carries), .carry_in(1'b0), .sum(dither_sum), .carry_out(unused_dither_carry)
        );
        assign residue_next[decision] = run ? dither_sum : '0;

        // The fine code's carry is not read from that sum. residue + fraction is compared with the bounds of one
        // and two more units, each compare a carry out of its own.
        carry_save #(.WIDTH(FRACTION_BITS + 1)) low_inputs (
            .a((FRACTION_BITS + 1)'(residue)), .b((FRACTION_BITS + 1)'(integral[FRACTION_BITS-1:0])),
            .c((FRACTION_BITS + 1)'(2 * ONE - LOW_BOUND)), .sum(low_save), .carry(low_carries)
        );
        prefix_adder #(.WIDTH(FRACTION_BITS + 1)) low_compare (
            .a(low_save), .b(low_carries), .carry_in(1'b0), .sum(unused_low), .carry_out(above_low)
        );
        carry_save #(.WIDTH(FRACTION_BITS + 1)) high_inputs (
            .a((FRACTION_BITS + 1)'(residue)), .b((FRACTION_BITS + 1)'(integral[FRACTION_BITS-1:0])),
            .c((FRACTION_BITS + 1)'(ONE - LOW_BOUND)), .sum(high_save), .carry(high_carries)
        );
        prefix_adder #(.WIDTH(FRACTION_BITS + 1)) high_compare (
            .a(high_save), .b(high_carries), .carry_in(1'b0), .sum(unused_high), .carry_out(above_high)
        );

        // Fine code, the proportional path in fine units outside tracking gear and on prop in it. Each decision
        // can meet three carries (-1 to +1 when early, 0 to +2 when late), and counts[0] to counts[2] are the
        // counts with each of them.
        assign proportional = DECISION ? ~{3'd0, kp_gear} : {3'd0, kp_gear};

        prefix_adder #(.WIDTH(8)) low_count (
            .a({1'b0, whole}), .b(proportional), .carry_in(1'b0), .sum(counts[0]), .carry_out(unused_count_carries[0])
        );
        prefix_adder #(.WIDTH(8)) middle_count (
            .a({1'b0, whole}), .b(proportional), .carry_in(1'b1), .sum(counts[1]), .carry_out(unused_count_carries[1])
        );
        carry_save #(.WIDTH(8)) high_count_inputs (
            .a({1'b0, whole}), .b(proportional), .c(8'd2), .sum(count_save), .carry(count_carry)
        );
        prefix_adder #(.WIDTH(8)) high_count (
            .a(count_save), .b(count_carry), .carry_in(1'b0), .sum(counts[2]), .carry_out(unused_count_carries[2])
        );
        for (genvar carry = 0; carry < 3; carry++) begin : carried
            assign ones[carry] = clamp_count(counts[carry]);
        end

        // Code of counts[0] over units -2 to 63 (reach[unit + 2] is counts[0] > unit), from its 3-bit halves.
        // The half decodes are kept, because abc otherwise shares them along the code in slow OR chains.
        for (genvar value = 0; value < 7; value++) begin : halves
            assign eighths_above[value] = counts[0][5:3] > 3'(value);
            assign units_above[value] = counts[0][2:0] > 3'(value);
        end
        for (genvar value = 0; value < 8; value++) begin : eighths
            assign eighths_equal[value] = counts[0][5:3] == 3'(value);
        end
        assign eighths_above[7] = 1'b0;
        assign units_above[7] = 1'b0;
        assign reach[0] = !counts[0][7] || counts[0] == 8'hff;
        assign reach[1] = !counts[0][7];
        for (genvar unit = 0; unit < 64; unit++) begin : units
            assign reach[unit+2] = !counts[0][7] && (counts[0][6] || eighths_above[unit/8]
                                                     || eighths_equal[unit/8] && units_above[unit%8]);
        end

        // A carry of one or two shifts the code up by as many units. The codes nest, so a carry of at least one
        // or two ORs in the code shifted once or twice. A loop that does not run takes the idle code with neither.
        assign carry_one = sigma_proportional ? above_low : run && (DECISION || fraction_carry);
        assign carry_two = sigma_proportional ? above_high : run && DECISION && fraction_carry;

        assign fine_next[decision] = (run ? reach[65:2] : idle_fine) | {64{carry_one}} & reach[64:1]
                                   | {64{carry_two}} & reach[63:0];
        assign fine_ones_next[decision] = !run ? idle_ones : carry_two ? ones[2] : carry_one ? ones[1] : ones[0];
        assign prop_next[decision] = run && gear == TRACKING ? (DECISION ? 2'b01 : 2'b11) : 2'b01;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= INTEGRAL_BITS'(32 << FRACTION_BITS);
            residue <= '0;
            boosted <= '0;
            giveback <= '0;
            giveback_negative <= '0;
            adjustment <= '0;
            shift_pending <= 1'b0;
            shift_ready <= 1'b0;
            auto_gear <= ACQUIRE;
            auto_wake <= 1'b0;
            gear_age <= '0;
            kp <= 5'(KP_ACQUIRE);
            kp_negative <= -6'(KP_ACQUIRE);
            kp_gear <= 5'(KP_ACQUIRE);
            ki_gear <= 10'(KI_ACQUIRE);
            boostable <= 1'b0;
            boosting <= 1'b0;
            fine <= thermometer(8'sd32);
            fine_ones <= 7'd32;
            prop <= 2'b01;
            tracking <= 1'b0;
            acquired <= 1'b0;
        end else begin
            integral <= integral_next[early];
            residue <= residue_next[early];
            boosted <= boosted_next[early];
            giveback <= giveback_next[early];
            giveback_negative <= GIVEBACK_NEGATIVE_NEXT[13*boosted +: 13];
            adjustment <= adjustment_next[early];
            shift_pending <= shift_pending_next[early];
            shift_ready <= shift_ready_next[early];
            auto_gear <= auto_gear_next[early];
            auto_wake <= auto_gear_next[early] == WAKE;
            gear_age <= gear_age_next[early];
            kp <= kp_next[early];
            kp_negative <= kp_negative_next[early];
            kp_gear <= kp_gear_next[early];
            ki_gear <= ki_gear_next[early];
            boostable <= boostable_next[early];
            boosting <= boosting_next[early];
            fine <= fine_next[early];
            fine_ones <= fine_ones_next[early];
            prop <= prop_next[early];
            tracking <= tracking_next[early];
            acquired <= acquired_next[early];
        end
    end

endmodule
