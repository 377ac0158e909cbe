// ==============================================================================
// balsa_flash.sv: the 2-bit flash, real-number model
// ==============================================================================
// Three comparators on stage 6's residue v6 (V differential), sampled on CLK falling:
//   th[k] = (v6 > trips[k]),  trips nominal -250, 0, +250 mV, as fitted (model/fit.py)
// Decision held DECIDE_NS after the edge until the next one (cells/srlatch).
`timescale 1ns/1ps
module balsa_flash #(
    parameter real DECIDE_NS = 1.0
) (
    input  logic       clk,   // the converter's gated clock
    input  real        v6,    // stage 6's residue, V differential
    output logic [2:0] th     // thermometer: bit 0 the -250 mV comparator, bit 2 the +250 mV one
);
    real trips [0:2];
    logic loaded = 1'b0;

    initial th = 3'b000;

    task automatic set_trips(input real t0, input real t1, input real t2);
        trips[0] = t0; trips[1] = t1; trips[2] = t2;
        if (!(t0 < t1 && t1 < t2))
            $fatal(1, "balsa_flash: trip points out of order (%g, %g, %g V)", t0, t1, t2);
        loaded = 1'b1;
    endtask

    always @(negedge clk) begin
        if (!loaded)
            $fatal(1, "balsa_flash: sampled before its trip points were set");
        th <= #(DECIDE_NS) {v6 > trips[2], v6 > trips[1], v6 > trips[0]};
    end
endmodule
