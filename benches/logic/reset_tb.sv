`timescale 1ns/1ps

module reset_tb;

    logic         clk, rst_n, early, fb, psel, penable, pwrite;
    logic [7:0]   paddr;
    logic [31:0]  pwdata;
    logic [152:0] out_vec, unknown;

    klavik_ctrl dut (.in_vec({pwdata, paddr, pwrite, penable, psel, fb, early, rst_n, clk}), .out_vec(out_vec));

    // x or z in each bit, with no reduction that Icarus folds to a single unknown
    function automatic logic [152:0] unknown_bits(input logic [152:0] value);
        for (int bit_index = 0; bit_index < 153; bit_index++)
            unknown_bits[bit_index] = value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1;
    endfunction

    function automatic int ones(input logic [152:0] value);
        ones = 0;
        for (int bit_index = 0; bit_index < 153; bit_index++)
            ones += int'(value[bit_index]);
    endfunction

    initial begin
        {clk, early, fb, psel, penable, pwrite} = 'x;
        paddr = 'x;
        pwdata = 'x;
        rst_n = 1'bx;
        unknown = '0;

        // reset asserted from an unknown level, clocks unknown
        #1 rst_n = 1'b0;
        #4 unknown |= unknown_bits(out_vec);

        // one clock edge with reset still low and the inputs still unknown
        #5 clk = 1'b0;
        #5 clk = 1'b1;
        #1 unknown |= unknown_bits(out_vec);

        // known inputs, reset released between edges, then eight reference cycles with feedback edges
        {early, fb, psel, penable, pwrite} = '0;
        paddr = '0;
        pwdata = '0;
        #4 clk = 1'b0;
        #2 rst_n = 1'b1;
        repeat (8) begin
            #3 clk = 1'b1;
            #1 unknown |= unknown_bits(out_vec);
            #1 fb = 1'b1;
            #2 fb = 1'b0;
            #1 clk = 1'b0;
            #2;
        end
        $display("reset_unknowns = %0d", ones(unknown));
        $finish;
    end

endmodule
