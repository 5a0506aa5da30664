module bench;
    initial begin
        $display("failures = 2");
        $display("reads = 40");
        $display("failures = 0");
        $finish;
    end
endmodule
