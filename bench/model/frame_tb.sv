// Full frames of the column model under the sequencer, at several exposures in both modes.
`timescale 1ns/1ps
`include "model_parameters.svh"
module frame_tb;

    parameter int EXPOSURES = 6;
    parameter real FLASH_NS = 1000.0;   // exposure of every row at once, after the frame's resets

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [1:0]  op = 2'b00;
    logic        fb_mode = 1'b1;
    logic [3:0]  row = '0;
    logic [15:0] sel, rst;
    logic        fb_en, shsb, shst, shrb, shrt, busy, out_valid;
    logic [3:0]  out_row, busy_starts;
    logic        out_single;
    real         light [16];
    real         reset_offset [16];
    real         outr, outs;
    real         gate [16];
    real         drop;
    integer      table_file;

    sequencer sequencer (.*);

    column_model #(`MODEL_PARAMETERS) model (.*);

    always #25 clk = ~clk;  // edges on the 5 ns grid, half a step from the model's

    task automatic command(input logic [3:0] target, input logic reset_only);
        @(negedge clk);
        row = target;
        op = reset_only ? 2'b01 : 2'b00;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait (!busy);
    endtask

    // READ RESULTS
    // Each pair is taken on the clock after out_valid rises, as a next stage on clk would take it,
    // with the model's own settled result beside it.
    always @(posedge out_valid) begin
        @(posedge clk);
        $fdisplay(table_file, "%0d %0d %.6f %.9f %.9f", fb_mode, out_row, drop, outr - outs,
                  model.settled_cds(out_row, drop, fb_mode));
    end

    // FRAMES
    // Every row is reset by a reset command, then all are exposed by one flash, then read in order.
    initial begin
        table_file = $fopen("frame.txt", "w");
        $fdisplay(table_file, "mode row drop cds settled");
        foreach (light[index]) begin
            light[index] = 0.0;
            reset_offset[index] = 0.0;
        end
        #500 rst_n = 1'b1;
        #500;
        for (int mode = 1; mode >= 0; mode--) begin
            fb_mode = mode[0];
            for (int exposure = 0; exposure < EXPOSURES; exposure++) begin
                drop = real'(exposure) / (EXPOSURES - 1);
                for (int target = 0; target < 16; target++)
                    command(4'(target), 1'b1);
                foreach (light[index]) light[index] = drop / (FLASH_NS * 1.0e-3);
                #(FLASH_NS);
                foreach (light[index]) light[index] = 0.0;
                for (int target = 0; target < 16; target++)
                    command(4'(target), 1'b0);
                #500;
            end
        end
        $fclose(table_file);
        $finish;
    end

endmodule
