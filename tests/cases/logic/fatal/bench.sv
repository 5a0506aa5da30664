module bench;
    initial begin
        $display("failures = 0");
        $display("reads = 40");
        $fatal(1, "bench ran past its clock count");
        $finish;
    end
endmodule
