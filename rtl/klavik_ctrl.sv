`timescale 1ns/1ps

module klavik_ctrl (
    input  logic [46:0]  in_vec,
    output logic [152:0] out_vec
);

    logic        clk, rst_n, early, fb, psel, penable, pwrite;
    logic [7:0]  paddr;
    logic [31:0] pwdata, prdata, status, codes;
    logic        pslverr;

    assign clk = in_vec[0];
    assign rst_n = in_vec[1];
    assign early = in_vec[2];
    assign fb = in_vec[3];
    assign psel = in_vec[4];
    assign penable = in_vec[5];
    assign pwrite = in_vec[6];
    assign paddr = in_vec[14:7];
    assign pwdata = in_vec[46:15];

    // register block
    logic        enable, standby_request, manual, hold, hold_next, gain_override_next;
    logic [4:0]  preset_band;
    logic [6:0]  preset_fine;
    logic [5:0]  preset_track, trim_track;
    logic [3:0]  divider_preset, divider_found;
    logic [4:0]  kp_override_next;
    logic [1:0]  gear_override, gear_override_next, gear;
    logic [7:0]  bias_wait, oscillator_wait;
    logic [9:0]  ki_override_next;
    logic [15:0] equivalent, equivalent_found;
    logic        divider_update, equivalent_update;

    // sequencer
    logic [4:0]  state, load_band_value;
    logic [6:0]  load_fine_value;
    logic [5:0]  load_track_value;
    logic        run, run_next, start_wake, hold_acquisition, woken, measure, lock_enable;
    logic        search_start, search_active, search_done, search_fail, measure_done, measure_fail;
    logic        load_band, load_fine, load_track;
    logic        bias_en, bias_bypass, osc_en, buf_en, div_rst_n, standby_pending, failure, band_valid;
    logic [3:0]  div_preset;

    // loop, with decision-dependent signals in pairs, [1] for an early decision and [0] for a late one
    logic [11:0] fb_count, fb_count_gray, fb_count_fall, fb_count_fall_gray;
    logic        fb_none;
    logic [16:0] integral;
    logic [15:0] step;
    logic        step_up, step_down;
    logic [4:0]  band;
    logic [63:0] fine;
    logic [6:0]  fine_ones;
    logic [1:0]  prop;
    logic [31:0] track;
    logic [5:0]  track_count;
    logic        tracking, handoff, saturated, lock, auto_wake, acquired, wake_gains, tracking_gains;
    logic [1:0]  shift_ok, late_negative, late_double, late_quadruple, loss, boost;

    regs registers (
        .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pslverr, .enable, .standby_request,
        .manual, .hold, .hold_next, .preset_band, .preset_fine, .preset_track, .divider_preset, .gear_override,
        .gear_override_next, .gain_override_next, .kp_override_next, .ki_override_next,
        .equivalent, .bias_wait, .oscillator_wait, .divider_update, .divider_found, .equivalent_update,
        .equivalent_found, .status, .codes
    );

    sequencer control (
        .clk, .rst_n, .enable, .standby_request, .manual, .hold, .hold_next, .preset_band, .preset_fine,
        .preset_track, .divider_preset, .bias_wait, .oscillator_wait, .early, .fb_none, .gear, .acquired, .lock,
        .saturated, .search_done, .search_fail, .trim_track, .measure_done, .measure_fail, .state, .run, .run_next,
        .start_wake, .hold_acquisition, .woken, .measure, .lock_enable, .search_start, .search_active, .load_band,
        .load_band_value, .load_fine, .load_fine_value, .load_track, .load_track_value, .divider_update,
        .divider_found, .bias_en, .bias_bypass, .osc_en, .buf_en, .div_rst_n, .div_preset, .standby_pending,
        .failure, .band_valid
    );

    fb_counter counter (
        .clk, .fb, .rst_n, .div_rst_n, .count(fb_count), .count_gray(fb_count_gray), .count_fall(fb_count_fall),
        .count_fall_gray(fb_count_fall_gray),
        .none(fb_none)
    );

    band_search search (
        .clk, .rst_n, .start(search_start), .active(search_active), .load(load_band), .load_band(load_band_value),
        .fb_count, .fb_count_gray, .band, .done(search_done), .fail(search_fail), .trim_track
    );

    loop_filter filter (
        .clk, .rst_n, .run, .early, .load(load_fine), .load_fine(load_fine_value), .start_wake,
        .hold_acquisition, .shift_ok, .late_negative, .late_double, .late_quadruple, .loss, .boost, .lock,
        .gear_override, .gear_override_next, .gain_override_next, .kp_override_next, .ki_override_next, .step,
        .step_up, .step_down, .integral, .gear, .auto_wake, .acquired, .fine, .fine_ones, .prop, .tracking
    );

    drift_track drift (
        .clk, .rst_n, .run, .measure, .wake_gains, .load(load_track), .load_track(load_track_value), .integral,
        .equivalent, .count_fall(fb_count_fall), .step, .step_up, .step_down, .track, .track_count, .handoff,
        .equivalent_update, .equivalent_found, .measure_done, .measure_fail
    );

    lock_detect detector (
        .clk, .rst_n, .run, .run_next, .early, .auto_wake, .tracking_gains, .woken, .lock_enable, .integral,
        .track_count, .count_fall(fb_count_fall), .count_fall_gray(fb_count_fall_gray), .shift_ok, .late_negative,
        .late_double, .late_quadruple, .loss, .boost, .saturated, .lock
    );

    assign wake_gains = gear == 2'd2;
    assign tracking_gains = gear == 2'd1;

    // read-back
    assign status = {22'd0, band_valid, failure, standby_pending, tracking, lock, state};
    assign codes = {2'd0, track_count, 6'd0, {1'b0, prop[1]} + {1'b0, prop[0]}, 1'b0, fine_ones, 3'd0, band};

    assign out_vec = {bias_bypass, state, pslverr, prdata, div_preset, div_rst_n, buf_en, osc_en, bias_en, lock,
                      handoff, tracking, track, prop, fine, band};

endmodule
