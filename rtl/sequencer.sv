// Row sequencer of the pixel column readout, one command at a time at 20 MHz.
`timescale 1ns/1ps
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,     // one-cycle command strobe, taken while idle
    input  logic [3:0]  row,
    input  logic [1:0]  op,        // 00 read, 01 reset command, 10 sample command, 11 not taken
    input  logic        fb_mode,   // 1 drain feedback, 0 plain conveyor
    output logic [15:0] sel,
    output logic [15:0] rst,
    output logic        fb_en,
    output logic        shsb,
    output logic        shst,
    output logic        shrb,
    output logic        shrt,
    output logic        busy,         // a command runs, or reset is not yet released
    output logic        out_valid,    // OUTR and OUTS hold a read's CDS pair, or OUTS a sample
    output logic [3:0]  out_row,      // row of that result
    output logic        out_single,   // OUTS alone holds a sample command's sample, OUTR is stale
    output logic [3:0]  busy_starts   // starts ignored while busy, saturates at 15
);

    // READ TIMELINE (clock cycles from SEL)
    localparam int unsigned FB_ON      = 2;    // 0.1 us
    localparam int unsigned SIG_TRACK  = 2;    // SHS tracks
    localparam int unsigned SIG_BOTTOM = 44;   // 2.2 us
    localparam int unsigned SIG_TOP    = 45;
    localparam int unsigned SIG_HOLD   = 46;
    localparam int unsigned RST_ON     = 46;   // 2.3 us
    localparam int unsigned RST_OFF    = 56;   // 2.8 us
    localparam int unsigned RST_TRACK  = 56;
    localparam int unsigned RST_BOTTOM = 100;  // 5.0 us
    localparam int unsigned RST_TOP    = 101;
    localparam int unsigned DESELECT   = 102;  // 5.1 us

    // RESET-COMMAND TIMELINE
    // The read's own steps up to the end of RST, so that PD is left with its drain where a read
    // leaves it. A reset with the row unselected would put the select kick into the next read.
    localparam int unsigned ONLY_DESELECT = 57;  // 2.85 us, one clock after RST

    // SAMPLE-COMMAND TIMELINE
    // The read's signal sample alone. The row deselects on the clock that SHSB returns, as a read
    // deselects on the clock that SHRB returns.
    localparam int unsigned SAMPLE_DESELECT = 46;  // 2.3 us

    // COMMANDS
    localparam logic [1:0] READ   = 2'b00;
    localparam logic [1:0] RESET  = 2'b01;
    localparam logic [1:0] SAMPLE = 2'b10;

    logic       running;
    logic [6:0] count;
    logic [3:0] row_held;
    logic [1:0] op_held;
    logic [6:0] last_count;
    logic       fb_held;

    // RESET RELEASE
    // rst_n resets every flip-flop at once, but its release reaches them through two flip-flops on
    // clk, so none of them leaves reset during a clock edge. busy is high in those two clocks.
    logic [1:0] release_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign reset_n = release_sync[1];

    // A start is taken only once reset is released.
    assign busy = running || !reset_n;

    // COMMAND COUNTER
    // A start with op 2'b11 is no command and is dropped while idle.
    always_comb begin
        case (op_held)
            RESET:   last_count = 7'(ONLY_DESELECT);
            SAMPLE:  last_count = 7'(SAMPLE_DESELECT);
            default: last_count = 7'(DESELECT);
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            running  <= 1'b0;
            count    <= '0;
            row_held <= '0;
            op_held  <= READ;
            fb_held  <= 1'b0;
        end else if (!running) begin
            if (start && op != 2'b11) begin
                running  <= 1'b1;
                count    <= '0;
                row_held <= row;
                op_held  <= op;
                fb_held  <= fb_mode;
            end
        end else if (count == last_count) begin
            running  <= 1'b0;
            count    <= '0;
        end else begin
            count <= count + 7'd1;
        end
    end

    // OUTPUT DECODE
    logic        sel_next;
    logic        rst_next;
    logic        fb_next;
    logic        shsb_next;
    logic        shst_next;
    logic        shrb_next;
    logic        shrt_next;

    always_comb begin
        sel_next  = 1'b0;
        rst_next  = 1'b0;
        fb_next   = 1'b0;
        shsb_next = 1'b1;
        shst_next = 1'b0;
        shrb_next = 1'b1;
        shrt_next = 1'b0;
        if (running && op_held == RESET) begin
            sel_next = count < 7'(ONLY_DESELECT);
            fb_next  = fb_held && count >= 7'(FB_ON) && count < 7'(ONLY_DESELECT);
            rst_next = count >= 7'(RST_ON) && count < 7'(RST_OFF);
        end else if (running && op_held == SAMPLE) begin
            sel_next  = count < 7'(SAMPLE_DESELECT);
            fb_next   = fb_held && count >= 7'(FB_ON) && count < 7'(SAMPLE_DESELECT);
            shst_next = count >= 7'(SIG_TRACK) && count < 7'(SIG_TOP);
            shsb_next = !(count >= 7'(SIG_BOTTOM) && count < 7'(SIG_HOLD));
        end else if (running) begin
            sel_next  = count < 7'(DESELECT);
            fb_next   = fb_held && count >= 7'(FB_ON) && count < 7'(DESELECT);
            shst_next = count >= 7'(SIG_TRACK) && count < 7'(SIG_TOP);
            shsb_next = !(count >= 7'(SIG_BOTTOM) && count < 7'(SIG_HOLD));
            rst_next  = count >= 7'(RST_ON) && count < 7'(RST_OFF);
            shrt_next = count >= 7'(RST_TRACK) && count < 7'(RST_TOP);
            shrb_next = !(count >= 7'(RST_BOTTOM) && count < 7'(DESELECT));
        end
    end

    // REGISTERED OUTPUTS
    // The decode is registered so that every switch drive leaves a flip-flop and never glitches.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sel   <= '0;
            rst   <= '0;
            fb_en <= 1'b0;
            shsb  <= 1'b1;
            shst  <= 1'b0;
            shrb  <= 1'b1;
            shrt  <= 1'b0;
        end else begin
            sel   <= sel_next ? 16'(1) << row_held : '0;
            rst   <= rst_next ? 16'(1) << row_held : '0;
            fb_en <= fb_next;
            shsb  <= shsb_next;
            shst  <= shst_next;
            shrb  <= shrb_next;
            shrt  <= shrt_next;
        end
    end

    // OUTPUT VALID
    // A read's pair is complete once SHRB is back on VCM, a sample once SHSB is. Either stays valid
    // until the next read or sample command's SHS starts tracking. A reset command leaves the
    // sampler holding, so it leaves the flags as they are.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            out_valid  <= 1'b0;
            out_row    <= '0;
            out_single <= 1'b0;
        end else if (running && op_held != RESET && count == last_count) begin
            out_valid  <= 1'b1;
            out_row    <= row_held;
            out_single <= op_held == SAMPLE;
        end else if (running && op_held != RESET && count == 7'(SIG_TRACK)) begin
            out_valid  <= 1'b0;
        end
    end

    // IGNORED STARTS
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            busy_starts <= '0;
        else if (running && start && busy_starts != 4'hf)
            busy_starts <= busy_starts + 4'd1;
    end

endmodule
