// Reset test of the sequencer, which must show every output bit known during and after reset.
`timescale 1ns/1ps
module reset_tb;

    localparam real HALF_PERIOD = 25.0;   // 20 MHz
    localparam int  WIDTH = 48;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic [3:0]  row;
    logic [1:0]  op;
    logic        fb_mode;
    logic [15:0] sel;
    logic [15:0] rst;
    logic        fb_en, shsb, shst, shrb, shrt, busy, out_valid;
    logic [3:0]  out_row;
    logic [3:0]  busy_starts;
    logic        out_single;

    sequencer dut (.*);

    // OUTPUT BITS
    wire [WIDTH-1:0] outputs = {sel, rst, fb_en, shsb, shst, shrb, shrt, busy, out_valid, out_single, out_row, busy_starts};

    function automatic string bit_name(int position);
        if (position >= 32) return $sformatf("sel[%0d]", position - 32);
        if (position >= 16) return $sformatf("rst[%0d]", position - 16);
        case (position)
            15: return "fb_en";
            14: return "shsb";
            13: return "shst";
            12: return "shrb";
            11: return "shrt";
            10: return "busy";
            9:  return "out_valid";
            8:  return "out_single";
            default: ;
        endcase
        if (position >= 4) return $sformatf("out_row[%0d]", position - 4);
        return $sformatf("busy_starts[%0d]", position);
    endfunction

    logic [WIDTH-1:0] ever_unknown = '0;
    int checks = 0;
    int seed = 17;
    int unknown_checks = 0;

    logic [WIDTH-1:0] last_unknown = '0;
    string last_phase = "";

    // A run of checks with the same unknown bits in one phase is printed once
    task automatic check(string phase);
        logic [WIDTH-1:0] unknown;
        string names;
        for (int k = 0; k < WIDTH; k++)
            unknown[k] = $isunknown(outputs[k]);
        checks++;
        if (unknown != '0) begin
            unknown_checks++;
            ever_unknown |= unknown;
            if (unknown != last_unknown || phase != last_phase) begin
                names = "";
                for (int k = WIDTH - 1; k >= 0; k--)
                    if (unknown[k]) names = {names, " ", bit_name(k)};
                $display("unknown from %0.1f ns, %s:%s", $realtime, phase, names);
            end
        end
        last_unknown = unknown;
        last_phase = phase;
    endtask

    // STIMULUS
    task automatic random_inputs();
        start   = 1'($urandom(seed));
        row     = 4'($urandom(seed));
        op      = 2'($urandom(seed));
        fb_mode = 1'($urandom(seed));
    endtask

    task automatic unknown_inputs();
        start   = 1'bx;
        row     = 4'bx;
        op      = 2'bx;
        fb_mode = 1'bx;
    endtask

    task automatic idle_inputs();
        unknown_inputs();
        start = 1'b0;
    endtask

    task automatic clocks(int count, string phase, bit randomise);
        repeat (count) begin
            #(HALF_PERIOD) clk = 1'b1;
            #1 check(phase);
            #(HALF_PERIOD - 1) clk = 1'b0;
            if (randomise) begin
                if ($urandom(seed) % 4 == 0) unknown_inputs();
                else random_inputs();
            end
        end
    endtask

    task automatic command(logic [3:0] command_row, logic [1:0] command_op, logic command_fb);
        start = 1'b1;
        row = command_row;
        op = command_op;
        fb_mode = command_fb;
        clocks(1, "command start", 1'b0);
        idle_inputs();
    endtask

    initial begin
        // Power-up, everything unknown
        clk = 1'bx;
        rst_n = 1'bx;
        unknown_inputs();
        #10;

        // Asynchronous assertion before any clock edge
        rst_n = 1'b0;
        #1 check("reset asserted, no clock yet");
        clk = 1'b0;
        #5 check("reset asserted, clock low");

        // Clocks under reset with random and unknown inputs
        clocks(20, "reset held", 1'b1);

        // Release between clock edges, no start
        idle_inputs();
        #(HALF_PERIOD / 3) rst_n = 1'b1;
        #1 check("release");
        clocks(8, "after release", 1'b0);

        // Reset asserted in the middle of each command kind
        for (int kind = 0; kind < 4; kind++) begin
            command(4'(5 * kind + 3), 2'(kind % 2), 1'(kind / 2));
            clocks(47 + 3 * kind, "command", 1'b0);
            #(HALF_PERIOD / 2) rst_n = 1'b0;
            #1 check("reset asserted during a command");
            clocks(4, "reset held after a command", 1'b1);
            idle_inputs();
            #(HALF_PERIOD / 3) rst_n = 1'b1;
            clocks(6, "after release", 1'b0);
        end

        // The same in sample commands, while SHS tracks and while its bottom plate is open
        for (int kind = 0; kind < 2; kind++) begin
            command(4'(7 * kind + 2), 2'b10, 1'(kind));
            clocks(20 + 24 * kind, "sample command", 1'b0);
            #(HALF_PERIOD / 2) rst_n = 1'b0;
            #1 check("reset asserted during a sample command");
            clocks(4, "reset held after a command", 1'b1);
            idle_inputs();
            #(HALF_PERIOD / 3) rst_n = 1'b1;
            clocks(6, "after release", 1'b0);
        end

        // Starts while busy, then a whole read
        command(4'd15, 2'b00, 1'b0);
        for (int k = 0; k < 3; k++) begin
            clocks(5, "read", 1'b0);
            command(4'(k), 2'b01, 1'b1);
        end
        clocks(110, "read", 1'b0);

        // A whole sample command, a start with op 2'b11, and a reset command after it
        command(4'd9, 2'b10, 1'b1);
        clocks(50, "sample command", 1'b0);
        command(4'd9, 2'b11, 1'b1);
        clocks(3, "refused start", 1'b0);
        command(4'd9, 2'b01, 1'b1);
        clocks(60, "reset command", 1'b0);

        $display("reset_checks = %0d", checks);
        $display("unknown_checks = %0d", unknown_checks);
        $display("x_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
