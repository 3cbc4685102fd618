`timescale 1ns/1ps

module drift_track #(
    parameter int FRACTION_BITS = 8,
    parameter int HANDOFF_ZONE = 8,
    parameter int HANDOFF_HOLDOFF = 64,
    // In wake gear the zone is as wide as the proportional step, so the step is never clipped at a bank end,
    // and the short holdoff lets the tracking bank follow the integrator's slew while a wake pulls in.
    parameter int WAKE_ZONE = 16,
    parameter int WAKE_HOLDOFF = 8,
    // a quarter of a fine unit between the averages of consecutive blocks
    parameter int SETTLE_TOLERANCE = 64
) (
    input  logic                             clk,
    input  logic                             rst_n,
    input  logic                             run,
    input  logic                             measure,
    input  logic                             wake_gains,
    input  logic                             load,
    input  logic [5:0]                       load_track,
    input  logic signed [10:0]               stepped_whole,
    input  logic [FRACTION_BITS+6:0]         integral,
    input  logic [15:0]                      equivalent,
    input  logic [11:0]                      fb_count,
    output logic signed [FRACTION_BITS+10:0] offset,
    output logic [31:0]                      track,
    output logic [5:0]                       track_count,
    output logic                             handoff,
    output logic                             equivalent_update,
    output logic [15:0]                      equivalent_found,
    output logic                             measure_done
);

    // The integrator is summed over blocks of 64 running cycles, which restart at every step of the tracking
    // bank. A settled value is the sum of the second and third blocks after a restart, 128 cycles that start
    // 64 cycles after a step.
    localparam int BLOCK = 64;
    localparam int HOLDOFF_BITS = $clog2(HANDOFF_HOLDOFF + 1);
    localparam logic signed [27:0] TOLERANCE = 28'(BLOCK * SETTLE_TOLERANCE);
    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] REFERENCE = 3'd1;
    localparam logic [2:0] FIRST = 3'd2;
    localparam logic [2:0] SECOND = 3'd3;
    localparam logic [2:0] DONE = 3'd4;

    logic [HOLDOFF_BITS-1:0] holdoff, holdoff_start;
    logic [5:0]              block_phase;
    logic [2:0]              blocks, measure_step;
    logic [20:0]             block_sum, block_total, newest, previous;
    logic [21:0]             reference, pair_total;
    logic [11:0]             refine_start;
    logic                    refine_active, refine_up, measure_up, first_up;
    logic                    automatic_ok, up_auto, down_auto, block_end;
    logic                    measure_first, measure_second, measure_finish, refine_finish, refine_ok;
    logic                    up, down, handoff_any, settled_before, settled_after, change_up;
    logic [5:0]              track_next;
    logic signed [10:0]      zone;
    logic [15:0]             first_estimate, step_size;
    logic signed [27:0]      change, first_change, measured, refined;

    function automatic logic [31:0] thermometer(input logic [5:0] count);
        for (int unit = 0; unit < 32; unit++)
            thermometer[unit] = unit < count;
    endfunction

    function automatic logic signed [27:0] magnitude(input logic signed [27:0] value);
        magnitude = value < 0 ? -value : value;
    endfunction

    function automatic logic [15:0] clamp16(input logic signed [27:0] value);
        clamp16 = value < 0 ? 16'd0 : value > 28'sd65535 ? 16'hFFFF : value[15:0];
    endfunction

    // end zones
    assign automatic_ok = run && !measure && holdoff == '0;
    assign zone = wake_gains ? 11'(WAKE_ZONE) : 11'(HANDOFF_ZONE);
    assign holdoff_start = wake_gains ? HOLDOFF_BITS'(WAKE_HOLDOFF - 1) : HOLDOFF_BITS'(HANDOFF_HOLDOFF - 1);
    assign up_auto = automatic_ok && stepped_whole >= 11'sd64 - zone && track_count < 6'd32;
    assign down_auto = automatic_ok && !up_auto && stepped_whole < zone && track_count > 6'd0;

    // block sums
    assign block_end = run && block_phase == 6'(BLOCK - 1);
    assign block_total = block_sum + {6'd0, integral};
    assign pair_total = {1'b0, newest} + {1'b0, block_total};

    // cold-start measurement, one tracking step each way
    assign first_up = track_count == 6'd0 || (track_count < 6'd32 && integral[FRACTION_BITS+6:FRACTION_BITS] >= 7'd32);
    assign measure_first = measure && measure_step == REFERENCE && block_end && blocks == 3'd2;
    assign measure_second = measure && measure_step == FIRST && block_end && blocks == 3'd2;
    assign measure_finish = measure && measure_step == SECOND && block_end && blocks == 3'd2;

    assign up = up_auto || (measure_first && first_up) || (measure_second && !measure_up);
    assign down = down_auto || (measure_first && !first_up) || (measure_second && measure_up);
    assign handoff_any = up || down;
    assign step_size = measure_second ? first_estimate : equivalent;
    assign offset = up ? -$signed({3'd0, step_size}) : down ? $signed({3'd0, step_size}) : '0;
    assign track_next = load ? (load_track > 6'd32 ? 6'd32 : load_track) : up ? track_count + 1'b1
                      : down ? track_count - 1'b1 : track_count;

    // change of the settled integrator across a step, positive for a step of the expected sign
    assign change_up = measure ? measure_up ^ measure_finish : refine_up;
    assign change = change_up ? $signed({6'd0, reference}) - $signed({6'd0, pair_total})
                  : $signed({6'd0, pair_total}) - $signed({6'd0, reference});

    // The first step's change sizes the step back, so the second step is nearly hitless. The equivalent
    // written at the end is the mean of both changes.
    assign first_estimate = clamp16((change + 28'(BLOCK)) >>> 7);
    assign measured = (first_change + change + 28'(2 * BLOCK)) >>> 8;

    // refinement, half of the residual after a hand-off that slipped no cycle
    assign settled_before = blocks >= 3'd2
                          && magnitude($signed({7'd0, newest}) - $signed({7'd0, previous})) <= TOLERANCE;
    assign settled_after = magnitude($signed({7'd0, block_total}) - $signed({7'd0, newest})) <= TOLERANCE;
    assign refine_finish = refine_active && !measure && block_end && blocks == 3'd2;
    assign refine_ok = refine_finish && settled_after && fb_count - refine_start == 12'(3 * BLOCK);
    assign refined = $signed({12'd0, equivalent})
                   + ((change - $signed({5'd0, equivalent, 7'd0}) + 28'(2 * BLOCK)) >>> 8);

    assign equivalent_update = measure_second || measure_finish || refine_ok;
    assign equivalent_found = measure_finish ? clamp16(measured) : measure_second ? first_estimate : clamp16(refined);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holdoff <= '0;
            block_phase <= '0;
            blocks <= '0;
            block_sum <= '0;
            newest <= '0;
            previous <= '0;
            reference <= '0;
            refine_start <= '0;
            refine_active <= 1'b0;
            refine_up <= 1'b0;
            measure_step <= IDLE;
            measure_up <= 1'b0;
            first_change <= '0;
            measure_done <= 1'b0;
            track_count <= 6'd16;
            track <= thermometer(6'd16);
            handoff <= 1'b0;
        end else begin
            track_count <= track_next;
            track <= thermometer(track_next);
            handoff <= handoff_any;
            holdoff <= !run ? '0 : handoff_any ? holdoff_start : holdoff != '0 ? holdoff - 1'b1 : '0;

            // blocks restart with the loop, with the measurement and at every step of the tracking bank
            if (!run || handoff_any || (measure && measure_step == IDLE)) begin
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

            // refinement after an automatic hand-off
            if (!run || measure)
                refine_active <= 1'b0;
            else if (up_auto || down_auto) begin
                refine_active <= settled_before;
                refine_up <= up_auto;
                reference <= {1'b0, newest} + {1'b0, previous};
                refine_start <= fb_count;
            end else if (refine_finish)
                refine_active <= 1'b0;

            // measurement steps
            measure_done <= 1'b0;
            if (!run || !measure)
                measure_step <= IDLE;
            else case (measure_step)
                IDLE:
                    measure_step <= REFERENCE;
                REFERENCE:
                    if (measure_first) begin
                        measure_step <= FIRST;
                        measure_up <= first_up;
                        reference <= pair_total;
                    end
                FIRST:
                    if (measure_second) begin
                        measure_step <= SECOND;
                        first_change <= change;
                        reference <= pair_total;
                    end
                SECOND:
                    if (measure_finish) begin
                        measure_step <= DONE;
                        measure_done <= 1'b1;
                    end
                default: ;
            endcase
        end
    end

endmodule
