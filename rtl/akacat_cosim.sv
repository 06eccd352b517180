// Wrapper of akacat_logic for the ngspice XSPICE d_cosim model.  The
// ngspice vlnggen script compiles it into a shared library.
//
// vlnggen maps each port bit to one d_cosim connection, most significant
// bit first, with the ports in the order Verilator declares them.  That
// order groups ports by storage size, so all inputs are packed into one
// vector and the outputs into four vectors of the same width (the
// vlnggen glue handles ports of at most 32 bits), declared from the top.
//
// d_in, 18 bits, in_bits[17] first:
//   in_bits = {thermo[14:0], rst_n, clk_cmp, clk}
//     d_in[0..14]  thermo[14] .. thermo[0]
//     d_in[15]     rst_n
//     d_in[16]     clk_cmp
//     d_in[17]     clk
//
// d_out, 96 bits, out_bits[95] first, out_bits = {out_3, out_2, out_1, out_0}:
//   out_bits = {en_ref[44:0], en_in[44:0], cal_done, cal, dout[3:0]}
//     d_out[0..44]   en_ref[44] .. en_ref[0]
//     d_out[45..89]  en_in[44] .. en_in[0]
//     d_out[90]      cal_done
//     d_out[91]      cal
//     d_out[92..95]  dout[3] .. dout[0]
//
// The model starts with every flip-flop at 0 and enters reset on the
// first falling rst_n edge or the first rising clk edge with rst_n low.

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
