`timescale 1ns/1ps

// Gains are in ps per reference cycle at the 100 MHz feedback edge. One fine unit
// (0.4 MHz) moves the edge by about 1.25 ps a cycle and one proportional unit
// (0.06 MHz) by about 0.19 ps a cycle.
module loop_filter #(
    parameter int FRACTION_BITS = 8,
    // acquisition proportional term of 3 fine units, 3.75 ps a cycle, pulls a 60 ps
    // start in within about 20 cycles while staying well inside the 64-unit bank
    parameter int KP_ACQUIRE = 3,
    // acquisition integral of 24/256 unit, 0.12 ps a cycle per cycle, learns a
    // start-up offset of 2 to 3 fine units before the first zero crossing
    parameter int KI_ACQUIRE = 24,
    // tracking integral of 12/256 unit, 0.06 ps a cycle per cycle, a third of the
    // 0.19 ps proportional step, so the proportional path damps the bang-bang loop
    parameter int KI_TRACK = 12,
    // fine-code equivalent of one tracking unit, 10.5 units: the tuning curves at tt
    // give 4.75 MHz over 0.45 MHz near the centre of the tracking bank
    parameter int HANDOFF_EQUIVALENT = 2688,
    parameter int HANDOFF_ZONE = 8,
    parameter int HANDOFF_HOLDOFF = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        early,
    input  logic [4:0]  band_preset,
    input  logic [6:0]  fine_preset,
    input  logic [5:0]  track_preset,
    output logic [4:0]  band,
    output logic [63:0] fine,
    output logic [1:0]  prop,
    output logic [31:0] track,
    output logic        tracking,
    output logic        handoff
);

    localparam int INTEGRAL_BITS = FRACTION_BITS + 6;
    localparam int INTEGRAL_MAX = (64 << FRACTION_BITS) - 1;
    localparam int SUM_BITS = INTEGRAL_BITS + 3;
    localparam int HOLDOFF_BITS = $clog2(HANDOFF_HOLDOFF + 1);
    localparam logic signed [SUM_BITS-1:0] STEP_ACQUIRE = SUM_BITS'(KI_ACQUIRE);
    localparam logic signed [SUM_BITS-1:0] STEP_TRACK = SUM_BITS'(KI_TRACK);
    localparam logic signed [SUM_BITS-1:0] EQUIVALENT = SUM_BITS'(HANDOFF_EQUIVALENT);
    localparam logic signed [SUM_BITS-1:0] SUM_MAX = SUM_BITS'(INTEGRAL_MAX);
    localparam logic signed [8:0] KP = 9'(KP_ACQUIRE);

    logic [INTEGRAL_BITS-1:0]   integral, integral_next, integral_run;
    logic [FRACTION_BITS-1:0]   residue, residue_next;
    logic [5:0]                 track_count, track_next;
    logic [HOLDOFF_BITS-1:0]    holdoff, holdoff_next;
    logic                       primed, last_early;
    logic                       tracking_next, handoff_up, handoff_down;
    logic signed [SUM_BITS-1:0] step, stepped, whole, shifted;
    logic [FRACTION_BITS:0]     dither;
    logic signed [8:0]          base_count, proportional, fine_count;
    logic [6:0]                 fine_ones;

    function automatic logic [63:0] thermometer64(input logic [6:0] ones);
        for (int unit = 0; unit < 64; unit++)
            thermometer64[unit] = unit < ones;
    endfunction

    function automatic logic [31:0] thermometer32(input logic [5:0] ones);
        for (int unit = 0; unit < 32; unit++)
            thermometer32[unit] = unit < ones;
    endfunction

    // gear, shifted on the first change of the decision's sign after run
    assign tracking_next = run & (tracking | (primed & (early != last_early)));

    // integrator step
    assign step = tracking_next ? STEP_TRACK : STEP_ACQUIRE;
    assign stepped = $signed({3'b000, integral}) + (early ? -step : step);
    assign whole = stepped >>> FRACTION_BITS;

    // hand-off, both banks in the same cycle
    assign handoff_up = run && holdoff == 0 && whole >= SUM_BITS'(64 - HANDOFF_ZONE) && track_count < 6'd32;
    assign handoff_down = run && holdoff == 0 && !handoff_up && whole < SUM_BITS'(HANDOFF_ZONE) && track_count > 6'd0;
    assign shifted = handoff_up ? stepped - EQUIVALENT : handoff_down ? stepped + EQUIVALENT : stepped;
    assign integral_run = shifted < 0 ? '0 : shifted > SUM_MAX ? SUM_MAX[INTEGRAL_BITS-1:0] : shifted[INTEGRAL_BITS-1:0];

    // presets while run is low
    assign integral_next = run ? integral_run : {fine_preset > 7'd63 ? 6'd63 : fine_preset[5:0], FRACTION_BITS'(0)};
    assign track_next = !run ? (track_preset > 6'd32 ? 6'd32 : track_preset)
                      : handoff_up ? track_count + 6'd1 : handoff_down ? track_count - 6'd1 : track_count;
    assign holdoff_next = !run || holdoff == 0 ? (handoff_up || handoff_down ? HOLDOFF_BITS'(HANDOFF_HOLDOFF - 1) : '0)
                        : holdoff - 1'b1;

    // first-order sigma-delta on the fraction, the carry adds one fine unit
    assign dither = {1'b0, run ? residue : FRACTION_BITS'(0)} + {1'b0, integral_next[FRACTION_BITS-1:0]};
    assign residue_next = dither[FRACTION_BITS-1:0];
    assign base_count = {3'b000, integral_next[INTEGRAL_BITS-1:FRACTION_BITS]} + {8'd0, dither[FRACTION_BITS]};

    // proportional path, in fine units while acquiring and on prop while tracking
    assign proportional = run && !tracking_next ? (early ? -KP : KP) : 9'sd0;
    assign fine_count = base_count + proportional;
    assign fine_ones = fine_count < 9'sd0 ? 7'd0 : fine_count > 9'sd64 ? 7'd64 : fine_count[6:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= {6'd32, FRACTION_BITS'(0)};
            residue <= '0;
            track_count <= 6'd16;
            holdoff <= '0;
            primed <= 1'b0;
            last_early <= 1'b0;
            band <= 5'd16;
            fine <= thermometer64(7'd32);
            prop <= 2'b01;
            track <= thermometer32(6'd16);
            tracking <= 1'b0;
            handoff <= 1'b0;
        end else begin
            integral <= integral_next;
            residue <= residue_next;
            track_count <= track_next;
            holdoff <= holdoff_next;
            primed <= run;
            last_early <= early;
            band <= run ? band : band_preset;
            fine <= thermometer64(fine_ones);
            prop <= run && tracking_next ? (early ? 2'b00 : 2'b11) : 2'b01;
            track <= thermometer32(track_next);
            tracking <= tracking_next;
            handoff <= handoff_up | handoff_down;
        end
    end

endmodule
