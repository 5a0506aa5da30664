// Model transfer curve on one row, driven as the transistor staircase deck drives the column.
`timescale 1ns/1ps
`include "model_parameters.svh"
module transfer_tb;

    parameter int ROW = 0;
    parameter bit FEEDBACK = 1'b1;
    parameter int LEVELS = 6;
    parameter real LEVEL_STEP = 0.2;  // V of gate between levels

    localparam real FIRST_LEVEL_NS = 2200.0;
    localparam real LEVEL_NS = 1700.0;
    localparam real EDGE_NS = 10.0;

    logic [15:0] sel, rst;
    logic fb_en, shsb, shst, shrb, shrt;
    real light [16];
    real reset_offset [16];
    real outr, outs;
    real gate [16];
    integer table_file;

    column_model #(`MODEL_PARAMETERS) model (.*);

    // RESET SAMPLE
    // Row selected and FB_EN held throughout, photodiode held at the reset level for 1 us.
    initial begin
        foreach (light[row]) begin
            light[row] = 0.0;
            reset_offset[row] = 0.0;
        end
        sel = 16'(1) << ROW;
        fb_en = FEEDBACK;
        rst = 16'(1) << ROW;
        shrt = 1'b1;
        shrb = 1'b1;
        shst = 1'b1;
        shsb = 1'b1;
        #1000 rst = '0;
        #1000 shrb = 1'b0;
        #50 shrt = 1'b0;
        #50 shrb = 1'b1;
    end

    // SIGNAL STAIRCASE
    // Each level starts with a 10 ns discharge of one step, settles for 1.5 us and is sampled.
    initial begin
        table_file = $fopen("transfer_model.txt", "w");
        $fdisplay(table_file, "level gate cds");
        for (int level = 0; level < LEVELS; level++) begin
            #(FIRST_LEVEL_NS + level * LEVEL_NS - $realtime);
            if (level > 0) begin
                shst = 1'b1;
                light[ROW] = LEVEL_STEP / (EDGE_NS * 1.0e-3);
                #(EDGE_NS) light[ROW] = 0.0;
            end
            #(FIRST_LEVEL_NS + level * LEVEL_NS + 1500.0 - $realtime) shsb = 1'b0;
            #50 shst = 1'b0;
            #50 shsb = 1'b1;
            #50 $fdisplay(table_file, "%0d %.9f %.9f", level, gate[ROW], outr - outs);
        end
        $fclose(table_file);
        $finish;
    end

endmodule
