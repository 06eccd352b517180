`timescale 1ns / 1ps

module akacat_reset_tb;

    localparam real PERIOD = 5.0;
    localparam real SKEW = 0.3;
    localparam int WIDTH = 96;

    logic        clk;
    logic        clk_cmp;
    logic        rst_n;
    logic [14:0] thermo;
    wire  [3:0]  dout;
    wire         cal;
    wire         cal_done;
    wire  [44:0] en_in;
    wire  [44:0] en_ref;

    akacat_logic dut (
        .clk(clk), .clk_cmp(clk_cmp), .rst_n(rst_n), .thermo(thermo),
        .dout(dout), .cal(cal), .cal_done(cal_done),
        .en_in(en_in), .en_ref(en_ref)
    );

    int seed = 20240611;
    logic [WIDTH-1:0] unknown_seen = '0;
    int checks = 0;

    function automatic logic unknown_bit(int draw);
        case (draw & 3)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic [14:0] unknown_word();
        logic [14:0] word;
        for (int i = 0; i < 15; i++) word[i] = unknown_bit($random(seed));
        return word;
    endfunction

    task automatic check(string phase);
        logic [WIDTH-1:0] outputs;
        logic [WIDTH-1:0] fresh;
        outputs = {dout, cal, cal_done, en_in, en_ref};
        checks++;
        fresh = '0;
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown_seen[i])
                fresh[i] = 1'b1;
        if (fresh != '0)
            $display("unknown outputs at %0.1f ns, %s: dout %b cal %b cal_done %b en_in %h en_ref %h",
                     $realtime, phase, dout, cal, cal_done, en_in, en_ref);
        unknown_seen = unknown_seen | fresh;
    endtask

    // one clock period with the comparator clock behind clk
    task automatic cycle(logic [14:0] word, string phase);
        thermo = word;
        clk = 1'b1;
        #(SKEW) clk_cmp = 1'b1;
        #(PERIOD / 2 - SKEW) clk = 1'b0;
        check(phase);
        #(SKEW) clk_cmp = 1'b0;
        #(PERIOD / 2 - SKEW) check(phase);
    endtask

    initial begin
        // every input unknown, and rst_n moves from x to 0 so that the
        // asynchronous reset sees an edge
        #0.1 rst_n = 1'b0;
        #1 check("unknown inputs, clocks unknown and still");
        clk = 1'b0;
        clk_cmp = 1'b0;
        #1 check("unknown data, clocks low");
        clk = 1'b1;
        clk_cmp = 1'b1;
        #1 check("unknown data, clocks high");
        repeat (10) cycle('x, "unknown data, clocks toggling");

        // clocks and data drawn from 0, 1, x and z
        repeat (60) begin
            thermo = unknown_word();
            clk = unknown_bit($random(seed));
            #0.4 clk_cmp = unknown_bit($random(seed));
            #0.9 check("unknown and known values on every input");
        end

        // random known inputs
        repeat (20) cycle(15'($random(seed)), "random data, clocks toggling");
        clk = 1'b0;
        clk_cmp = 1'b0;
        repeat (10) #1.7 begin
            thermo = 15'($random(seed));
            #0.8 check("random data, clocks low");
        end
        clk = 1'b1;
        clk_cmp = 1'b1;
        repeat (10) #1.7 begin
            thermo = 15'($random(seed));
            #0.8 check("random data, clocks high");
        end
        clk = 1'b0;
        clk_cmp = 1'b0;
        repeat (10) cycle(15'($random(seed)), "random data, clocks toggling");

        // release with known inputs through the search and past cal_done
        #1 rst_n = 1'b1;
        repeat (80) cycle(15'($random(seed)), "after release, random data");

        // reset again in the middle of a conversion, the inputs unknown
        #1.1 rst_n = 1'b0;
        #0.1 check("reset again, inputs as before");
        thermo = 'x;
        clk = 1'bx;
        clk_cmp = 1'bx;
        #2 check("reset again, unknown inputs");
        repeat (5) cycle('x, "reset again, unknown data, clocks toggling");

        $display("%0d checks", checks);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
