`timescale 1ns / 1fs

module akacat_model_tb;

    localparam int N = 15;

    // longest step of a sloped input, below the model's guard
    localparam real STEP = 0.01;

    string stimulus;
    string results;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    wire  [3:0] dout;
    wire        cal_done;

    real first_edge;
    real period;
    int  edges = 0;
    real release_time = -1.0;

    int  out;
    int  edge_count = 0;
    bit  stimulus_done = 1'b0;
    bit  clock_done = 1'b0;

    akacat_model dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .vin      (vin),
        .dout     (dout),
        .cal_done (cal_done)
    );

    // stimulus: clock, reset release, then vin as points and sine pieces in time order
    int    stimulus_file;
    int    line_number = 0;
    string line;
    string kind;
    real   point_time;
    real   value;
    real   last_time = 0.0;
    real   last_value = 0.0;
    real   start;
    real   stop;
    real   centre;
    real   amplitude;
    real   frequency;
    real   phase;
    real   now;

    function automatic real sine_at(real when);
        return centre + amplitude * $sin(2.0 * 3.14159265358979 * frequency * (when - start) + phase);
    endfunction

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "testbench: no +stimulus=");
        if (!$value$plusargs("results=%s", results)) $fatal(1, "testbench: no +results=");
        out = $fopen(results, "w");
        if (out == 0) $fatal(1, "testbench: cannot write %s", results);
        stimulus_file = $fopen(stimulus, "r");
        if (stimulus_file == 0) $fatal(1, "testbench: cannot open %s", stimulus);

        while ($fgets(line, stimulus_file) > 0) begin
            line_number++;
            if ($sscanf(line, "%s", kind) != 1 || kind.substr(0, 0) == "#") continue;

            if (kind == "clock") begin
                if ($sscanf(line, "%s %f %f %d", kind, first_edge, period, edges) != 4 || period <= 0.0 || edges < 1)
                    $fatal(1, "testbench: %s line %0d: %s", stimulus, line_number, line);

            end else if (kind == "release") begin
                if ($sscanf(line, "%s %f", kind, release_time) != 2)
                    $fatal(1, "testbench: %s line %0d: %s", stimulus, line_number, line);

            // linear from the last point, in steps where it slopes
            end else if (kind == "point") begin
                if ($sscanf(line, "%s %f %f", kind, point_time, value) != 3 || point_time < last_time)
                    $fatal(1, "testbench: %s line %0d: %s", stimulus, line_number, line);
                if (value != last_value) begin
                    now = $realtime;
                    while (now + STEP < point_time) begin
                        now = now + STEP;
                        #(now - $realtime);
                        vin = last_value + (value - last_value) * (now - last_time) / (point_time - last_time);
                    end
                end
                #(point_time - $realtime);
                vin = value;
                last_time = point_time;
                last_value = value;

            end else if (kind == "sine") begin
                if ($sscanf(line, "%s %f %f %f %f %f %f", kind, start, stop, centre, amplitude, frequency, phase) != 7
                    || start < last_time || stop <= start)
                    $fatal(1, "testbench: %s line %0d: %s", stimulus, line_number, line);
                #(start - $realtime);
                for (now = start; now < stop; now = now + STEP) begin
                    #(now - $realtime);
                    vin = sine_at(now);
                end
                #(stop - $realtime);
                vin = sine_at(stop);
                last_time = stop;
                last_value = vin;

            end else begin
                $fatal(1, "testbench: %s line %0d: %s", stimulus, line_number, line);
            end
        end
        $fclose(stimulus_file);
        stimulus_done = 1'b1;
    end

    // clock and reset
    initial begin
        #0.001;
        if (edges < 1 || release_time < 0.0) $fatal(1, "testbench: the stimulus has no clock or no release line");
        rst_n = 1'b0;
        #(release_time - $realtime) rst_n = 1'b1;
    end

    initial begin
        #0.001;
        #(first_edge - $realtime);
        for (int i = 0; i < edges; i++) begin
            clk = 1'b1;
            #(period / 2.0) clk = 1'b0;
            #(period / 2.0);
        end
        clock_done = 1'b1;
    end

    // dout after each rising edge since the reset release, read at the falling edge
    always @(posedge clk) if (rst_n) edge_count++;

    always @(negedge clk) if (rst_n && edge_count > 0) $fdisplay(out, "dout %0d %0d %0d", edge_count, dout, cal_done);

    initial begin
        wait (clock_done);
        if (!stimulus_done) $fatal(1, "testbench: the clock ended before the stimulus");
        for (int k = 1; k <= N; k++)
            $fdisplay(out, "code %0d %0d", k, int'(dut.en_in[3*k-3 +: 3]) - int'(dut.en_ref[3*k-3 +: 3]));
        $fdisplay(out, "end");
        $fclose(out);
        $finish;
    end

endmodule
