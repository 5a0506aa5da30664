// Sequencer behind one input vector and two output vectors, for ngspice's d_cosim.
`timescale 1ns/1ps
module sequencer_cosim (
    input  wire [9:0]  inputs,   // fb_mode op[1:0] row[3:0] start rst_n clk
    output wire [31:0] rows,     // rst[15:0] sel[15:0]
    output wire [5:0]  control   // busy shrt shrb shst shsb fb_en
);

    // d_cosim with Icarus passes at most 32 bits through one port, so the 38 outputs take two ports.

    logic [15:0] sel;
    logic [15:0] rst;
    logic        fb_en, shsb, shst, shrb, shrt, busy;

    sequencer core (
        .clk         (inputs[0]),
        .rst_n       (inputs[1]),
        .start       (inputs[2]),
        .row         (inputs[6:3]),
        .op          (inputs[8:7]),
        .fb_mode     (inputs[9]),
        .sel         (sel),
        .rst         (rst),
        .fb_en       (fb_en),
        .shsb        (shsb),
        .shst        (shst),
        .shrb        (shrb),
        .shrt        (shrt),
        .busy        (busy),
        .out_valid   (),
        .out_row     (),
        .busy_starts (),
        .out_single  ()
    );

    assign rows    = {rst, sel};
    assign control = {busy, shrt, shrb, shst, shsb, fb_en};

endmodule
