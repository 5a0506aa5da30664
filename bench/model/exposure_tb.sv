// Model's settled CDS results of one row for the exposures that the transistor deck measured.
`timescale 1ns/1ps
`include "model_parameters.svh"
module exposure_tb;

    parameter int ROW = 15;
    parameter real DARK = 0.0;    // gate drop of each exposure, V
    parameter real FIRST = 0.45;
    parameter real SECOND = 0.9;

    logic [15:0] sel = '0;
    logic [15:0] rst = '0;
    real light [16];
    real reset_offset [16];
    real outr, outs;
    real gate [16];
    integer table_file;

    column_model #(`MODEL_PARAMETERS) model (
        .sel(sel), .rst(rst), .fb_en(1'b1), .shsb(1'b1), .shst(1'b0), .shrb(1'b1), .shrt(1'b0),
        .light(light), .reset_offset(reset_offset), .outr(outr), .outs(outs), .gate(gate)
    );

    initial begin
        foreach (light[index]) begin
            light[index] = 0.0;
            reset_offset[index] = 0.0;
        end
        table_file = $fopen("exposure_model.txt", "w");
        $fdisplay(table_file, "drop cds");
        $fdisplay(table_file, "%.9f %.9f", DARK, model.settled_cds(ROW, DARK, 1'b1));
        $fdisplay(table_file, "%.9f %.9f", FIRST, model.settled_cds(ROW, FIRST, 1'b1));
        $fdisplay(table_file, "%.9f %.9f", SECOND, model.settled_cds(ROW, SECOND, 1'b1));
        $fdisplay(table_file, "%.9f %.9f", 1.0, model.settled_cds(ROW, 1.0, 1'b1));
        $fdisplay(table_file, "%.9f %.9f", 0.0, model.settled_cds(ROW, 0.0, 1'b1));
        $fclose(table_file);
        $finish;
    end

endmodule
