module akacat_logic_tb;
    int loops = 0;
    initial begin
        while (1) loops++;
    end
endmodule
