// Model's CDS results of one row read with the exposure deck's timing under steady light.
`timescale 1ns/1ps
`include "model_parameters.svh"
module steady_tb;

    parameter int ROW = 15;
    parameter real DARK_RATE = 0.0;   // photodiode discharge rate of the dark exposure, V/us
    parameter real LIT_RATE = 0.1;    // the same under steady light

    localparam real FIRST_NS = 500.0;
    localparam real PERIOD_NS = 6600.0;
    localparam int READ_CYCLE = 2;    // reads the exposure that the previous cycle's reset started

    logic [15:0] sel = '0;
    logic [15:0] rst = '1;
    logic fb_en = 1'b0, shsb = 1'b1, shst = 1'b0, shrb = 1'b1, shrt = 1'b0;
    real dark_light [16];
    real lit_light [16];
    real reset_offset [16];
    real dark_outr, dark_outs, lit_outr, lit_outs;
    real dark_gate [16];
    real lit_gate [16];
    integer table_file;

    // TWO PIXELS UNDER ONE SEQUENCE
    column_model #(`MODEL_PARAMETERS) dark (
        .sel(sel), .rst(rst), .fb_en(fb_en), .shsb(shsb), .shst(shst), .shrb(shrb), .shrt(shrt),
        .light(dark_light), .reset_offset(reset_offset), .outr(dark_outr), .outs(dark_outs), .gate(dark_gate)
    );

    column_model #(`MODEL_PARAMETERS) lit (
        .sel(sel), .rst(rst), .fb_en(fb_en), .shsb(shsb), .shst(shst), .shrb(shrb), .shrt(shrt),
        .light(lit_light), .reset_offset(reset_offset), .outr(lit_outr), .outs(lit_outs), .gate(lit_gate)
    );

    // READ CYCLES
    // The deck's edges from SEL: FB_EN and SHS tracking at 0.1 us, the signal sample's bottom plate
    // at 2.2 us and top gate at 2.25 us, RST from 2.3 to 2.8 us with SHR tracking after it, the
    // reset sample's bottom plate at 5.0 us and top gate at 5.05 us, and the deselect at 5.1 us.
    initial begin
        foreach (dark_light[index]) begin
            dark_light[index] = 0.0;
            lit_light[index] = 0.0;
            reset_offset[index] = 0.0;
        end
        dark_light[ROW] = DARK_RATE;
        lit_light[ROW] = LIT_RATE;
        #300 rst[ROW] = 1'b0;
        #(FIRST_NS - 300.0);
        for (int cycle = 0; cycle <= READ_CYCLE; cycle++) begin
            sel[ROW] = 1'b1;
            #100 fb_en = 1'b1;
            shst = 1'b1;
            #2100 shsb = 1'b0;
            #50 shst = 1'b0;
            #50 shsb = 1'b1;
            rst[ROW] = 1'b1;
            #500 rst[ROW] = 1'b0;
            shrt = 1'b1;
            #2200 shrb = 1'b0;
            #50 shrt = 1'b0;
            #50 shrb = 1'b1;
            sel[ROW] = 1'b0;
            fb_en = 1'b0;
            #100;
            if (cycle == READ_CYCLE) begin
                table_file = $fopen("steady_model.txt", "w");
                $fdisplay(table_file, "rate cds");
                $fdisplay(table_file, "%.9f %.9f", DARK_RATE, dark_outr - dark_outs);
                $fdisplay(table_file, "%.9f %.9f", LIT_RATE, lit_outr - lit_outs);
                $fclose(table_file);
                $finish;
            end
            #1400;
        end
    end

endmodule
