`timescale 1ns/1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pslverr,

    output logic        enable,
    output logic        standby_request,
    output logic        manual,
    output logic        hold,
    output logic        hold_next,
    output logic [4:0]  preset_band,
    output logic [6:0]  preset_fine,
    output logic [5:0]  preset_track,
    output logic [3:0]  divider_preset,
    output logic [1:0]  gear_override,
    output logic [1:0]  gear_override_next,
    output logic        gain_override_next,
    output logic [4:0]  kp_override_next,
    output logic [9:0]  ki_override_next,
    output logic [15:0] equivalent,
    output logic [7:0]  bias_wait,
    output logic [7:0]  oscillator_wait,

    input  logic        divider_update,
    input  logic [3:0]  divider_found,
    input  logic        equivalent_update,
    input  logic [15:0] equivalent_found,
    input  logic [31:0] status,
    input  logic [31:0] codes
);

    localparam logic [7:0] CTRL    = 8'h00;
    localparam logic [7:0] PRESET  = 8'h04;
    localparam logic [7:0] DIVIDER = 8'h08;
    localparam logic [7:0] GEAR    = 8'h0C;
    localparam logic [7:0] EQUIV   = 8'h10;
    localparam logic [7:0] STATUS  = 8'h14;
    localparam logic [7:0] CODES   = 8'h18;
    localparam logic [7:0] TIMING  = 8'h1C;

    logic        mapped, write;
    logic        gain_override;
    logic [4:0]  kp_override;
    logic [9:0]  ki_override;
    logic [31:0] read_value;

    always_comb begin
        mapped = 1'b1;
        case (paddr)
            CTRL:    read_value = {28'd0, hold, manual, standby_request, enable};
            PRESET:  read_value = {10'd0, preset_track, 1'b0, preset_fine, 3'd0, preset_band};
            DIVIDER: read_value = {28'd0, divider_preset};
            GEAR:    read_value = {6'd0, ki_override, 3'd0, kp_override, 5'd0, gain_override, gear_override};
            EQUIV:   read_value = {16'd0, equivalent};
            STATUS:  read_value = status;
            CODES:   read_value = codes;
            TIMING:  read_value = {16'd0, oscillator_wait, bias_wait};
            default: begin
                read_value = 32'd0;
                mapped = 1'b0;
            end
        endcase
    end

    assign write = psel && penable && pwrite;

    // values after this edge, for the copies that the sequencer and the loop filter register themselves
    assign hold_next = write && paddr == CTRL ? pwdata[3] : hold;
    assign gear_override_next = write && paddr == GEAR ? pwdata[1:0] : gear_override;
    assign gain_override_next = write && paddr == GEAR ? pwdata[2] : gain_override;
    assign kp_override_next = write && paddr == GEAR ? pwdata[12:8] : kp_override;
    assign ki_override_next = write && paddr == GEAR ? pwdata[25:16] : ki_override;

    // read data and error are registered in the setup phase, so every output of the block leaves a flop
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prdata <= 32'd0;
            pslverr <= 1'b0;
        end else if (psel && !penable) begin
            prdata <= pwrite ? 32'd0 : read_value;
            pslverr <= !mapped;
        end else begin
            prdata <= 32'd0;
            pslverr <= 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {hold, manual, standby_request, enable} <= 4'd0;
            preset_band <= 5'd16;
            preset_fine <= 7'd32;
            preset_track <= 6'd16;
            divider_preset <= 4'd0;
            gear_override <= 2'd0;
            gain_override <= 1'b0;
            kp_override <= 5'd0;
            ki_override <= 10'd0;
            equivalent <= 16'd10752;
            bias_wait <= 8'd20;
            oscillator_wait <= 8'd10;
        end else begin
            if (write && paddr == CTRL)
                {hold, manual, standby_request, enable} <= pwdata[3:0];
            if (write && paddr == PRESET) begin
                preset_band <= pwdata[4:0];
                preset_fine <= pwdata[14:8];
                preset_track <= pwdata[21:16];
            end
            // the search's choice wins over a write in the same edge, so a wake uses the preset the loop started on
            if (divider_update)
                divider_preset <= divider_found;
            else if (write && paddr == DIVIDER)
                divider_preset <= pwdata[3:0];
            gear_override <= gear_override_next;
            gain_override <= gain_override_next;
            kp_override <= kp_override_next;
            ki_override <= ki_override_next;
            if (write && paddr == EQUIV)
                equivalent <= pwdata[15:0];
            else if (equivalent_update)
                equivalent <= equivalent_found;
            if (write && paddr == TIMING) begin
                bias_wait <= pwdata[7:0];
                oscillator_wait <= pwdata[15:8];
            end
        end
    end

endmodule
