module bench;
    initial begin
        $display("reads = 40");
        $finish;
    end
endmodule
