// Sample pairs and delta-reset reads of one row of the column model under the sequencer and steady light.
`timescale 1ns/1ps
`include "model_parameters.svh"
module nondestructive_tb;

    parameter int ROW = 15;
    parameter real RATE = 0.1;           // photodiode discharge rate, V/us

    localparam int CYCLES = 3;
    localparam int MAX_CLOCKS = 2000;
    localparam logic [1:0] READ = 2'b00, RESET = 2'b01, SAMPLE = 2'b10;

    // Reset level of each reset against V_RESET, the reset command's and the read's of each cycle in
    // turn, the same amounts as the transistor bench's.
    // numpy.random.default_rng(RESET_SEED).normal(0, 5e-3, 6)
    localparam int RESET_SEED = 16;
    real reset_offsets [2 * CYCLES] = '{-2.97361849e-03, 3.15391744e-03, 5.19677062e-03, 5.15460872e-03, 9.08923049e-03, -1.92594690e-03};

    // Wait between the two sample commands, ns. With RATE the pair spans 0.36 V, and the read's
    // signal sample, 8.35 us after the reset command, stays inside the 1 V window.
    localparam real WAIT = 1200.0;

    // CLOCK, DESIGN AND MODEL
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [3:0]  row = 4'(ROW);
    logic [1:0]  op = READ;
    logic        fb_mode = 1'b1;
    logic [15:0] sel, rst;
    logic        fb_en, shsb, shst, shrb, shrt, busy, out_valid, out_single;
    logic [3:0]  out_row, busy_starts;
    real         light [16];
    real         reset_offset [16];
    real         outr, outs;
    real         gate [16];

    sequencer sequencer (.*);

    column_model #(`MODEL_PARAMETERS) model (.*);

    always #25 clk = ~clk;  // edges on the 5 ns grid, half a step from the model's

    int clocks = 0;
    always @(posedge clk) begin
        clocks++;
        if (clocks > MAX_CLOCKS)
            $fatal(1, "bench ran past %0d clocks", MAX_CLOCKS);
    end

    task automatic command(input logic [1:0] kind);
        @(negedge clk);
        op = kind;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait (!busy);
    endtask

    // RECORDS
    real reset_level [2 * CYCLES], reset_time [2 * CYCLES];
    real sample_level [2 * CYCLES], sample_time [2 * CYCLES], sample_out [2 * CYCLES];
    real signal_level [CYCLES], signal_time [CYCLES];
    real reset_sample_level [CYCLES], reset_sample_time [CYCLES];
    real cds [CYCLES], signal_out [CYCLES];
    int  resets = 0, samples = 0, signals = 0, reset_samples = 0, singles = 0, pairs = 0;

    // PD is taken 50 ns after RST opens, on the model's last step before the reset command deselects.
    always @(negedge rst[ROW]) if (rst_n) begin
        reset_time[resets] = $realtime;
        #50 reset_level[resets] = gate[ROW];
        resets++;
    end

    always @(negedge shsb) begin
        if (op == SAMPLE) begin
            sample_level[samples] = gate[ROW];
            sample_time[samples++] = $realtime;
        end else begin
            signal_level[signals] = gate[ROW];
            signal_time[signals++] = $realtime;
        end
    end

    always @(negedge shrb) begin
        reset_sample_level[reset_samples] = gate[ROW];
        reset_sample_time[reset_samples++] = $realtime;
    end

    // Held results are taken on the clock after out_valid rises, as a next stage on clk would take them.
    always @(posedge out_valid) begin
        @(posedge clk);
        if (out_single)
            sample_out[singles++] = outs;
        else begin
            signal_out[pairs] = outs;
            cds[pairs++] = outr - outs;
        end
    end

    // CYCLES
    // Each cycle is a reset command, two sample commands around a wait, and a read. The reset level
    // moves before every reset, so the cycles differ in their reset levels alone.
    initial begin
        foreach (light[index]) begin
            light[index] = 0.0;
            reset_offset[index] = 0.0;
        end
        light[ROW] = RATE;
        #500 rst_n = 1'b1;
        #500;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            reset_offset[ROW] = reset_offsets[2 * cycle];
            command(RESET);
            command(SAMPLE);
            #(WAIT);
            command(SAMPLE);
            reset_offset[ROW] = reset_offsets[2 * cycle + 1];
            command(READ);
        end
        repeat (2) @(posedge clk);
        if (resets != 2 * CYCLES || samples != 2 * CYCLES || singles != 2 * CYCLES || signals != CYCLES
                || reset_samples != CYCLES || pairs != CYCLES)
            $fatal(1, "counted %0d resets, %0d samples, %0d held samples, %0d signal samples, %0d reset samples, %0d pairs",
                   resets, samples, singles, signals, reset_samples, pairs);
        write_table();
        write_transfer();
        $finish;
    end

    // TABLE
    task automatic write_table;
        integer table_file;
        table_file = $fopen("ndr.txt", "w");
        $fdisplay(table_file, "reset_v first_v second_v signal_v reset_sample_v next_reset_v first_out second_out %s",
                  "signal_out cds t_reset_end t_first t_second t_signal t_reset_sample t_next_reset_end");
        for (int cycle = 0; cycle < CYCLES; cycle++)
            $fdisplay(table_file, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e",
                      reset_level[2 * cycle], sample_level[2 * cycle], sample_level[2 * cycle + 1],
                      signal_level[cycle], reset_sample_level[cycle], reset_level[2 * cycle + 1], sample_out[2 * cycle],
                      sample_out[2 * cycle + 1], signal_out[cycle], cds[cycle], reset_time[2 * cycle] * 1e-9,
                      sample_time[2 * cycle] * 1e-9, sample_time[2 * cycle + 1] * 1e-9, signal_time[cycle] * 1e-9,
                      reset_sample_time[cycle] * 1e-9, reset_time[2 * cycle + 1] * 1e-9);
        $fclose(table_file);
    endtask

    // TRANSFER CURVE
    // Z of the row held with the loop closed, settled, from 1 V below the reset level to 50 mV above
    // it, which the held samples are referred to the gate through.
    task automatic write_transfer;
        integer table_file;
        real level;
        table_file = $fopen("transfer.txt", "w");
        $fdisplay(table_file, "gate out");
        for (int point = 0; point <= 105; point++) begin
            level = model.V_RESET - 1.0 + 0.01 * point;
            $fdisplay(table_file, "%.9e %.9e", level, model.R_LOAD * model.K_COPY
                      * (model.drain_current(level, model.drain_voltage(ROW, level, 1'b1)) + model.I_EXCESS));
        end
        $fclose(table_file);
    endtask

endmodule
