`timescale 1ns/1ps

module loop_filter_tb;

    localparam int HOLDOFF = 64;

    logic        clk = 1'b0;
    logic        rst_n, run, early;
    logic [4:0]  band_preset;
    logic [6:0]  fine_preset;
    logic [5:0]  track_preset;
    logic [4:0]  band;
    logic [63:0] fine;
    logic [1:0]  prop;
    logic [31:0] track;
    logic        tracking, handoff;
    int          errors = 0;

    // second instance with a one-unit equivalent, so it stays in an end zone
    logic        zone_run, zone_early;
    logic [6:0]  zone_fine_preset;
    logic [5:0]  zone_track_preset;
    logic [4:0]  zone_band;
    logic [63:0] zone_fine;
    logic [1:0]  zone_prop;
    logic [31:0] zone_track;
    logic        zone_tracking, zone_handoff;

    logic [21:0]  in_vec;
    logic [104:0] out_vec;

    always #5 clk = ~clk;

    loop_filter dut (
        .clk(clk), .rst_n(rst_n), .run(run), .early(early),
        .band_preset(band_preset), .fine_preset(fine_preset), .track_preset(track_preset),
        .band(band), .fine(fine), .prop(prop), .track(track), .tracking(tracking), .handoff(handoff)
    );

    loop_filter #(.HANDOFF_EQUIVALENT(256), .HANDOFF_HOLDOFF(HOLDOFF)) zone_dut (
        .clk(clk), .rst_n(rst_n), .run(zone_run), .early(zone_early),
        .band_preset(5'd3), .fine_preset(zone_fine_preset), .track_preset(zone_track_preset),
        .band(zone_band), .fine(zone_fine), .prop(zone_prop), .track(zone_track),
        .tracking(zone_tracking), .handoff(zone_handoff)
    );

    klavik_ctrl ctrl (.in_vec(in_vec), .out_vec(out_vec));
    assign in_vec = {track_preset, fine_preset, band_preset, early, run, rst_n, clk};

    function automatic int ones(input logic [63:0] code);
        ones = 0;
        for (int bit_index = 0; bit_index < 64; bit_index++)
            ones += int'(code[bit_index]);
    endfunction

    function automatic bit thermometer(input logic [63:0] code);
        thermometer = ((code & (code + 64'd1)) == 64'd0);
    endfunction

    // Icarus 13 reports every concatenation as unknown through $isunknown, so an xor
    // reduction is used instead
    function automatic bit known(input logic [255:0] value);
        known = (^value) !== 1'bx;
    endfunction

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            errors++;
            $display("FAIL at %0t ns: %s", $time, message);
        end
    endtask

    // decisions change on the falling edge, as the retime flop delivers them
    task automatic decide(input logic value);
        @(negedge clk);
        early = value;
    endtask

    task automatic after_edge;
        @(posedge clk);
        #1;
    endtask

    // every output known and in thermometer form track_earlier every edge once reset is released
    always @(posedge clk) begin
        #2;
        if (rst_n === 1'b1) begin
            check(known({band, fine, prop, track, tracking, handoff}), "unknown output");
            check(known({zone_band, zone_fine, zone_prop, zone_track, zone_tracking, zone_handoff}),
                  "unknown output (zone_dut)");
            check(thermometer(fine), $sformatf("fine %h is not a thermometer code", fine));
            check(thermometer({32'd0, track}), $sformatf("track %h is not a thermometer code", track));
            check(thermometer(zone_fine) && thermometer({32'd0, zone_track}), "zone_dut not thermometer");
        end
    end

    int earlier, track_earlier, extra, spacing, last_handoff, handoff_count, lowest, highest;

    initial begin
        // reset with every input unknown
        rst_n = 1'b0;
        run = 1'bx;
        early = 1'bx;
        band_preset = 'x;
        fine_preset = 'x;
        track_preset = 'x;
        zone_run = 1'bx;
        zone_early = 1'bx;
        zone_fine_preset = 'x;
        zone_track_preset = 'x;
        repeat (3) @(posedge clk);
        #1;
        check(known({band, fine, prop, track, tracking, handoff}), "unknown output in reset");
        check(known(out_vec), "unknown out_vec in reset");
        check(band == 5'd16 && ones(fine) == 32 && ones({32'd0, track}) == 16 && prop == 2'b01 && !tracking && !handoff,
              "reset values");

        // presets load while run is low
        @(negedge clk);
        rst_n = 1'b1;
        run = 1'b0;
        early = 1'b0;
        band_preset = 5'd9;
        fine_preset = 7'd20;
        track_preset = 6'd11;
        zone_run = 1'b0;
        zone_early = 1'b0;
        zone_fine_preset = 7'd9;
        zone_track_preset = 6'd20;
        after_edge();
        check(band == 5'd9 && ones(fine) == 20 && ones({32'd0, track}) == 11 && prop == 2'b01 && !tracking,
              $sformatf("presets: band %0d fine %0d track %0d", band, ones(fine), ones({32'd0, track})));
        check(out_vec[4:0] == 5'd9 && ones(out_vec[68:5]) == 20 && out_vec[70:69] == 2'b01
              && ones({32'd0, out_vec[102:71]}) == 11 && out_vec[104:103] == 2'b00, "klavik_ctrl bit map");
        fine_preset = 7'd100;
        track_preset = 6'd40;
        after_edge();
        check(ones(fine) == 63 && ones({32'd0, track}) == 32, "presets above range are clamped");
        fine_preset = 7'd20;
        track_preset = 6'd11;
        after_edge();

        // one-edge latency in acquisition: the decision read at an edge moves fine at that edge
        @(negedge clk);
        run = 1'b1;
        early = 1'b0;
        #4.9;
        check(ones(fine) == 20, "fine moved before the edge that reads the decision");
        after_edge();
        check(ones(fine) == 23 && !tracking, $sformatf("late decision in acquisition gave fine %0d, not 23", ones(fine)));
        for (int cycle = 0; cycle < 5; cycle++) begin
            after_edge();
            check((ones(fine) == 23 || ones(fine) == 24) && !tracking,
                  $sformatf("fine %0d after %0d late decisions from 20", ones(fine), cycle + 2));
        end

        // gear shift on the first change of sign, then prop follows every decision from the next edge
        decide(1'b1);
        #4.9;
        check(!tracking && prop == 2'b01, "gear or prop moved before the edge");
        after_edge();
        check(tracking && prop == 2'b00, "first early decision must shift gear and clear prop");
        for (int cycle = 0; cycle < 8; cycle++) begin
            decide(cycle % 3 == 0);
            earlier = prop;
            #4.9;
            check(prop == earlier, "prop moved before the edge");
            after_edge();
            check(prop == (early ? 2'b00 : 2'b11), "prop must follow the decision read at this edge");
            check(tracking, "gear must stay in tracking");
        end

        // sigma-delta mean with the integrator held at 30 and a quarter
        force dut.integral = {6'd30, 8'd64};
        after_edge();
        extra = 0;
        for (int cycle = 0; cycle < 400; cycle++) begin
            decide(cycle % 2);
            after_edge();
            check(ones(fine) == 30 || ones(fine) == 31, $sformatf("fine %0d with integral 30.25", ones(fine)));
            extra += ones(fine) - 30;
        end
        check(extra == 100, $sformatf("fraction 1/4 gave %0d extra units in 400 cycles, not 100", extra));
        force dut.integral = {6'd30, 8'd192};
        extra = 0;
        for (int cycle = 0; cycle < 400; cycle++) begin
            decide(cycle % 2);
            after_edge();
            extra += ones(fine) - 30;
        end
        check(extra == 300, $sformatf("fraction 3/4 gave %0d extra units in 400 cycles, not 300", extra));
        release dut.integral;

        // hand-off at the top zone: track up one and fine down by the equivalent in the same cycle
        @(negedge clk);
        run = 1'b0;
        fine_preset = 7'd55;
        track_preset = 6'd16;
        after_edge();
        after_edge();
        @(negedge clk);
        run = 1'b1;
        early = 1'b0;
        handoff_count = 0;
        for (int cycle = 0; cycle < 30; cycle++) begin
            earlier = ones(fine);
            track_earlier = ones({32'd0, track});
            after_edge();
            if (handoff) begin
                handoff_count++;
                check(ones({32'd0, track}) == track_earlier + 1, "track must step up with the hand-off");
                check(earlier - ones(fine) >= 9 && earlier - ones(fine) <= 12,
                      $sformatf("fine fell by %0d at the hand-off, not 10.5 less the step", earlier - ones(fine)));
                check(ones(dut.fine) < 56, "fine left in the zone after the hand-off");
            end else begin
                check(ones({32'd0, track}) == track_earlier, "track moved without a hand-off");
            end
        end
        check(handoff_count == 1, $sformatf("%0d hand-offs from fine 55 with late decisions, not 1", handoff_count));

        // bottom zone, and the hold-off between hand-offs
        @(negedge clk);
        zone_run = 1'b1;
        zone_early = 1'b1;
        handoff_count = 0;
        last_handoff = -1;
        for (int cycle = 0; cycle < 4 * HOLDOFF; cycle++) begin
            track_earlier = ones({32'd0, zone_track});
            after_edge();
            if (zone_handoff) begin
                check(ones({32'd0, zone_track}) == track_earlier - 1, "track must step down with a bottom hand-off");
                if (last_handoff >= 0) begin
                    spacing = cycle - last_handoff;
                    check(spacing == HOLDOFF, $sformatf("hand-offs %0d cycles apart, hold-off is %0d", spacing, HOLDOFF));
                end
                last_handoff = cycle;
                handoff_count++;
            end
        end
        check(handoff_count == 4, $sformatf("%0d bottom hand-offs in %0d cycles, not 4", handoff_count, 4 * HOLDOFF));

        // saturation at both ends with the tracking bank at its end
        @(negedge clk);
        zone_run = 1'b0;
        zone_fine_preset = 7'd62;
        zone_track_preset = 6'd32;
        zone_early = 1'b0;
        after_edge();
        @(negedge clk);
        zone_run = 1'b1;
        lowest = 64;
        for (int cycle = 0; cycle < 600; cycle++) begin
            after_edge();
            if (ones(zone_fine) < lowest)
                lowest = ones(zone_fine);
            check(!zone_handoff, "hand-off with the tracking bank full");
        end
        check(lowest >= 62 && ones(zone_fine) == 64, $sformatf("top saturation: lowest %0d last %0d", lowest,
              ones(zone_fine)));
        @(negedge clk);
        zone_run = 1'b0;
        zone_fine_preset = 7'd1;
        zone_track_preset = 6'd0;
        after_edge();
        @(negedge clk);
        zone_run = 1'b1;
        zone_early = 1'b1;
        highest = 0;
        for (int cycle = 0; cycle < 600; cycle++) begin
            after_edge();
            if (ones(zone_fine) > highest)
                highest = ones(zone_fine);
        end
        check(highest <= 1 && ones(zone_fine) == 0, $sformatf("bottom saturation: highest %0d", highest));

        // asynchronous reset in the middle of a run
        #3;
        rst_n = 1'b0;
        #1;
        check(band == 5'd16 && ones(fine) == 32 && ones({32'd0, track}) == 16 && prop == 2'b01 && !tracking,
              "asynchronous reset");

        if (errors == 0)
            $display("loop_filter_tb PASS");
        else
            $fatal(1, "loop_filter_tb FAIL with %0d errors", errors);
        $finish;
    end

endmodule
