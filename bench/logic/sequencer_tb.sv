// Self-checking bench of the sequencer driving the column's real-number model.
`timescale 1ns/1ps
module sequencer_tb;

    // SEQUENCE TABLE (clocks from SEL of the row)
    localparam int FB_ON        = 2;     // 100 ns, fb_mode only
    localparam int SHS_TRACK    = 2;     // 100 ns
    localparam int SHSB_OPEN    = 44;    // 2200 ns
    localparam int SHST_OPEN    = 45;    // 2250 ns
    localparam int SHSB_BACK    = 46;    // 2300 ns
    localparam int RST_ON       = 46;    // 2300 ns
    localparam int RST_OFF      = 56;    // 2800 ns
    localparam int SHR_TRACK    = 56;    // 2800 ns
    localparam int SHRB_OPEN    = 100;   // 5000 ns
    localparam int SHRT_OPEN    = 101;   // 5050 ns
    localparam int READ_END     = 102;   // 5100 ns, SHRB back, deselect
    localparam int RESET_END    = 57;    // 2850 ns, reset command's deselect
    localparam int SAMPLE_END   = 46;    // 2300 ns, sample command's deselect with SHSB back
    localparam int RELEASE_EDGES = 2;    // rst_n release synchroniser

    // COMMANDS
    localparam logic [1:0] READ       = 2'b00;
    localparam logic [1:0] RESET      = 2'b01;
    localparam logic [1:0] SAMPLE     = 2'b10;
    localparam logic [1:0] NO_COMMAND = 2'b11;

    // Edges of a sample command in ns from SEL, written out apart from the table
    localparam string SAMPLE_EDGES_FEEDBACK = " SEL rise 0, FB_EN rise 100, SHST rise 100, SHSB fall 2200, SHST fall 2250, SEL fall 2300, FB_EN fall 2300, SHSB rise 2300";
    localparam string SAMPLE_EDGES_PLAIN = " SEL rise 0, SHST rise 100, SHSB fall 2200, SHST fall 2250, SEL fall 2300, SHSB rise 2300";

    localparam real PERIOD = 50.0;               // 20 MHz
    localparam real RST_PULSE = (RST_OFF - RST_ON) * PERIOD;
    localparam int  MAX_CLOCKS = 80000;
    localparam int  MAX_MESSAGES = 40;

    // The specification's settling row allows 2 us to settle to 0.1% of full scale, and each sample
    // is taken 2.2 us after its step (SEL or the end of RST), so a pair may differ from the
    // settled result by that much.
    localparam real TOLERANCE = 0.001;

    // CLOCK
    // Edges sit on the 5 ns grid, half a step from the model's steps, so that no step shares a time with an edge.
    logic clk = 1'b0;
    initial begin
        #25.0;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // DESIGN AND MODEL
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [3:0]  row = '0;
    logic [1:0]  op = 2'b00;
    logic        fb_mode = 1'b1;
    logic [15:0] sel;
    logic [15:0] rst;
    logic        fb_en, shsb, shst, shrb, shrt, busy, out_valid;
    logic [3:0]  out_row;
    logic [3:0]  busy_starts;
    logic        out_single;
    real         light [16];
    real         reset_offset [16];
    real         outr, outs;
    real         gate [16];

    sequencer dut (.*);

    column_model model (.*);

    // FAILURE LOG
    int failures = 0;
    int messages = 0;

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic string mode_name(bit feedback);
        return feedback ? "feedback" : "plain";
    endfunction

    function automatic string command_name(logic [1:0] command_op, int command_row, bit feedback);
        string kind;
        case (command_op)
            RESET:   kind = "reset command";
            SAMPLE:  kind = "sample command";
            default: kind = "read";
        endcase
        return $sformatf("%0s of row %0d (%0s)", kind, command_row, mode_name(feedback));
    endfunction

    function automatic int last_clock(logic [1:0] command_op);
        case (command_op)
            RESET:   return RESET_END;
            SAMPLE:  return SAMPLE_END;
            default: return READ_END;
        endcase
    endfunction

    task automatic fail(string text);
        failures++;
        if (messages < MAX_MESSAGES)
            $display("FAIL at %0.1f ns: %s", $realtime, text);
        else if (messages == MAX_MESSAGES)
            $display("further failures are counted but not printed");
        messages++;
    endtask

    // REFERENCE
    // The command that the outputs should show, from the start strobes the bench gave.
    typedef struct packed {
        logic [15:0] sel;
        logic [15:0] rst;
        logic        fb_en, shsb, shst, shrb, shrt;
    } switches_t;

    function automatic switches_t table_levels(bit active, logic [1:0] command_op, bit feedback, int command_row, int k);
        switches_t s;
        int last;
        s.sel = '0;
        s.rst = '0;
        s.fb_en = 1'b0;
        s.shsb = 1'b1;
        s.shst = 1'b0;
        s.shrb = 1'b1;
        s.shrt = 1'b0;
        if (!active)
            return s;
        last = last_clock(command_op);
        if (k >= 0 && k < last)
            s.sel = 16'(1) << command_row;
        if (command_op != SAMPLE && k >= RST_ON && k < RST_OFF)
            s.rst = 16'(1) << command_row;
        s.fb_en = feedback && k >= FB_ON && k < last;
        if (command_op != RESET) begin
            s.shst = k >= SHS_TRACK && k < SHST_OPEN;
            s.shsb = !(k >= SHSB_OPEN && k < SHSB_BACK);
        end
        if (command_op == READ) begin
            s.shrt = k >= SHR_TRACK && k < SHRT_OPEN;
            s.shrb = !(k >= SHRB_OPEN && k < READ_END);
        end
        return s;
    endfunction

    int   released = 0;        // clock edges since rst_n rose, up to the synchroniser's two
    bit   ref_busy = 1'b0;
    int   ref_count = 0;
    int   ref_row = 0;
    logic [1:0] ref_op = READ;
    bit   ref_fb = 1'b0;
    bit   ref_valid = 1'b0;
    int   ref_out_row = 0;
    bit   ref_single = 1'b0;
    int   ref_starts = 0;

    // What the outputs show after an edge, decoded from the state before it
    bit   shown_active = 1'b0;
    int   shown_k = 0;
    int   shown_row = 0;
    logic [1:0] shown_op = READ;
    bit   shown_fb = 1'b0;

    int   clocks = 0;
    int   accepted = 0;
    int   reads_done = 0;
    int   resets_done = 0;
    int   samples_done = 0;
    int   ignored_starts = 0;
    int   refused_starts = 0;  // op 2'b11 while idle

    always @(posedge clk) begin
        clocks++;
        if (clocks > MAX_CLOCKS)
            $fatal(1, "bench ran past %0d clocks", MAX_CLOCKS);
        shown_active = 1'b0;
        if (!rst_n) begin
            released = 0;
        end else if (released < RELEASE_EDGES) begin
            released++;
        end else begin
            shown_active = ref_busy;
            shown_k = ref_count;
            shown_row = ref_row;
            shown_op = ref_op;
            shown_fb = ref_fb;
            if (ref_busy && start) begin
                ignored_starts++;
                if (ref_starts < 15)
                    ref_starts++;
            end
            if (!ref_busy) begin
                if (start && op == NO_COMMAND) begin
                    refused_starts++;
                end else if (start) begin
                    ref_busy = 1'b1;
                    ref_count = 0;
                    ref_row = row;
                    ref_op = op;
                    ref_fb = fb_mode;
                    accepted++;
                end
            end else if (ref_count == last_clock(ref_op)) begin
                ref_busy = 1'b0;
                ref_count = 0;
                case (ref_op)
                    READ: begin
                        ref_valid = 1'b1;
                        ref_out_row = ref_row;
                        ref_single = 1'b0;
                        reads_done++;
                    end
                    SAMPLE: begin
                        ref_valid = 1'b1;
                        ref_out_row = ref_row;
                        ref_single = 1'b1;
                        samples_done++;
                    end
                    default: resets_done++;
                endcase
            end else begin
                if (ref_op != RESET && ref_count == SHS_TRACK)
                    ref_valid = 1'b0;
                ref_count++;
            end
        end
    end

    always @(negedge rst_n) begin
        released = 0;
        ref_busy = 1'b0;
        ref_count = 0;
        ref_valid = 1'b0;
        ref_out_row = 0;
        ref_single = 1'b0;
        ref_starts = 0;
        shown_active = 1'b0;
    end

    // ASYNCHRONOUS RESET
    // Every switch must be idle at once, before any clock edge, and busy high until the release.
    always @(negedge rst_n) begin
        #1;
        if (sel !== '0 || rst !== '0 || fb_en !== 1'b0 || shsb !== 1'b1 || shst !== 1'b0 ||
            shrb !== 1'b1 || shrt !== 1'b0 || busy !== 1'b1 || out_valid !== 1'b0 ||
            out_row !== '0 || busy_starts !== '0 || out_single !== 1'b0)
            fail("outputs not idle 1 ns after rst_n fell");
    end

    function automatic real drop_between(int pixel, real from_ns, real to_ns);
        return light[pixel] * (to_ns - from_ns) * 1.0e-3;
    endfunction

    // EDGE LOG
    // The edges of the first command of each kind, in ns from SEL.
    bit    logged [8];
    bit    logging = 1'b0;
    string edge_log;
    switches_t previous;

    task automatic log_edges(switches_t now, int k);
        string time_text;
        time_text = $sformatf("%0.0f", k * PERIOD);
        if (now.sel != previous.sel) edge_log = {edge_log, " SEL ", now.sel != '0 ? "rise " : "fall ", time_text, ","};
        if (now.fb_en != previous.fb_en) edge_log = {edge_log, " FB_EN ", now.fb_en ? "rise " : "fall ", time_text, ","};
        if (now.shst != previous.shst) edge_log = {edge_log, " SHST ", now.shst ? "rise " : "fall ", time_text, ","};
        if (now.shsb != previous.shsb) edge_log = {edge_log, " SHSB ", now.shsb ? "rise " : "fall ", time_text, ","};
        if (now.rst != previous.rst) edge_log = {edge_log, " RST ", now.rst != '0 ? "rise " : "fall ", time_text, ","};
        if (now.shrt != previous.shrt) edge_log = {edge_log, " SHRT ", now.shrt ? "rise " : "fall ", time_text, ","};
        if (now.shrb != previous.shrb) edge_log = {edge_log, " SHRB ", now.shrb ? "rise " : "fall ", time_text, ","};
    endtask

    // CDS TRACKING
    // A row's exposure starts when a complete RST pulse ends and is sampled when SHST falls. The
    // mode of that RST sets the drain under the photodiode when the row was deselected.
    real rst_rise [16];
    real rst_end [16];
    bit  rst_complete [16];
    bit  rst_feedback [16];
    bit  rst_offset [16];      // that RST left the gate off V_RESET by reset_offset
    real signal_time = 0.0;
    real reset_sample_time = 0.0;

    // SELECTIONS WITHOUT A RESET
    // The model's select kick depends on the gate, so a select and deselect without RST leaves the
    // gate a little off where the light alone would take it. Each sample command's residue is
    // measured and added to the exposure, and must stay within what the kick's spread over the
    // gates visited allows. A selection that ended neither in RST nor in a complete sample
    // command leaves an unknown residue.
    real select_gate [16];     // gate just before SEL rose
    real select_time [16];
    real gate_low [16];        // extremes of the gate and the drain while selected
    real gate_high [16];
    real drain_peak [16];
    bit  selected_since [16];  // a selection not yet accounted for
    bit  unaccounted [16];
    real residue [16];         // sum of the sample commands' residues since the last RST

    for (genvar r = 0; r < 16; r++) begin : rows
        always @(posedge rst[r])
            rst_rise[r] = $realtime;
        always @(negedge rst[r]) begin
            rst_complete[r] = rst_n === 1'b1 && magnitude($realtime - rst_rise[r] - RST_PULSE) < 1.0e-3;
            rst_end[r] = $realtime;
            rst_feedback[r] = fb_en;
            rst_offset[r] = reset_offset[r] != 0.0;
            selected_since[r] = 1'b0;
            unaccounted[r] = 1'b0;
            residue[r] = 0.0;
        end
        always @(posedge sel[r]) begin
            if (selected_since[r])
                unaccounted[r] = 1'b1;
            selected_since[r] = 1'b1;
            select_gate[r] = gate[r];
            select_time[r] = $realtime;
            gate_low[r] = gate[r];
            gate_high[r] = gate[r];
            drain_peak[r] = 0.0;
        end
    end

    // Once after every model step, which fall at 2.5 ns past the 5 ns grid
    initial begin : step_watch
        #4.0;
        forever begin
            foreach (selected_since[r]) begin
                if (selected_since[r]) begin
                    gate_low[r] = gate[r] < gate_low[r] ? gate[r] : gate_low[r];
                    gate_high[r] = gate[r] > gate_high[r] ? gate[r] : gate_high[r];
                    drain_peak[r] = model.drain[r] > drain_peak[r] ? model.drain[r] : drain_peak[r];
                end
            end
            #5.0;
        end
    end

    int  sample_checks = 0;
    real worst_change = 0.0;
    real worst_allowance = 0.0;

    task automatic check_sampled_gate(int pixel);
        real change, allowance;
        change = gate[pixel] - select_gate[pixel] + drop_between(pixel, select_time[pixel], $realtime);
        allowance = (model.kick(gate_high[pixel]) - model.kick(gate_low[pixel])) * drain_peak[pixel];
        sample_checks++;
        residue[pixel] += change;
        selected_since[pixel] = 1'b0;
        if (magnitude(change) > magnitude(worst_change)) begin
            worst_change = change;
            worst_allowance = allowance;
        end
        if (magnitude(change) > allowance + 1.0e-9)
            fail($sformatf("sample command of row %0d moved its gate by %0.3f mV beyond the light, the select kick allows %0.3f mV",
                           pixel, 1.0e3 * change, 1.0e3 * allowance));
    endtask

    always @(negedge shst)
        signal_time = $realtime;
    always @(negedge shrt)
        reset_sample_time = $realtime;

    class Pair;
        int  row;
        bit  feedback;
        bit  exposed;          // a complete RST before the read
        bit  marked;           // that RST was in the other mode
        real exposure_start;
        real residue;          // the sample commands' residues in that exposure, V
        bit  offset;           // that RST was off V_RESET
        bit  unaccounted;
        real expected;
        real full_scale;
        real kick;             // CDS shift of the uncancelled select kick, from the model, V
        real worst;
        real first_seen;
        bit  seen;
    endclass

    Pair reading = new;
    Pair held;
    bit  holding = 1'b0;

    int    checked_reads = 0;
    int    marked_reads = 0;
    int    offset_reads = 0;
    real   worst_error = 0.0;
    real   worst_marked = 0.0;
    real   least_drop = 1.0e9;
    real   most_drop = 0.0;

    // The reset sample is taken after the read's own RST while the photodiode discharges again,
    // so the held pair loses what the model gives for that second drop.
    function automatic void expect_pair(Pair pair, real own_rst_end);
        real signal_drop, reset_drop, reset_loss;
        signal_drop = drop_between(pair.row, pair.exposure_start, signal_time);
        least_drop = signal_drop < least_drop ? signal_drop : least_drop;
        most_drop = signal_drop > most_drop ? signal_drop : most_drop;
        signal_drop = signal_drop - pair.residue;
        reset_drop = drop_between(pair.row, own_rst_end, reset_sample_time);
        reset_loss = model.settled_cds(pair.row, reset_drop, pair.feedback) - model.settled_cds(pair.row, 0.0, pair.feedback);
        pair.full_scale = model.settled_cds(pair.row, 1.0, pair.feedback);
        pair.expected = model.settled_cds(pair.row, signal_drop, pair.feedback) - reset_loss;
        pair.kick = 0.0;
        if (pair.marked)
            pair.kick = model.mode_change_cds(pair.row, signal_drop, pair.feedback, !pair.feedback)
                        - model.settled_cds(pair.row, signal_drop, pair.feedback);
    endfunction

    task automatic judge_pair(Pair pair);
        real error, miss;
        if (!pair.seen) begin
            fail($sformatf("read of row %0d: its pair was never valid", pair.row));
            return;
        end
        error = pair.worst / pair.full_scale;
        if (!pair.marked) begin
            checked_reads++;
            if (magnitude(error) > magnitude(worst_error))
                worst_error = error;
            if (magnitude(error) > TOLERANCE)
                fail($sformatf("read of row %0d (%s): CDS off by %0.3f%% of full scale", pair.row,
                               mode_name(pair.feedback), 100.0 * error));
            return;
        end

        // The first read after a change of fb_mode keeps the kick that the model predicts, so the
        // error must match that kick, not merely stay below it.
        marked_reads++;
        miss = error - pair.kick / pair.full_scale;
        if (magnitude(error) > magnitude(worst_marked))
            worst_marked = error;
        $display("marked read at %0.2f us: row %0d in %s mode after its reset in %s mode, CDS error %0.3f%% of full scale, model's uncancelled kick %0.3f%%",
                 pair.first_seen * 1.0e-3, pair.row, mode_name(pair.feedback), mode_name(!pair.feedback),
                 100.0 * error, 100.0 * pair.kick / pair.full_scale);
        if (magnitude(miss) > TOLERANCE)
            fail($sformatf("marked read of row %0d: CDS error %0.3f%% differs from the kick by %0.3f%% of full scale",
                           pair.row, 100.0 * error, 100.0 * miss));
    endtask

    // CHECKS AFTER EACH EDGE
    task automatic compare(string name, logic [15:0] seen, logic [15:0] wanted);
        string where;
        if (seen === wanted)
            return;
        if (shown_active)
            where = $sformatf("%0s, %0.0f ns from SEL", command_name(shown_op, shown_row, shown_fb), shown_k * PERIOD);
        else
            where = "idle";
        fail($sformatf("%0s: %0s %b, table %b", where, name, seen, wanted));
    endtask

    bit  single_seen = 1'b0;
    real single_outs = 0.0;
    int  sample_edge_checks = 0;

    always @(negedge clk) begin : checks
        switches_t expected, now;
        int last_k;
        bit first_read;
        string edges, wanted_edges;
        now = {sel, rst, fb_en, shsb, shst, shrb, shrt};
        expected = table_levels(shown_active, shown_op, shown_fb, shown_row, shown_k);

        // Switch levels against the table
        compare("SEL", now.sel, expected.sel);
        compare("RST", now.rst, expected.rst);
        compare("FB_EN", 16'(now.fb_en), 16'(expected.fb_en));
        compare("SHSB", 16'(now.shsb), 16'(expected.shsb));
        compare("SHST", 16'(now.shst), 16'(expected.shst));
        compare("SHRB", 16'(now.shrb), 16'(expected.shrb));
        compare("SHRT", 16'(now.shrt), 16'(expected.shrt));

        // Rules that hold whatever the command
        if ($countones(sel) > 1)
            fail($sformatf("%0d rows selected at once (SEL %b)", $countones(sel), sel));
        if ((rst & ~sel) != '0)
            fail($sformatf("RST %b on a row that is not selected (SEL %b)", rst, sel));
        if (fb_en && sel == '0)
            fail("FB_EN high with no row selected");
        if (out_valid && !(shsb && shrb && !shst && !shrt))
            fail("out_valid high while a sample cap is connected");

        // Rules of the sample command
        if (shown_active && shown_op == SAMPLE && (rst !== '0 || shrt !== 1'b0 || shrb !== 1'b1))
            fail($sformatf("%0s, %0.0f ns from SEL: RST %b, SHRT %b, SHRB %b", command_name(shown_op, shown_row, shown_fb),
                           shown_k * PERIOD, rst, shrt, shrb));
        if (shown_active && shown_op == SAMPLE && shown_k == SAMPLE_END)
            check_sampled_gate(shown_row);

        // OUTS must stay put while it holds a valid sample command's sample
        if (out_valid === 1'b1 && out_single === 1'b1) begin
            if (!single_seen)
                single_outs = outs;
            else if (magnitude(outs - single_outs) > 1.0e-9)
                fail($sformatf("OUTS moved by %0.3f mV while out_valid and out_single were high", 1.0e3 * (outs - single_outs)));
            single_seen = 1'b1;
        end else begin
            single_seen = 1'b0;
        end

        // Handshake and status
        if (busy !== (ref_busy || released < RELEASE_EDGES))
            fail($sformatf("busy %b, expected %b", busy, ref_busy || released < RELEASE_EDGES));
        if (out_valid !== ref_valid)
            fail($sformatf("out_valid %b, expected %b", out_valid, ref_valid));
        if (ref_valid && out_row !== 4'(ref_out_row))
            fail($sformatf("out_row %0d, expected %0d", out_row, ref_out_row));
        if (out_single !== ref_single)
            fail($sformatf("out_single %b, expected %b", out_single, ref_single));
        if (busy_starts !== 4'(ref_starts))
            fail($sformatf("busy_starts %0d, expected %0d", busy_starts, ref_starts));

        // Edge log of the first command of each kind
        if (shown_active && shown_k == 0 && !logged[{shown_op, shown_fb}]) begin
            logging = 1'b1;
            edge_log = "";
            previous = table_levels(1'b0, READ, 1'b0, 0, 0);
        end
        if (logging && shown_active) begin
            log_edges(now, shown_k);
            previous = now;
        end
        last_k = last_clock(shown_op);
        if (logging && shown_active && shown_k == last_k) begin
            edges = edge_log.substr(0, edge_log.len() - 2);
            $display("%0s, edges in ns from SEL:%0s", command_name(shown_op, shown_row, shown_fb), edges);
            if (shown_op == SAMPLE) begin
                wanted_edges = shown_fb ? SAMPLE_EDGES_FEEDBACK : SAMPLE_EDGES_PLAIN;
                sample_edge_checks++;
                if (edges != wanted_edges)
                    fail($sformatf("sample command's edges differ from%0s", wanted_edges));
            end
            logged[{shown_op, shown_fb}] = 1'b1;
            logging = 1'b0;
        end

        // A read's pair from SEL to its deselect
        first_read = shown_active && shown_op == READ && shown_k == 0;
        if (first_read) begin
            reading = new;
            reading.row = shown_row;
            reading.feedback = shown_fb;
            reading.exposed = rst_complete[shown_row];
            reading.marked = rst_complete[shown_row] && rst_feedback[shown_row] != shown_fb;
            reading.exposure_start = rst_end[shown_row];
            reading.residue = residue[shown_row];
            reading.offset = rst_offset[shown_row];
            reading.unaccounted = unaccounted[shown_row];
            reading.worst = 0.0;
            reading.seen = 1'b0;
        end
        if (shown_active && shown_op == READ && shown_k == READ_END) begin
            if (holding)
                judge_pair(held);
            holding = 1'b0;
            if (!reading.exposed)
                fail($sformatf("read of row %0d without a complete reset before it", reading.row));
            else if (!rst_complete[reading.row])
                fail($sformatf("read of row %0d: its own RST pulse was not complete", reading.row));
            else if (reading.unaccounted)
                fail($sformatf("read of row %0d: the row was selected since its reset without RST or a complete sample command", reading.row));
            else if (reading.offset || rst_offset[reading.row])
                offset_reads++;
            else begin
                expect_pair(reading, rst_end[reading.row]);
                held = reading;
                holding = 1'b1;
            end
        end

        // The held pair while out_valid is high
        if (holding && out_valid === 1'b1) begin
            if (!held.seen)
                held.first_seen = $realtime;
            held.seen = 1'b1;
            if (magnitude(outr - outs - held.expected) > magnitude(held.worst))
                held.worst = outr - outs - held.expected;
        end
        if (holding && (ref_valid == 1'b0 || !rst_n)) begin
            judge_pair(held);
            holding = 1'b0;
        end
    end

    // STIMULUS
    int seed = 2024;

    task automatic idle(int count);
        repeat (count) @(negedge clk);
    endtask

    // A start on the first edge at which the sequencer is free, so commands run back to back
    task automatic command(int command_row, logic [1:0] command_op, bit feedback);
        while (ref_busy || !rst_n || released < RELEASE_EDGES)
            @(negedge clk);
        start = 1'b1;
        row = 4'(command_row);
        op = command_op;
        fb_mode = feedback;
        @(negedge clk);
        start = 1'b0;
        row = 4'($urandom(seed));
        op = 2'($urandom(seed));
        fb_mode = 1'($urandom(seed));
    endtask

    task automatic wait_idle();
        while (ref_busy || !rst_n || released < RELEASE_EDGES)
            @(negedge clk);
    endtask

    // A start with op 2'b11 while idle, which must leave every output as it is
    task automatic refused_start(int command_row, bit feedback);
        wait_idle();
        command(command_row, NO_COMMAND, feedback);
        idle(3);
    endtask

    // A one-clock start while a command runs, which must be ignored and counted
    task automatic start_while_busy(int after);
        idle(after);
        if (!ref_busy)
            $fatal(1, "start_while_busy called while idle");
        start = 1'b1;
        row = 4'($urandom(seed));
        op = 2'($urandom(seed));
        fb_mode = 1'($urandom(seed));
        @(negedge clk);
        start = 1'b0;
    endtask

    // A start held from the last busy clock into the first free one: ignored, then taken
    task automatic start_across_end(int command_row, logic [1:0] command_op, bit feedback);
        while (!(ref_busy && ref_count == last_clock(ref_op)))
            @(negedge clk);
        start = 1'b1;
        row = 4'(command_row);
        op = command_op;
        fb_mode = feedback;
        repeat (2) @(negedge clk);
        start = 1'b0;
    endtask

    int order [16];

    task automatic shuffle();
        int pick, swap;
        foreach (order[k])
            order[k] = k;
        for (int k = 15; k > 0; k--) begin
            pick = $urandom(seed) % (k + 1);
            swap = order[k];
            order[k] = order[pick];
            order[pick] = swap;
        end
    endtask

    task automatic frame_of_reads(bit feedback, bit shuffled);
        if (shuffled)
            shuffle();
        else
            foreach (order[k]) order[k] = k;
        foreach (order[k])
            command(order[k], READ, feedback);
    endtask

    // NON-DESTRUCTIVE CYCLES
    // Each row is reset and sampled back to back, exposed, then sampled and read back to back. One
    // row is sampled twice in a row.
    task automatic frame_of_cycles(bit feedback);
        shuffle();
        for (int k = 0; k < 16; k++) begin
            command(order[k], RESET, feedback);
            command(order[k], SAMPLE, feedback);
            if (k % 5 == 1)
                start_while_busy(4 + 2 * k);
        end
        refused_start(order[3], feedback);
        idle(400);
        for (int k = 0; k < 16; k++) begin
            if (k == 8)
                command(order[k], SAMPLE, feedback);
            command(order[k], SAMPLE, feedback);
            command(order[k], READ, feedback);
            if (k % 6 == 4)
                refused_start(order[k], feedback);
        end
    endtask

    // SAMPLE AGAINST A READ AT THE SAME GATE
    // The row is dark and reset to the same level before the sample command and before the read,
    // so both start from one gate and OUTS must hold the same sample. The first reset is given
    // twice, because in plain mode the drain still moves when a reset command deselects, from a
    // start that depends on the gate before its RST.
    localparam int LEVELS = 4;
    int  compared_samples = 0;
    real worst_outs_error = 0.0;

    // Reset level against V_RESET, from just above it to near the bottom of the window
    function automatic real gate_offset(int level);
        case (level)
            0:       return 0.01;
            1:       return -0.3;
            2:       return -0.6;
            default: return -0.85;
        endcase
    endfunction

    task automatic sample_against_read(int pixel, bit feedback, real offset);
        real rate, sampled, sampled_gate, read_outs, read_gate, error;
        wait_idle();
        rate = light[pixel];
        light[pixel] = 0.0;
        reset_offset[pixel] = offset;
        command(pixel, RESET, feedback);
        command(pixel, RESET, feedback);
        command(pixel, SAMPLE, feedback);
        wait_idle();
        sampled = outs;
        sampled_gate = select_gate[pixel];
        command(pixel, RESET, feedback);
        command(pixel, READ, feedback);
        wait_idle();
        read_outs = outs;
        read_gate = select_gate[pixel];
        error = (sampled - read_outs) / model.settled_cds(pixel, 1.0, feedback);
        compared_samples++;
        if (magnitude(error) > magnitude(worst_outs_error))
            worst_outs_error = error;
        $display("row %0d (%0s), gate %0.5f V before the sample command and %0.5f V before the read: OUTS %0.5f V and %0.5f V",
                 pixel, mode_name(feedback), sampled_gate, read_gate, sampled, read_outs);
        if (magnitude(error) > TOLERANCE)
            fail($sformatf("row %0d (%0s): OUTS after the sample command differs from the read's by %0.3f%% of full scale",
                           pixel, mode_name(feedback), 100.0 * error));

        // Back to its light and its reset level
        light[pixel] = rate;
        reset_offset[pixel] = 0.0;
        command(pixel, RESET, feedback);
    endtask

    initial begin
        // Each row's own light, so that a read of the wrong row shows
        foreach (light[r]) begin
            light[r] = 1.0e-3 * (0.4 + 0.21 * ((r * 7) % 16));
            reset_offset[r] = 0.0;
        end

        // Reset with the clock running, released between edges
        fb_mode = 1'b1;
        idle(10);
        #11 rst_n = 1'b1;

        // Starts inside the synchroniser's two clocks are dropped
        start = 1'b1;
        row = 4'd3;
        @(negedge clk);
        @(negedge clk);
        start = 1'b0;

        // Frame 0, reset commands in fb_mode, in order, back to back
        for (int r = 0; r < 16; r++)
            command(r, RESET, 1'b1);
        start_while_busy(5);

        // Frames 1 and 2, shuffled reads in fb_mode, with starts while busy
        shuffle();
        for (int k = 0; k < 16; k++) begin
            command(order[k], READ, 1'b1);
            if (k % 5 == 2)
                start_while_busy(3 + 7 * k);
        end
        frame_of_reads(1'b1, 1'b1);

        // Frame 3 in plain mode, where every read is marked. One start is held across a command's end.
        shuffle();
        for (int k = 0; k < 16; k++) begin
            if (k == 8)
                start_across_end(order[k], READ, 1'b0);
            else
                command(order[k], READ, 1'b0);
        end

        // Frame 4, plain mode, with idle gaps and reset commands between reads
        shuffle();
        for (int k = 0; k < 16; k++) begin
            command(order[k], READ, 1'b0);
            if (k % 4 == 1) begin
                command(order[15 - k], RESET, 1'b0);
                idle(37);
            end
        end

        // A reset in the middle of a plain read, during its RST pulse, and its row reset again
        command(9, READ, 1'b0);
        idle(50);
        #7 rst_n = 1'b0;
        idle(6);
        #13 rst_n = 1'b1;
        command(9, RESET, 1'b0);

        // Saturation of the ignored-start count
        command(4, READ, 1'b0);
        for (int k = 0; k < 20; k++)
            start_while_busy(1);

        // Rows 0 to 3 reset in fb_mode first, so only the others are marked in frame 5
        for (int r = 0; r < 4; r++)
            command(r, RESET, 1'b1);
        frame_of_reads(1'b1, 1'b1);

        // A reset in the middle of a feedback read, after its RST pulse
        command(12, READ, 1'b1);
        idle(80);
        #3 rst_n = 1'b0;
        idle(2);
        #29 rst_n = 1'b1;

        // Frame 6 after a long exposure, fb_mode, rows in order
        idle(3400);
        frame_of_reads(1'b1, 1'b0);

        // Reset commands of every row in plain mode, so that frame 7 has no marked read
        shuffle();
        foreach (order[k])
            command(order[k], RESET, 1'b0);
        frame_of_reads(1'b0, 1'b1);

        // Frames 8 and 9, non-destructive cycles in both modes
        frame_of_cycles(1'b1);
        frame_of_cycles(1'b0);

        // A reset in the middle of a sample command, while its SHS tracks, and its row reset again
        command(6, SAMPLE, 1'b1);
        idle(20);
        #9 rst_n = 1'b0;
        idle(3);
        #17 rst_n = 1'b1;
        command(6, RESET, 1'b1);

        // Samples against reads across the window, rows 0 and 15, both modes
        for (int mode = 1; mode >= 0; mode--)
            for (int end_row = 0; end_row <= 15; end_row += 15)
                for (int level = 0; level < LEVELS; level++)
                    sample_against_read(end_row, mode[0], gate_offset(level));

        while (ref_busy)
            @(negedge clk);
        idle(10);
        if (holding)
            judge_pair(held);

        // Every planned case must have run
        if (sample_edge_checks < 2 || sample_checks == 0 || compared_samples == 0 || refused_starts == 0)
            fail($sformatf("cases missing: %0d sample edge logs, %0d sampled gates, %0d compared samples, %0d refused starts",
                           sample_edge_checks, sample_checks, compared_samples, refused_starts));

        // FIGURES
        $display("accepted_commands = %0d", accepted);
        $display("reads = %0d", reads_done);
        $display("reset_commands = %0d", resets_done);
        $display("checked_reads = %0d", checked_reads);
        $display("marked_reads = %0d", marked_reads);
        $display("ignored_starts = %0d", ignored_starts);
        $display("least_drop_v = %0.4f", least_drop);
        $display("most_drop_v = %0.4f", most_drop);
        $display("cds_error_pct = %0.4f", 100.0 * worst_error);
        $display("marked_error_pct = %0.4f", 100.0 * worst_marked);
        $display("samples = %0d", samples_done);
        $display("refused_starts = %0d", refused_starts);
        $display("offset_reads = %0d", offset_reads);
        $display("sample_gate_checks = %0d", sample_checks);
        $display("sample_gate_change_mv = %0.4f", 1.0e3 * worst_change);
        $display("sample_kick_allowance_mv = %0.4f", 1.0e3 * worst_allowance);
        $display("compared_samples = %0d", compared_samples);
        $display("sample_outs_error_pct = %0.4f", 100.0 * worst_outs_error);
        $display("bench_us = %0.1f", $realtime * 1.0e-3);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
