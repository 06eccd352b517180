`timescale 1ns / 1ps

module akacat_logic_tb;

    localparam int N = 15;
    localparam real PERIOD = 5.0;
    localparam real SKEW = 0.3;
    localparam int STEP = 4;        // offsets and vin in quarter trim steps
    localparam int LSB = 100;
    localparam int REPORT_LIMIT = 40;

    // cal falls at edge 38 as in the trim search of the architecture, but the
    // product then waits two search windows with cal low for the taps to
    // settle, so cal_done rises at edge 56 and not at 39
    localparam int CAL_FALL = 38;
    localparam int CAL_DONE = 56;
    localparam int HOLD_END = CAL_DONE + 20;

    typedef enum {CLEAN, NOISY, TIE_LOW, TIE_HIGH} kind_t;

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

    always #(PERIOD / 2) clk = ~clk;
    always @(clk) clk_cmp <= #(SKEW) clk;

    int failures = 0;
    int n = 0;                  // rising clk edges since reset release
    int run_id = 0;

    // comparator bank
    int     offset [N];
    kind_t  kind [N];
    int     flips [N];
    bit     convert = 1'b0;
    bit     sweep = 1'b0;
    int     sweep_start = 0;

    // expected results of the run
    int expect_code [N][5];

    // evaluations, kept for the dout pipeline
    logic [14:0] word_ring [4];
    int          vin_ring [4];
    bit          vin_check_ring [4];
    int          sweep_ring [4];
    int          ones_seen [N];

    // check tallies
    int code_checks = 0;
    int dout_checks = 0;
    int conversion_checks = 0;
    int first_after_fall = 0;
    int first_after_done = 0;
    int sweep_checks = 0;
    int reset_checks = 0;
    int fall_edge = -1;
    int done_edge = -1;

    task automatic fail(string what);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0.1f ns, run %0d, edge %0d: %s", $realtime,
                     run_id, n, what);
    endtask

    // stimulus hash
    function automatic int unsigned mix(int unsigned a, int unsigned b,
                                        int unsigned c);
        int unsigned h;
        h = a * 32'h9e3779b1 + b * 32'h85ebca77 + c * 32'hc2b2ae3d + 32'h27d4eb2f;
        h = h ^ (h >> 15);
        h = h * 32'h2c1b3c6d;
        h = h ^ (h >> 12);
        h = h * 32'h297a2d39;
        h = h ^ (h >> 15);
        return h;
    endfunction

    // a byte with the given number of ones at scattered positions
    function automatic logic [7:0] scatter(int ones, int unsigned seed);
        logic [7:0] mask;
        int p;
        mask = '0;
        for (int i = 0; i < ones; i++) begin
            p = mix(seed, i, 7) % 8;
            while (mask[p]) p = (p + 1) % 8;
            mask[p] = 1'b1;
        end
        return mask;
    endfunction

    function automatic int code_of(int k);
        int m_in;
        int m_ref;
        m_in  = en_in[3*k +: 3];
        m_ref = en_ref[3*k +: 3];
        return m_in - m_ref;
    endfunction

    // window 0 holds the sign and windows 1 to 3 bits 2 to 0, position -1
    // marks an evaluation that the search must discard
    function automatic int window_of(int e);
        if (e < 2) return 0;
        if (e >= CAL_FALL) return 4;
        return (e - 2) / 9;
    endfunction

    function automatic int position_of(int e);
        if (e < 3 || e >= CAL_FALL) return -1;
        return (e - 2) % 9 - 1;
    endfunction

    function automatic int window_after_edge(int edge_count);
        if (edge_count < 11) return 0;
        if (edge_count >= CAL_FALL) return 4;
        return (edge_count - 2) / 9;
    endfunction

    function automatic bit decides(int k, int code);
        return offset[k] + STEP * code > 0;
    endfunction

    // the majority each comparator gives at a code
    function automatic bit held(int k, int code);
        case (kind[k])
            TIE_LOW:  return 1'b0;
            TIE_HIGH: return 1'b1;
            default:  return decides(k, code);
        endcase
    endfunction

    // ones among the eight counted answers of a window
    function automatic int window_ones(int k, int code);
        case (kind[k])
            CLEAN:    return decides(k, code) ? 8 : 0;
            NOISY:    return decides(k, code) ? 8 - flips[k] : flips[k];
            TIE_LOW:  return 4;
            default:  return 5;
        endcase
    endfunction

    function automatic bit reads_high(int k, int code);
        return window_ones(k, code) >= 5;
    endfunction

    // reference, the largest code on the side of the sign decision whose
    // majority has not turned
    function automatic int reference_code(int k);
        bit first;
        int side;
        int magnitude;
        first = reads_high(k, 0);
        side = first ? -1 : 1;
        magnitude = 0;
        for (int j = 1; j <= 7; j++)
            if (reads_high(k, side * j) == first) magnitude = j;
        return side * magnitude;
    endfunction

    // reference, the code under trial in each window, 4 for the result
    function automatic int trial_code(int k, int window);
        bit first;
        int side;
        int kept;
        int weight;
        first = reads_high(k, 0);
        side = first ? -1 : 1;
        if (window == 0) return 0;
        kept = 0;
        weight = 4;
        for (int w = 1; w < window; w++) begin
            if (reads_high(k, side * (kept + weight)) == first)
                kept = kept + weight;
            weight = weight / 2;
        end
        return side * (kept + weight);
    endfunction

    // Once cal has fallen without conversion, every comparator answers
    // against the majority it gives at its code, the tie comparators
    // included, so that any further counting would move a code.
    function automatic bit answer(int k, int e, int code, int vin_now);
        int p;
        logic [7:0] noise;
        if (!cal) begin
            if (!convert) return !held(k, code);
            return vin_now + offset[k] + STEP * code > (k + 1) * LSB;
        end
        p = position_of(e);
        if (p < 0) return !held(k, code);
        case (kind[k])
            CLEAN: return decides(k, code);
            NOISY: begin
                noise = scatter(flips[k], mix(run_id, k, window_of(e)));
                return decides(k, code) ^ noise[p];
            end
            TIE_LOW: begin
                noise = scatter(4, mix(run_id, k, window_of(e)));
                return noise[p];
            end
            default: begin
                noise = scatter(5, mix(run_id, k, window_of(e)));
                return noise[p];
            end
        endcase
    endfunction

    // reference, bubble correction and ones count
    function automatic int reference_dout(logic [14:0] word);
        int count;
        int votes;
        count = 0;
        for (int i = 0; i < N; i++) begin
            votes = word[i];
            votes += (i == 0) ? 1 : word[i - 1];
            votes += (i == N - 1) ? 0 : word[i + 1];
            if (votes >= 2) count++;
        end
        return count;
    endfunction

    function automatic int vin_code(int vin_now);
        return vin_now / LSB;
    endfunction

    // conversion stimulus
    function automatic int vin_at(int e);
        if (sweep && e >= sweep_start)
            return ((e - sweep_start) / 16 % 16) * LSB + LSB / 2;
        return (mix(run_id, e, 99) % 16) * LSB + LSB / 2;
    endfunction

    function automatic logic [14:0] bubble_at(int e);
        int j;
        if (!sweep || e < sweep_start || e >= sweep_start + 256) return '0;
        j = (e - sweep_start) % 16 - 1;
        return (j < 0) ? '0 : 15'(1) << j;
    endfunction

    // comparator bank, one decision after each rising clk_cmp edge
    always @(posedge clk_cmp) begin
        logic [14:0] word;
        int e;
        int vin_now;
        e = n;
        vin_now = vin_at(e);
        for (int k = 0; k < N; k++) begin
            word[k] = answer(k, e, code_of(k), vin_now);
            if (rst_n && position_of(e) >= 0) begin
                if (position_of(e) == 0) ones_seen[k] = 0;
                ones_seen[k] += word[k];
                if (position_of(e) == 7 &&
                    ones_seen[k] != window_ones(k, trial_code(k, window_of(e))))
                    fail($sformatf("comparator %0d gave %0d ones in window %0d",
                                   k + 1, ones_seen[k], window_of(e)));
            end
        end
        word = word ^ bubble_at(e);
        word_ring[e % 4] = word;
        vin_ring[e % 4] = vin_now;
        vin_check_ring[e % 4] = !cal && convert &&
                                bubble_at(e) == '0;
        sweep_ring[e % 4] = (sweep && e >= sweep_start &&
                             e < sweep_start + 256) ? e - sweep_start : -1;
        thermo <= word;
    end

    always @(posedge clk) if (rst_n) n <= n + 1;

    task automatic check_known();
        if ($isunknown({dout, cal, cal_done, en_in, en_ref}))
            fail($sformatf("unknown output, dout %b cal %b cal_done %b",
                           dout, cal, cal_done));
    endtask

    task automatic check_reset(string when);
        reset_checks++;
        check_known();
        if (dout !== 4'd0 || cal !== 1'b1 || cal_done !== 1'b0 ||
            en_in !== '0 || en_ref !== '0)
            fail({"outputs not at their reset values ", when});
    endtask

    task automatic check_codes();
        int w;
        w = window_after_edge(n);
        for (int k = 0; k < N; k++) begin
            code_checks++;
            if (en_in[3*k +: 3] != 0 && en_ref[3*k +: 3] != 0)
                fail($sformatf("comparator %0d enables slices on both sides",
                               k + 1));
            if (code_of(k) != expect_code[k][w])
                fail($sformatf("comparator %0d code %0d against %0d", k + 1,
                               code_of(k), expect_code[k][w]));
        end
    endtask

    task automatic check_dout();
        int slot;
        int expected;
        if (n < 2) begin
            if (dout !== 4'd0) fail($sformatf("dout %0d before the pipeline filled", dout));
            return;
        end
        slot = (n - 2) % 4;
        expected = reference_dout(word_ring[slot]);
        dout_checks++;
        if (dout !== 4'(expected))
            fail($sformatf("dout %0d against %0d for word %b", dout, expected,
                           word_ring[slot]));
        if (sweep_ring[slot] >= 0) begin
            sweep_checks++;
            if (sweep_ring[slot] % 16 == 0 &&
                expected != vin_code(vin_ring[slot]))
                fail($sformatf("bench, clean word %b for code %0d",
                               word_ring[slot], vin_code(vin_ring[slot])));
            if (expected < vin_code(vin_ring[slot]) - 1 ||
                expected > vin_code(vin_ring[slot]) + 1)
                fail($sformatf("bench, reference reads %0d from word %b",
                               expected, word_ring[slot]));
        end
        if (vin_check_ring[slot]) begin
            conversion_checks++;
            if (n - 2 == CAL_FALL) first_after_fall++;
            if (n - 2 == CAL_DONE) first_after_done++;
            if (dout !== 4'(vin_code(vin_ring[slot])))
                fail($sformatf("dout %0d against vin code %0d", dout,
                               vin_code(vin_ring[slot])));
        end
    endtask

    // every output, half a period after each rising edge
    always @(negedge clk) begin
        if (!rst_n) begin
            check_reset("while reset is held");
        end else begin
            check_known();
            if (cal === 1'b0 && fall_edge < 0) fall_edge = n;
            if (cal_done === 1'b1 && done_edge < 0) done_edge = n;
            if (cal !== (n < CAL_FALL)) fail($sformatf("cal %b", cal));
            if (cal_done !== (n >= CAL_DONE))
                fail($sformatf("cal_done %b", cal_done));
            check_codes();
            check_dout();
        end
    end

    task automatic prepare();
        for (int k = 0; k < N; k++) begin
            for (int w = 0; w < 4; w++) expect_code[k][w] = trial_code(k, w);
            expect_code[k][4] = reference_code(k);
            if (trial_code(k, 4) != reference_code(k))
                fail($sformatf("bench, references disagree on comparator %0d",
                               k + 1));
        end
    endtask

    task automatic release_reset();
        prepare();
        @(negedge clk);
        #0.1 rst_n = 1'b1;
    endtask

    // asynchronous reset at a given time after a rising edge
    task automatic reset_after(real delay);
        @(posedge clk);
        #(delay) rst_n = 1'b0;
        n = 0;
        #0.1 check_reset($sformatf("%0.1f ns after a rising edge", delay));
        repeat (3) @(negedge clk);
    endtask

    task automatic print_codes(string label);
        $write("%s:", label);
        for (int k = 0; k < N; k++) $write(" %0d", code_of(k));
        $write("\n");
    endtask

    // comparators of the first run, with a list of their codes worked by hand
    task automatic setup_known();
        int x [N];
        x = '{-40, -28, -27, -13, -5, -4, -3, 0, 1, 4, 5, 18, 29, 60, 0};
        for (int k = 0; k < N; k++) begin
            offset[k] = x[k];
            kind[k] = CLEAN;
            if (k % 2 == 1) kind[k] = NOISY;
            flips[k] = 3;
        end
        kind[N - 1] = TIE_LOW;
    endtask

    // offsets of -10 to +10 steps in quarter steps over six runs, the slots
    // left over hold ties
    task automatic setup_sweep(bit noisy, int part);
        int i;
        int place;
        for (int k = 0; k < N; k++) begin
            i = part * N + k;
            place = noisy ? (i * 7) % 81 : i;
            offset[k] = -40 + place;
            kind[k] = CLEAN;
            if (noisy) kind[k] = NOISY;
            flips[k] = 1 + i % 3;
            if (i >= 81) begin
                offset[k] = 0;
                kind[k] = TIE_LOW;
                if (i % 2 == 1) kind[k] = TIE_HIGH;
            end
        end
    endtask

    task automatic trim_run(bit converting, int stop, real reset_delay);
        convert = converting;
        release_reset();
        wait (n == stop);
        if (stop > CAL_DONE) print_codes($sformatf("run %0d codes", run_id));
        reset_after(reset_delay);
        run_id++;
    endtask

    initial begin
        int known [N];
        real delays [6];
        known = '{7, 7, 6, 3, 1, 1, 0, 0, 0, 0, -1, -4, -7, -7, 7};
        delays = '{1.0, 2.6, 2.9, 4.6, 0.4, 2.0};

        // asynchronous reset before the first clock edge, then held with the
        // clocks running
        #0.1 rst_n = 1'b0;
        #0.1 check_reset("before the first clock edge");
        repeat (3) @(negedge clk);

        // first run, frozen codes against inverted answers after cal falls
        setup_known();
        convert = 1'b0;
        release_reset();
        wait (n == CAL_DONE + 1);
        @(negedge clk);
        $display("cal falls at edge %0d, cal_done rises at edge %0d",
                 fall_edge, done_edge);
        print_codes("codes at cal_done");
        for (int k = 0; k < N; k++)
            if (code_of(k) != known[k])
                fail($sformatf("comparator %0d code %0d against %0d by hand",
                               k + 1, code_of(k), known[k]));
        wait (n == HOLD_END);
        reset_after(1.0);
        run_id++;

        // resets inside a search window and inside the wait
        setup_sweep(1'b1, 2);
        trim_run(1'b1, 25, 2.6);
        trim_run(1'b1, 47, 2.9);

        // offset sweeps, noiseless then noisy
        for (int part = 0; part < 6; part++) begin
            setup_sweep(1'b0, part);
            trim_run(part % 2 == 1, HOLD_END, delays[part]);
        end
        for (int part = 0; part < 6; part++) begin
            setup_sweep(1'b1, part);
            if (part == 5) begin
                sweep = 1'b1;
                sweep_start = CAL_DONE + 4;
                trim_run(1'b1, sweep_start + 260, 4.6);
                sweep = 1'b0;
            end else begin
                trim_run(part % 2 == 0, HOLD_END, delays[5 - part]);
            end
        end

        if (first_after_fall < 6) fail("first conversions after cal falls unchecked");
        if (first_after_done < 6) fail("first conversions after cal_done unchecked");
        if (sweep_checks != 256) fail($sformatf("%0d encoder words checked", sweep_checks));
        if (code_checks < 15 * 14 * 70) fail("too few code checks");
        if (dout_checks < 14 * 70) fail("too few dout checks");
        if (conversion_checks < 7 * 36) fail("too few conversion checks");
        if (reset_checks < 15 * 4) fail("too few reset checks");
        $display("checks: %0d codes, %0d dout, %0d conversions, %0d encoder words, %0d resets",
                 code_checks, dout_checks, conversion_checks, sweep_checks,
                 reset_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
