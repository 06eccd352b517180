`timescale 1ns / 1fs

module akacat_model #(
    parameter string PARAMETERS = "model_parameters.txt"
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    output logic [3:0] dout,
    output logic       cal_done
);

    localparam int N = 15;
    localparam int NAMES = 10;
    localparam int HISTORY = 1024;

    // decision times are given at this overdrive
    localparam real REFERENCE_OVERDRIVE = 5e-3;

    // vin is read this long after a sampling instant, so that the testbench has
    // driven the input past it (it must update a sloped input at least this often)
    localparam real GUARD = 0.05;

    // comparator parameters in volts and nanoseconds, from the block runs
    real tap [1:N];
    real offset [1:N];
    real step [1:N];
    real kick [1:N];
    real decision_time [1:N];
    real tau [1:N];
    real sample_rise [1:N];
    real sample_fall [1:N];
    real clock_delay;
    real window;

    // overdrive below which the decision does not complete before clk_cmp falls
    real band [1:N];

    real look_ahead;

    logic        clk_cmp = 1'b0;
    logic        cal;
    logic [14:0] thermo = '0;
    logic [44:0] en_in;
    logic [44:0] en_ref;

    akacat_logic logic_block (
        .clk      (clk),
        .clk_cmp  (clk_cmp),
        .rst_n    (rst_n),
        .thermo   (thermo),
        .dout     (dout),
        .cal      (cal),
        .cal_done (cal_done),
        .en_in    (en_in),
        .en_ref   (en_ref)
    );

    // parameter file
    // a case on a string is not compared as text by icarus, so the names are a list
    string names [NAMES] = '{"tap_v", "offset_v", "step_v", "kick_v", "decision_ns", "tau_ns",
                             "sample_rise_ns", "sample_fall_ns", "clock_delay_ns", "window_ns"};

    function automatic int name_index(string name);
        for (int i = 0; i < NAMES; i++) if (names[i] == name) return i;
        return -1;
    endfunction

    initial begin : read_parameters
        int    fd;
        int    fields;
        int    index;
        int    kind;
        int    count;
        int    line_number;
        real   value;
        string line;
        string name;
        bit    seen [NAMES][N+1];

        fd = $fopen(PARAMETERS, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", PARAMETERS);
        line_number = 0;
        count = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            if (line.substr(0, 0) == "#" || line.substr(0, 0) == "\n") continue;
            fields = $sscanf(line, "%s %d %f", name, index, value);
            kind = name_index(name);
            if (fields != 3 || kind < 0)
                $fatal(1, "model: %s line %0d is not a parameter: %s", PARAMETERS, line_number, line);
            if ((kind >= 8) != (index == 0) || index < 0 || index > N)
                $fatal(1, "model: %s line %0d gives %s index %0d", PARAMETERS, line_number, name, index);
            if (seen[kind][index])
                $fatal(1, "model: %s line %0d repeats %s %0d", PARAMETERS, line_number, name, index);
            seen[kind][index] = 1'b1;
            count++;
            case (kind)
                0: tap[index] = value;
                1: offset[index] = value;
                2: step[index] = value;
                3: kick[index] = value;
                4: decision_time[index] = value;
                5: tau[index] = value;
                6: sample_rise[index] = value;
                7: sample_fall[index] = value;
                8: clock_delay = value;
                9: window = value;
            endcase
        end
        $fclose(fd);
        if (count != 8 * N + 2)
            $fatal(1, "model: %s gives %0d of the %0d parameters", PARAMETERS, count, 8 * N + 2);

        // the comparators read vin after the latest sampling instant, and never before clk_cmp rises
        look_ahead = 0.0;
        for (int k = 1; k <= N; k++) begin
            if (step[k] <= 0.0 || tau[k] <= 0.0 || decision_time[k] <= 0.0 || decision_time[k] >= window)
                $fatal(1, "model: comparator %0d has a step, time constant or decision time out of range", k);
            band[k] = REFERENCE_OVERDRIVE * $exp(-(window - decision_time[k]) / tau[k]);
            if (sample_rise[k] > look_ahead) look_ahead = sample_rise[k];
            if (sample_fall[k] > look_ahead) look_ahead = sample_fall[k];
            $display("model: comparator %0d unresolved band %.3e V", k, band[k]);
        end
        look_ahead = look_ahead + 2 * GUARD;
    end

    // clk_cmp through the clock driver
    always @(clk) clk_cmp <= #(clock_delay) clk;

    // vin history, read back once the input has passed a sampling instant
    real history_time [HISTORY];
    real history_value [HISTORY];
    int  newest = -1;
    int  filled = 0;

    always @(vin) begin
        newest = (newest + 1) % HISTORY;
        if (filled < HISTORY) filled++;
        history_time[newest] = $realtime;
        history_value[newest] = vin;
    end

    function automatic real vin_at(real when);
        int index;
        int next;
        index = newest;
        for (int count = 0; count < filled; count++) begin
            if (history_time[index] <= when) begin
                if (index == newest) return history_value[index];
                next = (index + 1) % HISTORY;
                // the testbench steps a sloped input more often than this, so a longer gap was flat
                if (history_time[next] - history_time[index] > GUARD) return history_value[index];
                return history_value[index] + (history_value[next] - history_value[index])
                       * (when - history_time[index]) / (history_time[next] - history_time[index]);
            end
            index = (index + HISTORY - 1) % HISTORY;
        end
        $fatal(1, "model: vin at %.3f ns is not in its history", when);
        return 0.0;
    endfunction

    // comparators: threshold, sampling instant, decision time and the sr latch
    for (genvar k = 1; k <= N; k++) begin : comparator
        int  code;
        real edge_time;
        real middle;
        real threshold;
        real overdrive;
        real settle;
        bit  rising;

        always @(posedge clk_cmp) begin
            edge_time = $realtime;
            #(look_ahead);
            code = int'(en_in[3*k-3 +: 3]) - int'(en_ref[3*k-3 +: 3]);

            // in calibration both gates sit on the tap, so neither vin nor the kick is seen
            if (cal) begin
                overdrive = -(offset[k] - code * step[k]);
            end else begin
                threshold = tap[k] + offset[k] - code * step[k] + kick[k];
                middle = edge_time + 0.5 * (sample_rise[k] + sample_fall[k]);
                rising = vin_at(middle + GUARD) >= vin_at(middle - GUARD);
                overdrive = vin_at(edge_time + (rising ? sample_rise[k] : sample_fall[k])) - threshold;
            end

            // inside the band the strongarm is reset undecided and the sr latch holds
            if (overdrive > band[k] || overdrive < -band[k]) begin
                settle = decision_time[k] + tau[k] * $ln(REFERENCE_OVERDRIVE / (overdrive > 0.0 ? overdrive : -overdrive));
                if (settle > look_ahead) #(settle - look_ahead);
                thermo[k-1] = overdrive > 0.0;
            end
        end
    end

endmodule
