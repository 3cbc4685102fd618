`timescale 1ns/1ps

module sequencer #(
    parameter int SATURATION_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       standby_request,
    input  logic       manual,
    input  logic       hold,
    input  logic       hold_next,
    input  logic [4:0] preset_band,
    input  logic [6:0] preset_fine,
    input  logic [5:0] preset_track,
    input  logic [3:0] divider_preset,
    input  logic [7:0] bias_wait,
    input  logic [7:0] oscillator_wait,

    input  logic       early,
    input  logic       fb_none,
    input  logic [1:0] gear,
    input  logic       acquired,
    input  logic       lock,
    input  logic       saturated,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [5:0] trim_track,
    input  logic       measure_done,
    input  logic       measure_fail,

    output logic [4:0] state,
    output logic       run,
    output logic       run_next,
    output logic       start_wake,
    output logic       hold_acquisition,
    output logic       woken,
    output logic       measure,
    output logic       lock_enable,
    output logic       search_start,
    output logic       search_active,
    output logic       load_band,
    output logic [4:0] load_band_value,
    output logic       load_fine,
    output logic [6:0] load_fine_value,
    output logic       load_track,
    output logic [5:0] load_track_value,
    output logic       divider_update,
    output logic [3:0] divider_found,

    output logic       bias_en,
    output logic       bias_bypass,
    output logic       osc_en,
    output logic       buf_en,
    output logic       div_rst_n,
    output logic [3:0] div_preset,
    output logic       standby_pending,
    output logic       failure,
    output logic       band_valid
);

    localparam logic [4:0] OFF = 5'd0;
    localparam logic [4:0] BIAS = 5'd1;
    localparam logic [4:0] OSC_START = 5'd2;
    localparam logic [4:0] BAND_SEARCH = 5'd3;
    localparam logic [4:0] PRESET_SEARCH = 5'd4;
    localparam logic [4:0] ACQUIRE = 5'd5;
    localparam logic [4:0] MEASURE = 5'd6;
    localparam logic [4:0] TRACK = 5'd7;
    localparam logic [4:0] STANDBY = 5'd8;
    localparam logic [4:0] WAKE_BIAS = 5'd9;
    localparam logic [4:0] WAKE_OSC = 5'd10;
    localparam logic [4:0] WAKE = 5'd11;
    localparam logic [4:0] FAILURE = 5'd12;
    localparam logic [4:0] HOLD = 5'd13;
    localparam logic [1:0] TRACKING = 2'd1;
    localparam int SATURATION_BITS = $clog2(SATURATION_CYCLES);

    logic [4:0] state_next;
    logic [7:0] timer, timer_next;
    logic [3:0] trial, trial_next;
    logic [2:0] trial_step, trial_step_next;
    logic [15:0] rising, rising_next, early_seen, early_next, final_rising, final_early, preferred;
    logic [3:0] choice;
    logic       choice_found, noted;
    logic       first_late, first_late_next, final_release, final_release_next;
    logic       settled, manual_run, manual_run_next, researched, researched_next, measured, measured_next;
    logic       band_valid_next, div_rst_n_next, running_next, powered;
    logic [SATURATION_BITS-1:0] saturation_count;

    // the loop starts in wake gear after a standby and after the preset search of a cold start
    assign start_wake = state == STANDBY || state == WAKE_BIAS || state == WAKE_OSC || state == WAKE
                      || (!manual_run && (state == PRESET_SEARCH || state == ACQUIRE));
    assign lock_enable = state == TRACK && state_next == TRACK && gear == TRACKING;
    assign search_active = state == BAND_SEARCH;
    assign divider_found = choice;

    // index of the lowest set bit, halving the vector at each step rather than scanning it
    function automatic logic [3:0] lowest(input logic [15:0] presets);
        logic [7:0] half;
        logic [3:0] quarter;
        logic [1:0] pair;

        lowest[3] = presets[7:0] == '0;
        half = lowest[3] ? presets[15:8] : presets[7:0];
        lowest[2] = half[3:0] == '0;
        quarter = lowest[2] ? half[7:4] : half[3:0];
        lowest[1] = quarter[1:0] == '0;
        pair = lowest[1] ? quarter[3:2] : quarter[1:0];
        lowest[0] = pair == 2'b10;
    endfunction

    // what each preset trial saw, and the choice: a late first edge next to an early one, else the lowest late one
    assign rising_next = noted ? rising & ~(16'd1 << trial) | 16'(fb_none) << trial : rising;
    assign early_next = noted ? early_seen & ~(16'd1 << trial) | 16'(!first_late) << trial : early_seen;

    // The choice is only taken as the last trial is noted, when the vectors differ from the registered ones in
    // bit 15 alone, so it is formed from those without the trial's decode.
    assign final_rising = {fb_none, rising[14:0]};
    assign final_early = {!first_late, early_seen[14:0]};

    always_comb begin
        for (int preset = 0; preset < 16; preset++)
            preferred[preset] = final_rising[preset]
                              && (final_early[(preset + 15) % 16] || final_early[(preset + 1) % 16]);
    end

    assign choice = preferred != '0 ? lowest(preferred) : lowest(final_rising);
    assign choice_found = final_rising != '0;

    always_comb begin
        state_next = state;
        timer_next = timer != 8'd0 ? timer - 1'b1 : 8'd0;
        trial_next = trial;
        trial_step_next = trial_step;
        first_late_next = first_late;
        final_release_next = final_release;
        manual_run_next = manual_run;
        researched_next = researched;
        measured_next = measured;
        band_valid_next = band_valid;
        div_rst_n_next = div_rst_n;
        search_start = 1'b0;
        load_band = 1'b0;
        load_band_value = manual ? preset_band : 5'd16;
        load_fine = 1'b0;
        load_fine_value = manual ? preset_fine : 7'd32;
        load_track = 1'b0;
        load_track_value = manual ? preset_track : 6'd16;
        divider_update = 1'b0;

        case (state)
            OFF:
                if (enable) begin
                    state_next = BIAS;
                    timer_next = bias_wait;
                    load_band = 1'b1;
                    load_fine = 1'b1;
                    load_track = 1'b1;
                    manual_run_next = manual;
                    researched_next = 1'b0;
                    band_valid_next = manual;
                end
            BIAS, WAKE_BIAS:
                if (timer == 8'd0) begin
                    state_next = state == BIAS ? OSC_START : WAKE_OSC;
                    timer_next = oscillator_wait;
                end
            OSC_START, WAKE_OSC:
                if (timer == 8'd0) begin
                    div_rst_n_next = 1'b1;
                    if (state == WAKE_OSC)
                        state_next = WAKE;
                    else if (manual_run)
                        state_next = HOLD;
                    else begin
                        state_next = BAND_SEARCH;
                        search_start = 1'b1;
                    end
                end
            BAND_SEARCH:
                if (search_done) begin
                    if (search_fail)
                        state_next = FAILURE;
                    else begin
                        state_next = PRESET_SEARCH;
                        band_valid_next = 1'b1;
                        load_track = 1'b1;
                        load_track_value = trim_track;
                        trial_next = 4'd0;
                        trial_step_next = 3'd0;
                        final_release_next = 1'b0;
                        div_rst_n_next = 1'b0;
                    end
                end
            // Each trial holds the divider in reset for two edges, releases it, and notes the first decision
            // and whether a feedback edge had risen before its reference edge. After all 16 presets the choice
            // falls on a preset whose first rising edge came after the reference edge, next to one that was
            // early, so the search does not depend on which way the preset moves the edge.
            PRESET_SEARCH: begin
                trial_step_next = trial_step + 1'b1;
                if (trial_step == 3'd1) begin
                    div_rst_n_next = 1'b1;
                    if (final_release)
                        state_next = ACQUIRE;
                end
                if (trial_step == 3'd3)
                    first_late_next = !early;
                if (trial_step == 3'd4) begin
                    trial_step_next = 3'd0;
                    div_rst_n_next = 1'b0;
                    trial_next = trial + 1'b1;
                    if (trial == 4'd15) begin
                        if (choice_found) begin
                            final_release_next = 1'b1;
                            divider_update = 1'b1;
                            trial_next = choice;
                        end else
                            state_next = FAILURE;
                    end
                end
            end
            HOLD:
                if (!hold && settled)
                    state_next = ACQUIRE;
            // a cold start measures the equivalent in acquisition gear once the acquisition window holds
            ACQUIRE:
                if (!manual_run && !measured) begin
                    if (acquired)
                        state_next = MEASURE;
                end else if (gear == TRACKING)
                    state_next = TRACK;
            MEASURE:
                if (measure_fail)
                    state_next = FAILURE;
                else if (measure_done) begin
                    state_next = ACQUIRE;
                    measured_next = 1'b1;
                end
            TRACK:
                if (standby_request && gear == TRACKING)
                    state_next = STANDBY;
            WAKE:
                if (gear == TRACKING)
                    state_next = TRACK;
            STANDBY:
                if (!standby_request) begin
                    state_next = WAKE_BIAS;
                    timer_next = bias_wait;
                end
            default: ;
        endcase

        // fine and tracking banks saturated together: one more band search, then failure
        if (run && saturated && saturation_count == SATURATION_BITS'(SATURATION_CYCLES - 1)) begin
            if (researched)
                state_next = FAILURE;
            else begin
                state_next = BAND_SEARCH;
                search_start = 1'b1;
                researched_next = 1'b1;
                band_valid_next = 1'b0;
                load_fine = 1'b1;
                load_fine_value = 7'd32;
                load_track = 1'b1;
                load_track_value = 6'd16;
            end
        end

        if (!enable)
            state_next = OFF;

        if (state_next == OFF || state_next == BIAS || state_next == OSC_START || state_next == STANDBY
            || state_next == WAKE_BIAS || state_next == WAKE_OSC || state_next == FAILURE)
            div_rst_n_next = 1'b0;
        if (state_next == OFF || state_next == FAILURE)
            band_valid_next = 1'b0;
        if (state_next == OFF || state_next == BAND_SEARCH)
            measured_next = 1'b0;
    end

    // run, noted, measure and hold_acquisition are registered from the next state, settled and hold, so that no
    // state decode sits ahead of the loop's and the preset search's paths
    assign running_next = state_next == ACQUIRE || state_next == MEASURE || state_next == TRACK || state_next == WAKE
                        || state_next == HOLD;

    assign run_next = running_next && div_rst_n && div_rst_n_next && !hold_next;

    assign powered = state_next != OFF && state_next != STANDBY && state_next != FAILURE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            timer <= 8'd0;
            trial <= 4'd0;
            trial_step <= 3'd0;
            rising <= '0;
            early_seen <= '0;
            first_late <= 1'b0;
            final_release <= 1'b0;
            settled <= 1'b0;
            run <= 1'b0;
            noted <= 1'b0;
            measure <= 1'b0;
            hold_acquisition <= 1'b0;
            manual_run <= 1'b0;
            researched <= 1'b0;
            measured <= 1'b0;
            woken <= 1'b0;
            saturation_count <= '0;
            band_valid <= 1'b0;
            bias_en <= 1'b0;
            bias_bypass <= 1'b0;
            osc_en <= 1'b0;
            buf_en <= 1'b0;
            div_rst_n <= 1'b0;
            div_preset <= 4'd0;
            standby_pending <= 1'b0;
            failure <= 1'b0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            trial <= trial_next;
            trial_step <= trial_step_next;
            rising <= rising_next;
            early_seen <= early_next;
            first_late <= first_late_next;
            final_release <= final_release_next;
            manual_run <= manual_run_next;
            researched <= researched_next;
            measured <= measured_next;
            // the first lock window after a wake has limits of its own
            woken <= state == STANDBY || (woken && !lock && (state_next == WAKE_BIAS || state_next == WAKE_OSC
                                                             || state_next == WAKE || state_next == TRACK));
            band_valid <= band_valid_next;
            // the loop runs from the second edge after a release, whose decision sees the first feedback edge
            settled <= div_rst_n && div_rst_n_next;
            run <= run_next;
            noted <= state_next == PRESET_SEARCH && trial_step_next == 3'd4;
            measure <= state_next == MEASURE;
            hold_acquisition <= (state_next == ACQUIRE && !manual_run_next && !measured_next) || state_next == MEASURE;
            saturation_count <= run && saturated && state_next == state ? saturation_count + 1'b1 : '0;
            bias_en <= powered;
            // the tail filter is bypassed while the bias starts and while the band search moves the tail trim
            bias_bypass <= state_next == BIAS || state_next == OSC_START || state_next == BAND_SEARCH
                           || state_next == WAKE_BIAS || state_next == WAKE_OSC;
            osc_en <= powered && state_next != BIAS && state_next != WAKE_BIAS;
            buf_en <= powered && state_next != BIAS && state_next != WAKE_BIAS;
            div_rst_n <= div_rst_n_next;
            div_preset <= state_next == PRESET_SEARCH ? trial_next : state == PRESET_SEARCH ? trial : divider_preset;
            standby_pending <= enable && standby_request && state_next != STANDBY && state_next != FAILURE;
            failure <= state_next == FAILURE;
        end
    end

endmodule
