`timescale 1ns/1fs

// klavik_ctrl for the loop decks: the Icarus shim of d_cosim passes each port as one 32-bit word and hangs on a
// wider one, so the output vector leaves in slices of 32 bits at most, listed from the top to keep the bit order.
// The APB writes come from the run's script (loop_script.svh in the run folder).
module klavik_ctrl_bench (
    input  logic [3:0]  in_ports,
    output logic [24:0] out_152_128,
    output logic [31:0] out_127_96,
    output logic [31:0] out_95_64,
    output logic [31:0] out_63_32,
    output logic [31:0] out_31_0
);

    `include "loop_script.svh"

    localparam realtime BOOT_HALF_PERIOD = 0.01;

    logic         clk, rst_n, ref_clk, ref_rst_n, booting, boot_clk, boot_rst_n;
    logic         psel, penable, pwrite;
    logic [7:0]   paddr;
    logic [31:0]  pwdata;
    logic [152:0] out_vec, driven;

    assign ref_clk = in_ports[0];
    assign ref_rst_n = in_ports[1];
    assign clk = booting ? boot_clk : ref_clk;
    assign rst_n = booting ? boot_rst_n : ref_rst_n;

    klavik_ctrl ctrl (
        .in_vec({pwdata, paddr, pwrite, penable, psel, in_ports[3], in_ports[2], rst_n, clk}),
        .out_vec(out_vec)
    );

    // scripted masters, one on the boot clock and one on the reference
    logic        boot_psel, boot_penable, ref_psel, ref_penable;
    logic [7:0]  boot_paddr, ref_paddr;
    logic [31:0] boot_pwdata, ref_pwdata;
    int          boot_cycle, boot_entry, ref_cycle, ref_entry;

    // an entry is {boot phase, cycle[31:0], address[7:0], data[31:0]}
    function automatic logic entry_boot(input int index);
        logic [72:0] entry;
        entry = script(index);
        entry_boot = entry[72];
    endfunction

    function automatic int entry_cycle(input int index);
        logic [72:0] entry;
        entry = script(index);
        entry_cycle = int'(entry[71:40]);
    endfunction

    function automatic logic [39:0] entry_write(input int index);
        logic [72:0] entry;
        entry = script(index);
        entry_write = entry[39:0];
    endfunction

    function automatic int next_entry(input int start, input logic boot_phase);
        next_entry = start;
        while (next_entry < ENTRIES && entry_boot(next_entry) != boot_phase)
            next_entry++;
    endfunction

    always_ff @(posedge boot_clk or negedge boot_rst_n) begin
        if (!boot_rst_n) begin
            boot_cycle <= 0;
            boot_entry <= next_entry(0, 1'b1);
            {boot_psel, boot_penable, boot_paddr, boot_pwdata} <= '0;
        end else begin
            boot_cycle <= boot_cycle + 1;
            if (boot_psel && !boot_penable)
                boot_penable <= 1'b1;
            else if (boot_psel) begin
                {boot_psel, boot_penable} <= 2'b00;
                boot_entry <= next_entry(boot_entry + 1, 1'b1);
            end else if (boot_entry < ENTRIES && boot_cycle >= entry_cycle(boot_entry)) begin
                boot_psel <= 1'b1;
                {boot_paddr, boot_pwdata} <= entry_write(boot_entry);
            end
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_cycle <= 0;
            ref_entry <= next_entry(0, 1'b0);
            {ref_psel, ref_penable, ref_paddr, ref_pwdata} <= '0;
        end else if (!booting) begin
            ref_cycle <= ref_cycle + 1;
            if (ref_psel && !ref_penable)
                ref_penable <= 1'b1;
            else if (ref_psel) begin
                {ref_psel, ref_penable} <= 2'b00;
                ref_entry <= next_entry(ref_entry + 1, 1'b0);
            end else if (ref_entry < ENTRIES && ref_cycle >= entry_cycle(ref_entry)) begin
                ref_psel <= 1'b1;
                {ref_paddr, ref_pwdata} <= entry_write(ref_entry);
            end
        end
    end

    assign psel = booting ? boot_psel : ref_psel;
    assign penable = booting ? boot_penable : ref_penable;
    assign pwrite = psel;
    assign paddr = booting ? boot_paddr : ref_paddr;
    assign pwdata = booting ? boot_pwdata : ref_pwdata;

    // A run that starts from settled voltages needs the logic in its held state from the first instant, so the
    // outputs hold those codes and enables while the logic is reset and configured on a fast clock of its own,
    // and the logic takes over only once it drives the same.
    initial begin
        booting = BOOT;
        boot_clk = 1'b0;
        boot_rst_n = 1'b0;
        if (BOOT) begin
            #(BOOT_HALF_PERIOD) boot_rst_n = 1'b1;
            repeat (BOOT_CYCLES) begin
                #(BOOT_HALF_PERIOD) boot_clk = 1'b1;
                #(BOOT_HALF_PERIOD) boot_clk = 1'b0;
            end
            #(BOOT_HALF_PERIOD);
            if (out_vec[113:0] !== HELD[113:0])
                $display("error: after the boot the logic drives %h, not the held %h", out_vec[113:0], HELD[113:0]);
            booting = 1'b0;
        end
    end

    assign driven = booting ? HELD : out_vec;
    assign {out_152_128, out_127_96, out_95_64, out_63_32, out_31_0} = driven;

endmodule
