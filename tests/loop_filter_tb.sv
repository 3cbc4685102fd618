`timescale 1ns/1ps

module loop_filter_tb;

    logic         clk = 1'b0, rst_n, early = 1'b0, fb = 1'b0, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]   paddr = '0;
    logic [31:0]  pwdata = '0, value;
    logic [152:0] out_vec;
    real          phase_ps = 60.0, offset_mhz = 8.0, frequency_mhz;
    int           errors = 0, handoffs = 0, locked_at, gear_at;
    integer       seed = 7;

    klavik_ctrl dut (.in_vec({pwdata, paddr, pwrite, penable, psel, fb, early, rst_n, clk}), .out_vec(out_vec));

    always #5 clk = ~clk;

    function automatic int ones(input logic [63:0] code);
        ones = 0;
        for (int bit_index = 0; bit_index < 64; bit_index++)
            ones += int'(code[bit_index]);
    endfunction

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            errors++;
            $display("FAIL at %0t ns: %s", $time, message);
        end
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        @(negedge clk);
        {psel, penable, pwrite, paddr, pwdata} = {3'b101, address, data};
        @(negedge clk);
        penable = 1'b1;
        @(negedge clk);
        {psel, penable, pwrite} = '0;
    endtask

    task automatic read(input logic [7:0] address, output logic [31:0] data, output logic error);
        @(negedge clk);
        {psel, penable, pwrite, paddr} = {3'b100, address};
        @(negedge clk);
        penable = 1'b1;
        #1 {data, error} = {out_vec[145:114], out_vec[146]};
        @(negedge clk);
        {psel, penable} = '0;
    endtask

    // Plant with the group steps near tt. The codes apply right after an edge, and the phase (feedback minus
    // reference) reached at the next edge sets the decision that is retimed on the falling edge. The decision sees
    // 0.5 ps rms of jitter, because the tracking gear limit-cycles with runs of 7 on a noiseless phase and then
    // never finds the 16 sign changes that lock needs.
    always @(posedge clk) begin
        #0.5;
        frequency_mhz = 13.0 * (out_vec[4:0] - 16.0) + 0.4 * (ones(out_vec[68:5]) - 32.0)
                      + 0.06 * (ones({62'd0, out_vec[70:69]}) - 1.0) + 4.8 * (ones({32'd0, out_vec[102:71]}) - 16.0)
                      + offset_mhz;
        if (out_vec[109]) begin
            phase_ps = phase_ps - 3.125 * frequency_mhz;
            #2 fb = 1'b1;
            #3 fb = 1'b0;
        end
        if (out_vec[104])
            handoffs++;
    end

    always @(negedge clk)
        early = phase_ps + $dist_normal(seed, 0, 500) / 1000.0 < 0.0;

    initial begin
        logic error;

        rst_n = 1'b0;
        #23 rst_n = 1'b1;

        // manual start, codes held
        write(8'h04, {10'd0, 6'd16, 1'b0, 7'd20, 3'd0, 5'd16});
        write(8'h1C, 32'd0);
        // the plant's own equivalent, 4.8 MHz over 0.4 MHz in 1/1024 fine unit
        write(8'h10, 32'd12288);
        write(8'h00, 32'hD);
        repeat (10) @(posedge clk);
        #1;
        check(out_vec[151:147] == 5'd13 && ones(out_vec[68:5]) == 20 && out_vec[70:69] == 2'b01 && out_vec[109],
              "hold keeps the presets with the divider running");

        // loop released: gear shift, then lock
        write(8'h00, 32'h5);
        gear_at = -1;
        locked_at = -1;
        for (int cycle = 0; cycle < 1000; cycle++) begin
            @(posedge clk);
            #1;
            if (gear_at < 0 && out_vec[103])
                gear_at = cycle;
            if (locked_at < 0 && out_vec[105])
                locked_at = cycle;
        end
        check(gear_at > 0 && locked_at > gear_at, $sformatf("gear at %0d, lock at %0d", gear_at, locked_at));
        check(out_vec[105] && phase_ps < 20.0 && phase_ps > -20.0, $sformatf("lock held at %.1f ps", phase_ps));

        // gear override and read-back
        write(8'h0C, 32'h1);
        repeat (3) @(posedge clk);
        #1 check(!out_vec[103], "override to acquisition");
        write(8'h0C, 32'h2);
        repeat (3) @(posedge clk);
        #1 check(out_vec[103], "override to tracking");
        // lock returns with the gear
        for (int cycle = 0; cycle < 200 && !out_vec[105]; cycle++)
            @(posedge clk) #1;
        read(8'h14, value, error);
        check(value[5:0] == 6'h27 && !error, $sformatf("STATUS %h", value));
        read(8'h40, value, error);
        check(error, "pslverr on an unmapped address");
        write(8'h0C, 32'h0);

        // a drift within the tracking gear's slew walks the fine code from about 12 into the bottom zone, and the
        // hand-off keeps lock
        for (int cycle = 0; cycle < 7000; cycle++) begin
            @(posedge clk);
            offset_mhz = offset_mhz + 0.0003;
        end
        #1 check(handoffs == 1 && ones({32'd0, out_vec[102:71]}) == 15 && out_vec[105],
                 $sformatf("%0d hand-offs, lock %b", handoffs, out_vec[105]));

        if (errors == 0)
            $display("loop_filter_tb PASS");
        else
            $fatal(1, "loop_filter_tb FAIL with %0d errors", errors);
        $finish;
    end

endmodule
