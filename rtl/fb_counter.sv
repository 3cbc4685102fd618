`timescale 1ns/1ps

module fb_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             fb,
    input  logic             rst_n,
    input  logic             div_rst_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] fb_binary, fb_next, fb_gray, first, second;
    logic             fb_rst_n;

    // The feedback counter is cleared while the divider is held, when fb has no edges, so its reset
    // is released with no removal hazard and every count starts from a known value.
    assign fb_rst_n = rst_n && div_rst_n;
    assign fb_next = fb_binary + 1'b1;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray <= fb_next ^ (fb_next >> 1);
        end
    end

    // reference domain, two flops on the Gray code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= '0;
            second <= '0;
        end else begin
            first <= fb_gray;
            second <= first;
        end
    end

    function automatic logic [WIDTH-1:0] binary(input logic [WIDTH-1:0] gray);
        binary[WIDTH-1] = gray[WIDTH-1];
        for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
    endfunction

    assign count = binary(second);

endmodule
