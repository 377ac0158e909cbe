// ==============================================================================
// balsa_logic_cosim: balsa_logic as two vectors, for ngspice d_cosim
// ==============================================================================
// bench only: the d_cosim logic of the whole-converter benches; the product is balsa_logic
// d_cosim (Icarus, ivlng) maps each port vector most significant bit first; order as balsa/deck.py
//   in  = {clk, pd, biasok, bh[0..5], bl[0..5], th[0..2]}   clk is in[17]
//   out = {dout[0..7], dvalid, wake}                        dout[0] is out[9]
`timescale 1ns/1ps
module balsa_logic_cosim (
    input  logic [17:0] in,
    output logic [9:0]  out
);
    logic [5:0] bh, bl;
    logic [2:0] th;
    logic [7:0] dout;
    logic dvalid, wake;
    always_comb begin
        for (int k = 0; k < 6; k++) begin
            bh[k] = in[14 - k];
            bl[k] = in[8 - k];
        end
        for (int k = 0; k < 3; k++) th[k] = in[2 - k];
        for (int k = 0; k < 8; k++) out[9 - k] = dout[k];
        out[1] = dvalid;
        out[0] = wake;
    end
    balsa_logic u (.clk(in[17]), .pd(in[16]), .biasok(in[15]), .bh(bh), .bl(bl), .th(th),
                   .dout(dout), .dvalid(dvalid), .wake(wake));
endmodule
