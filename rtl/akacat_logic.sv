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

    // captured on the falling clk_cmp edge, when every sr latch holds
    logic [N-1:0] thermo_q;

    always_ff @(negedge clk_cmp or negedge rst_n) begin
        if (!rst_n) thermo_q <= '0;
        else        thermo_q <= thermo;
    end

    // bubble correction, majority of three with 1 below and 0 above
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

    // ones count of the corrected word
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

    // trim sequencer: step 0 settles, 1 sign, 2 to 4 bits 2 to 0, 5 and 6
    // wait with cal low. A window has nine edges, slot 0 discards the settling
    // evaluation and slot 8 decides. Reset loads slot 7 so that step 0 covers
    // edges 1 and 2. The two waiting windows (90 ns) let each tap settle from
    // the charge of the slices and the cal switches, which its decoupling
    // capacitor takes and its share of the ladder returns in about 35 ns at the
    // middle tap when every comparator switches at once; with one cycle of
    // wait, the residual after the trim read 2 to 3 mV low.
    localparam logic [2:0] STEP_SIGN = 3'd1;
    localparam logic [2:0] STEP_BIT0 = 3'd4;
    localparam logic [2:0] STEP_LAST = 3'd6;
    localparam logic [2:0] STEP_DONE = 3'd7;

    logic [2:0] step;
    logic [3:0] slot;
    logic       search;
    logic       count;
    logic       decide;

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
            if (step == STEP_LAST && slot == 4'd8) cal_done <= 1'b1;
        end
    end

    // bit under trial and the next one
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

    // trim code of each comparator, sign and magnitude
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
                // a turned majority clears the bit under trial
                mag <= (mag & ~(bit_now & {3{high != sign}})) | bit_next;
            end else if (count) begin
                ones <= total;
            end
        end

        assign en_in[3*k +: 3]  = sign ? 3'b000 : mag;
        assign en_ref[3*k +: 3] = sign ? mag : 3'b000;
    end

endmodule
