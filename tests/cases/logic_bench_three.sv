module akacat_logic_tb;
    initial begin
        $display("FAIL at 10.0 ns, run 0, edge 1: made-up failure");
        $display("failures = 3");
        $finish;
    end
endmodule
