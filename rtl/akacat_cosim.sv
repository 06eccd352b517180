// vlnggen reorders ports, so the logic sees one input vector and four
// output vectors of 24 bits (its glue breaks ports over 32 bits).
// in_bits = {thermo[14:0], rst_n, clk_cmp, clk}
// {out_3, out_2, out_1, out_0} = {en_ref[44:0], en_in[44:0], cal_done, cal, dout[3:0]}
// d_cosim connects the most significant bit first.
module akacat_cosim (
    input  logic [17:0] in_bits,
    output logic [23:0] out_3,
    output logic [23:0] out_2,
    output logic [23:0] out_1,
    output logic [23:0] out_0
);

    logic [3:0]  dout;
    logic        cal;
    logic        cal_done;
    logic [44:0] en_in;
    logic [44:0] en_ref;

    akacat_logic u_logic (
        .clk      (in_bits[0]),
        .clk_cmp  (in_bits[1]),
        .rst_n    (in_bits[2]),
        .thermo   (in_bits[17:3]),
        .dout     (dout),
        .cal      (cal),
        .cal_done (cal_done),
        .en_in    (en_in),
        .en_ref   (en_ref)
    );

    assign {out_3, out_2, out_1, out_0} = {en_ref, en_in, cal_done, cal, dout};

endmodule
