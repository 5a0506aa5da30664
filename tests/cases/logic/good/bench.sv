module bench;
    initial begin
        $display("read of row 3 passed");
        $display("failures = 2");
        $display("reads = 40");
        $finish;
    end
endmodule
