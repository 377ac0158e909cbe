// ==============================================================================
// balsa_model.sv: the converter as a real-number model
// ==============================================================================
// Six stages (balsa_stage), the flash (balsa_flash) and rtl/balsa_logic.sv unchanged.
//
//   vin -> s1 -> s2 -> s3 -> s4 -> s5 -> s6 -> flash
//          |2b    |2b    |2b    |2b    |2b    |2b    |3b thermometer
//          +------+------+- balsa_logic -> dout[7:0], dvalid, wake
//
// Timing as on transistors (balsa-pipe architecture, "Block diagram and timing"): CLK 330 ns, gated by
// PD at its first gate. Odd stages and the flash sample on CLK falling, even stages on CLK
// rising; the logic registers the code of the sample taken at F_s on R_{s+4}. WAKE acts on
// nothing here: the model has no CMFB to preset.
`timescale 1ns/1ps
module balsa_model (
    input  logic       clk,      // CLK, 330 ns
    input  logic       pd,       // power-down, high = asleep
    input  logic       biasok,   // the bias cell's BIASOK (high: bias settled)
    input  real        vin,      // differential input, V, at stage 1's sampling instant
    input  real        dvdt,     // the input's slope at that instant, V/ns
    output logic [7:0] dout,
    output logic       dvalid,
    output logic       wake
);
    // PD gate; starts low, so no edge before the clock runs
    logic clkg = 1'b0;
    always @(clk or pd) clkg = clk & ~pd;

    real r1, r2, r3, r4, r5, r6;          // residues of stages 1 to 6
    logic [5:0] bh, bl;                   // stage k's comparator codes, bit k-1
    logic [2:0] th;                       // flash thermometer

    real zero = 0.0;                      // stages 2 to 6: held residue, no slope

    balsa_stage #(.K(1), .ON_RISE(0)) s1 (.clk(clkg), .vin(vin), .dvdt(dvdt), .vout(r1), .bh(bh[0]), .bl(bl[0]));
    balsa_stage #(.K(2), .ON_RISE(1)) s2 (.clk(clkg), .vin(r1),  .dvdt(zero), .vout(r2), .bh(bh[1]), .bl(bl[1]));
    balsa_stage #(.K(3), .ON_RISE(0)) s3 (.clk(clkg), .vin(r2),  .dvdt(zero), .vout(r3), .bh(bh[2]), .bl(bl[2]));
    balsa_stage #(.K(4), .ON_RISE(1)) s4 (.clk(clkg), .vin(r3),  .dvdt(zero), .vout(r4), .bh(bh[3]), .bl(bl[3]));
    balsa_stage #(.K(5), .ON_RISE(0)) s5 (.clk(clkg), .vin(r4),  .dvdt(zero), .vout(r5), .bh(bh[4]), .bl(bl[4]));
    balsa_stage #(.K(6), .ON_RISE(1)) s6 (.clk(clkg), .vin(r5),  .dvdt(zero), .vout(r6), .bh(bh[5]), .bl(bl[5]));
    balsa_flash          fl (.clk(clkg), .v6(r6), .th(th));

    balsa_logic logic_u (.clk(clkg), .pd(pd), .biasok(biasok), .bh(bh), .bl(bl), .th(th),
                         .dout(dout), .dvalid(dvalid), .wake(wake));
endmodule
