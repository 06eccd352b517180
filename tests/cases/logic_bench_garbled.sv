module akacat_logic_tb;
    initial begin
        $display("failures = 3x");
        $finish;
    end
endmodule
