// Ideal comparators with offsets in quarter trim steps drive the logic. The
// settling evaluations answer inverted, even comparators flip three of their
// eight counted answers, and comparator 15 ties four to four, so it must end
// at +7. Prints "failures = N".
`timescale 1ns / 1ps

module logic_tb;

    localparam int N = 15;
    localparam real TCLK = 5.0;
    localparam real TCMP = 0.3;
    localparam int TIE = 14;    // index of the tie comparator

    logic        clk = 1'b0;
    logic        clk_cmp = 1'b0;
    logic        rst_n = 1'b1;
    logic [14:0] thermo = '0;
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

    always #(TCLK / 2) clk = ~clk;
    always @(clk) clk_cmp <= #(TCMP) clk;

    int failures = 0;
    int n = 0;                  // rising clk edges since reset release
    int x [N];                  // offsets in quarter trim steps
    int code_end [N];           // codes at cal_done
    bit patterns = 1'b0;        // drive thermo from the pattern list
    bit freeze_check = 1'b0;    // invert all answers after cal_done
    logic [14:0] pat [8];
    int pat_dout [8];
    int pat_start;
    int expect_dout [256];      // by evaluation, -1 when unchecked
    int dout_checks = 0;

    initial begin
        for (int e = 0; e < 256; e++) expect_dout[e] = -1;
        x[0]  = -40;  x[1]  = -28;  x[2]  = -27;  x[3]  = -13;
        x[4]  = -5;   x[5]  = -4;   x[6]  = -3;   x[7]  = 0;
        x[8]  = 1;    x[9]  = 4;    x[10] = 5;    x[11] = 18;
        x[12] = 29;   x[13] = 60;   x[14] = 0;

        // Clean words, bubbles inside, at the bottom and an isolated one.
        pat[0] = 15'b000_0000_0000_0000;  pat_dout[0] = 0;
        pat[1] = 15'b111_1111_1111_1111;  pat_dout[1] = 15;
        pat[2] = 15'b000_0000_0111_1111;  pat_dout[2] = 7;
        pat[3] = 15'b000_0000_1101_1111;  pat_dout[3] = 8;   // hole at bit 5
        pat[4] = 15'b000_0100_0000_1111;  pat_dout[4] = 4;   // lone one at 10
        pat[5] = 15'b000_0000_0000_0110;  pat_dout[5] = 3;   // hole at bit 0
        pat[6] = 15'b011_1111_1111_1111;  pat_dout[6] = 14;
        pat[7] = 15'b100_0000_0000_0000;  pat_dout[7] = 0;   // lone one at 14
    end

    function automatic int code_of(int k);
        int m_in;
        int m_ref;
        m_in  = en_in[3*k +: 3];
        m_ref = en_ref[3*k +: 3];
        return m_in - m_ref;
    endfunction

    function automatic bit ideal(int k, int code);
        return (x[k] + 4 * code) > 0;
    endfunction

    // Truncating successive-approximation result as a signed code.
    function automatic int expected_code(int k);
        bit first;
        int s;
        int m;
        if (k == TIE) return 7;
        first = ideal(k, 0);
        s = first ? -1 : 1;
        m = 0;
        for (int j = 1; j <= 7; j++)
            if (ideal(k, s * j) == first) m = j;
        return s * m;
    endfunction

    function automatic bit discarded(int e);
        return e < 3 || ((e - 3) % 9) == 8;
    endfunction

    // Position 0..7 of a counted evaluation in its window.
    function automatic int position(int e);
        return (e - 3) % 9;
    endfunction

    task automatic fail(string what);
        failures++;
        $display("FAIL t=%0.1f ns n=%0d: %s", $realtime, n, what);
    endtask

    task automatic check_known();
        if ($isunknown({dout, cal, cal_done, en_in, en_ref}))
            fail($sformatf("unknown output dout=%b cal=%b cal_done=%b",
                           dout, cal, cal_done));
    endtask

    task automatic check_reset(string when);
        check_known();
        if (dout !== 4'd0 || cal !== 1'b1 || cal_done !== 1'b0 ||
            en_in !== '0 || en_ref !== '0)
            fail({"outputs not at reset values ", when});
    endtask

    // Comparator model: a new decision starts just after each rising
    // clk_cmp edge, for evaluation n.
    always @(posedge clk_cmp) begin
        logic [14:0] t;
        if (patterns) begin
            t = pat[(n - pat_start) % 8];
            expect_dout[n] = pat_dout[(n - pat_start) % 8];
        end else begin
            for (int k = 0; k < N; k++) begin
                t[k] = ideal(k, code_of(k));
                if (k == TIE) t[k] = position(n) < 4;
                else if (freeze_check || discarded(n)) t[k] = ~t[k];
                else if ((k % 2) == 1 && position(n) < 3) t[k] = ~t[k];
            end
        end
        thermo <= t;
    end

    always @(posedge clk) if (rst_n) n <= n + 1;

    // Sequencer checks half a period after each rising edge.
    always @(negedge clk) begin
        check_known();
        if (rst_n) begin
            if (cal !== (n < 38)) fail($sformatf("cal=%b", cal));
            if (cal_done !== (n >= 39))
                fail($sformatf("cal_done=%b", cal_done));
        end
        if (n >= 2 && n < 258 && expect_dout[n - 2] >= 0) begin
            dout_checks++;
            if (dout !== expect_dout[n - 2])
                fail($sformatf("dout=%0d expected %0d", dout,
                               expect_dout[n - 2]));
        end
    end

    initial begin
        // Asynchronous reset before the first clock edge, then held with
        // the clocks running.
        #0.1 rst_n = 1'b0;
        #0.1 check_reset("before the first clock edge");
        repeat (3) @(negedge clk);
        check_reset("with the clocks running");
        rst_n = 1'b1;

        wait (n == 40);
        @(negedge clk);
        $write("codes at cal_done:");
        for (int k = 0; k < N; k++) $write(" %0d", code_of(k));
        $write("\n");
        for (int k = 0; k < N; k++) begin
            code_end[k] = code_of(k);
            if (code_end[k] != expected_code(k))
                fail($sformatf("comparator %0d code %0d expected %0d",
                               k + 1, code_end[k], expected_code(k)));
        end

        // Codes must hold after cal_done whatever the comparators say.
        freeze_check = 1'b1;
        repeat (20) @(negedge clk);
        for (int k = 0; k < N; k++)
            if (code_of(k) != code_end[k])
                fail($sformatf("comparator %0d code moved after cal_done",
                               k + 1));
        if (cal !== 1'b0 || cal_done !== 1'b1) fail("cal state after hold");

        // Conversion path, from the next evaluation on.
        pat_start = n + 1;
        patterns = 1'b1;
        repeat (24) @(negedge clk);
        if (dout_checks < 16) fail("too few dout checks");

        // Reset again mid-run, away from any clock edge.
        @(posedge clk);
        #1 rst_n = 1'b0;
        #0.1 check_reset("mid-run");

        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "logic_tb failed");
        $finish;
    end

    initial begin
        #5000;
        $display("failures = %0d (timeout)", failures + 1);
        $fatal(1, "logic_tb timeout");
    end

endmodule
