`timescale 1ns/1ps

module loop_filter #(
    parameter int FRACTION_BITS = 8,
    // One fine unit (0.4 MHz) moves the 100 MHz edge by about 1.25 ps a cycle, and one proportional
    // unit (0.06 MHz) by about 0.19 ps.
    parameter int KP_ACQUIRE = 3,
    parameter int KI_ACQUIRE = 24,
    // a third of the proportional step, so the proportional path damps the loop
    parameter int KI_TRACK = 12,
    // 20 ps and 0.3 MHz a cycle pull in a wake's first edge, up to 940 ps late, against 10 C of drift and the
    // start transient
    parameter int KP_WAKE = 16,
    parameter int KI_WAKE = 192,
    parameter int SHIFT_DWELL = 32,
    parameter int WAKE_DWELL = 16,
    parameter int GEAR_SETTLE = 64
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          run,
    input  logic                          early,
    input  logic                          load,
    input  logic [6:0]                    load_fine,
    input  logic                          start_wake,
    input  logic                          hold_acquisition,
    input  logic                          shift_ok,
    input  logic signed [7:0]             shift_late,
    input  logic                          loss,
    input  logic                          lock,
    input  logic [1:0]                    gear_override,
    input  logic                          gain_override,
    input  logic [4:0]                    kp_override,
    input  logic [7:0]                    ki_override,
    input  logic signed [FRACTION_BITS+10:0] offset,
    output logic [FRACTION_BITS+6:0]      integral,
    output logic signed [10:0]            stepped_whole,
    output logic [1:0]                    gear,
    output logic                          auto_wake,
    output logic                          acquired,
    output logic [63:0]                   fine,
    output logic [6:0]                    fine_ones,
    output logic [1:0]                    prop,
    output logic                          tracking
);

    localparam int INTEGRAL_BITS = FRACTION_BITS + 7;
    localparam int SUM_BITS = FRACTION_BITS + 11;
    localparam logic signed [SUM_BITS-1:0] INTEGRAL_MAX = SUM_BITS'(64 << FRACTION_BITS);
    localparam logic [1:0] ACQUIRE = 2'd0;
    localparam logic [1:0] TRACKING = 2'd1;
    localparam logic [1:0] WAKE = 2'd2;

    logic [INTEGRAL_BITS-1:0]   integral_next;
    logic [FRACTION_BITS-1:0]   residue;
    logic [FRACTION_BITS:0]     dither;
    logic [1:0]                 auto_gear, auto_gear_next;
    logic [6:0]                 gear_age;
    logic [4:0]                 kp;
    logic [7:0]                 ki;
    logic signed [SUM_BITS-1:0] stepped, shifted, correction;
    logic                       shift, held;
    logic signed [8:0]          base_count, proportional, fine_count;
    logic [6:0]                 fine_next;
    logic [6:0]                 load_units;

    function automatic logic [63:0] thermometer(input logic [6:0] count);
        for (int unit = 0; unit < 64; unit++)
            thermometer[unit] = unit < count;
    endfunction

    function automatic logic [1:0] effective(input logic [1:0] automatic_gear, input logic [1:0] override);
        case (override)
            2'd1:    effective = ACQUIRE;
            2'd2:    effective = TRACKING;
            2'd3:    effective = WAKE;
            default: effective = automatic_gear;
        endcase
    endfunction

    // Gear: wake, then acquisition, then tracking, each shift once its window holds after a dwell in the
    // gear, and back to acquisition on a loss of lock. The shift to tracking waits while the sequencer holds
    // acquisition for the equivalent measurement.
    assign gear = effective(auto_gear, gear_override);
    assign auto_wake = auto_gear == WAKE;
    assign shift = run && auto_gear != TRACKING && shift_ok
                 && gear_age >= (auto_gear == WAKE ? 7'(WAKE_DWELL) : 7'(SHIFT_DWELL));
    assign held = shift && auto_gear == ACQUIRE && hold_acquisition;

    always_comb begin
        if (!run)
            auto_gear_next = start_wake ? WAKE : ACQUIRE;
        else if (auto_gear == TRACKING)
            auto_gear_next = loss && (lock || gear_age == 7'(GEAR_SETTLE)) ? ACQUIRE : TRACKING;
        else if (shift && !held)
            auto_gear_next = auto_gear == ACQUIRE ? TRACKING : ACQUIRE;
        else
            auto_gear_next = auto_gear;
    end

    // At an automatic shift the integrator takes the mean code applied over the shift window, which adds the
    // proportional steps' mean, kp (late - early) / N fine units for a window of N decisions.
    assign correction = !shift || held || gear_override != 2'd0 ? '0
                      : ($signed({14'd0, kp}) * $signed({{11{shift_late[7]}}, shift_late})) <<< (auto_wake ? 4 : 3);

    // gains of the gear in use
    assign kp = gain_override ? kp_override : gear == WAKE ? 5'(KP_WAKE) : 5'(KP_ACQUIRE);
    assign ki = gain_override ? ki_override : gear == TRACKING ? 8'(KI_TRACK) : gear == WAKE ? 8'(KI_WAKE)
              : 8'(KI_ACQUIRE);

    // integrator, then the hand-off offset and the shift correction
    assign stepped = !run ? $signed({4'd0, integral}) : early ? $signed({4'd0, integral}) - $signed({11'd0, ki})
                   : $signed({4'd0, integral}) + $signed({11'd0, ki});
    assign stepped_whole = stepped[SUM_BITS-1:FRACTION_BITS];
    assign shifted = stepped + offset + correction;
    assign load_units = load_fine > 7'd64 ? 7'd64 : load_fine;

    assign integral_next = load ? {load_units, FRACTION_BITS'(0)} : !run ? integral : shifted < 0 ? '0
                         : shifted > INTEGRAL_MAX ? INTEGRAL_MAX[INTEGRAL_BITS-1:0] : shifted[INTEGRAL_BITS-1:0];

    // first-order sigma-delta on the fraction, the carry adds one fine unit
    assign dither = run ? {1'b0, residue} + {1'b0, integral_next[FRACTION_BITS-1:0]} : '0;
    assign base_count = {2'b00, integral_next[INTEGRAL_BITS-1:FRACTION_BITS]} + {8'd0, dither[FRACTION_BITS]};

    // proportional path, in fine units outside tracking gear and on prop in it
    assign proportional = !run || gear == TRACKING ? 9'sd0 : early ? -$signed({4'd0, kp}) : $signed({4'd0, kp});
    assign fine_count = base_count + proportional;
    assign fine_next = fine_count < 9'sd0 ? 7'd0 : fine_count > 9'sd64 ? 7'd64 : fine_count[6:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= INTEGRAL_BITS'(32 << FRACTION_BITS);
            residue <= '0;
            auto_gear <= ACQUIRE;
            gear_age <= '0;
            fine <= thermometer(7'd32);
            fine_ones <= 7'd32;
            prop <= 2'b01;
            tracking <= 1'b0;
            acquired <= 1'b0;
        end else begin
            integral <= integral_next;
            residue <= dither[FRACTION_BITS-1:0];
            auto_gear <= auto_gear_next;
            gear_age <= !run || auto_gear_next != auto_gear ? '0 : gear_age == 7'(GEAR_SETTLE) ? gear_age
                      : gear_age + 1'b1;
            fine <= thermometer(fine_next);
            fine_ones <= fine_next;
            prop <= run && gear == TRACKING ? (early ? 2'b00 : 2'b11) : 2'b01;
            tracking <= effective(auto_gear_next, gear_override) == TRACKING;
            acquired <= held;
        end
    end

endmodule
