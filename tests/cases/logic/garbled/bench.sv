module bench;
    initial begin
        $display("failures = 2O");
        $display("reads = 40");
        $finish;
    end
endmodule
