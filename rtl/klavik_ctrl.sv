`timescale 1ns/1ps

module klavik_ctrl (
    input  logic [21:0]  in_vec,
    output logic [104:0] out_vec
);

    logic [4:0]  band;
    logic [63:0] fine;
    logic [1:0]  prop;
    logic [31:0] track;
    logic        tracking, handoff;

    loop_filter filter (
        .clk          (in_vec[0]),
        .rst_n        (in_vec[1]),
        .run          (in_vec[2]),
        .early        (in_vec[3]),
        .band_preset  (in_vec[8:4]),
        .fine_preset  (in_vec[15:9]),
        .track_preset (in_vec[21:16]),
        .band         (band),
        .fine         (fine),
        .prop         (prop),
        .track        (track),
        .tracking     (tracking),
        .handoff      (handoff)
    );

    assign out_vec = {handoff, tracking, track, prop, fine, band};

endmodule
