// Akacat digital back end: thermometer capture, bubble correction,
// thermometer-to-binary encoding and the start-up offset trim search for
// the 15 comparators of the 4-bit flash ADC.
//
// Clocks
//   clk      rising edge runs everything except the thermometer capture.
//   clk_cmp  clk delayed by a few hundred ps; the comparators decide after
//            its rising edge and the thermometer is captured on its falling
//            edge, so each decision is seen by the next rising clk edge.
//
// Conversion latency: the decision started just after rising clk edge n is
// captured in cycle n, bubble corrected at edge n+1 and on dout after
// edge n+2.
//
// Trim search: rising clk edges after reset release are numbered 1, 2, ...
// Evaluation n is the decision started just after edge n; it reaches the
// rising-edge logic at edge n+1.  Evaluations 1 and 2 are discarded, then
// four windows of nine evaluations follow (one discarded while a new code
// settles, eight counted):
//   window  counted  decided at edge  decision
//   sign    3..10    11               sign, trial bit 2
//   bit 2   12..19   20               keep bit 2, trial bit 1
//   bit 1   21..28   29               keep bit 1, trial bit 0
//   bit 0   30..37   38               keep bit 0, cal falls
// Evaluation 38 is discarded and cal_done rises at edge 39.
//
// Trim code of comparator k (1..15): sign and 3-bit magnitude.  A positive
// code (sign 0) drives en_in[3k-1:3k-3] and lowers the threshold; a
// negative code (sign 1) drives en_ref[3k-1:3k-3] and raises it.  Bit 3k-3
// has weight 1, bit 3k-1 weight 4.  thermo[k-1] is comparator k, 1 when
// the input is above the threshold.

module akacat_logic (
    input  logic        clk,
    input  logic        clk_cmp,
    input  logic        rst_n,
    input  logic [14:0] thermo,
    output logic [3:0]  dout,
    output logic        cal,
    output logic        cal_done,
    output logic [44:0] en_in,
    output logic [44:0] en_ref
);

    localparam int N = 15;

    // Thermometer capture on the falling clk_cmp edge.
    logic [N-1:0] thermo_q;

    always_ff @(negedge clk_cmp or negedge rst_n) begin
        if (!rst_n) thermo_q <= '0;
        else        thermo_q <= thermo;
    end

    // ---------------------------------------------------------------
    // Conversion path
    // ---------------------------------------------------------------

    // Majority-of-three bubble correction, with a 1 below the bottom
    // comparator and a 0 above the top one.
    logic [N+1:0] t_ext;
    logic [N-1:0] t_fix;

    assign t_ext = {1'b0, thermo_q, 1'b1};

    always_comb begin
        for (int i = 0; i < N; i++) begin
            t_fix[i] = (t_ext[i] & t_ext[i+1]) | (t_ext[i] & t_ext[i+2])
                     | (t_ext[i+1] & t_ext[i+2]);
        end
    end

    logic [N-1:0] t_fix_q;
    logic [3:0]   ones_fix;

    // After correction the word is a clean thermometer code, so the count
    // of ones is the binary output.
    always_comb begin
        ones_fix = '0;
        for (int i = 0; i < N; i++) ones_fix = ones_fix + 4'(t_fix_q[i]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t_fix_q <= '0;
            dout    <= '0;
        end else begin
            t_fix_q <= t_fix;
            dout    <= ones_fix;
        end
    end

    // ---------------------------------------------------------------
    // Trim search sequencer, shared by all comparators
    // ---------------------------------------------------------------

    // step: 0 initial settling, 1 sign, 2..4 magnitude bits 2..0,
    //       5 final settling, 6 done.
    // slot: position in a nine-edge window; 0 discards, 1..8 count and 8
    //       also decides.  Reset loads 7 so that step 0 spans edges 1 and 2
    //       and the sign window starts at edge 3.
    localparam logic [2:0] STEP_SIGN = 3'd1;
    localparam logic [2:0] STEP_BIT0 = 3'd4;
    localparam logic [2:0] STEP_WAIT = 3'd5;
    localparam logic [2:0] STEP_DONE = 3'd6;

    logic [2:0] step;
    logic [3:0] slot;
    logic       search;   // a counting window is running
    logic       count;    // this edge sees a counted evaluation
    logic       decide;   // this edge closes a counting window

    assign search = (step >= STEP_SIGN) && (step <= STEP_BIT0);
    assign count  = search && (slot != 4'd0);
    assign decide = search && (slot == 4'd8);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step     <= '0;
            slot     <= 4'd7;
            cal      <= 1'b1;
            cal_done <= 1'b0;
        end else if (step != STEP_DONE) begin
            slot <= (slot == 4'd8) ? 4'd0 : slot + 4'd1;
            if (slot == 4'd8) step <= step + 3'd1;
            if (decide && step == STEP_BIT0) cal <= 1'b0;
            if (step == STEP_WAIT) begin
                cal_done <= 1'b1;
                step     <= STEP_DONE;
            end
        end
    end

    // Magnitude bit decided in the current window (bit 2 in step 2 and so
    // on); the sign window sets the first trial bit only.
    logic [2:0] bit_now;
    logic [2:0] bit_next;

    always_comb begin
        bit_now  = '0;
        bit_next = '0;
        case (step)
            3'd1:    bit_next = 3'b100;
            3'd2:    begin bit_now = 3'b100; bit_next = 3'b010; end
            3'd3:    begin bit_now = 3'b010; bit_next = 3'b001; end
            3'd4:    bit_now = 3'b001;
            default: ;
        endcase
    end

    // ---------------------------------------------------------------
    // Per-comparator trim state
    // ---------------------------------------------------------------

    for (genvar k = 0; k < N; k++) begin : g_trim
        logic       sign;
        logic [2:0] mag;
        logic [3:0] ones;
        logic [3:0] total;
        logic       high;

        assign total = ones + 4'(thermo_q[k]);
        assign high  = total >= 4'd5;

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                sign <= 1'b0;
                mag  <= '0;
                ones <= '0;
            end else if (decide) begin
                ones <= '0;
                if (step == STEP_SIGN) sign <= high;
                // Clear the bit under trial if the majority has turned.
                mag <= (mag & ~(bit_now & {3{high != sign}})) | bit_next;
            end else if (count) begin
                ones <= total;
            end
        end

        assign en_in[3*k +: 3]  = sign ? 3'b000 : mag;
        assign en_ref[3*k +: 3] = sign ? mag : 3'b000;
    end

endmodule
