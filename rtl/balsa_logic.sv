// balsa_logic: stage-code alignment, digital correction, PD-release synchroniser, WAKE and DVALID.
//
// Timing (architecture, "Block diagram and timing"): stage 1 samples at CLK falling (F_s).
// Odd stages and the flash decide after CLKC1 and are captured on CLK rising; even stages decide
// after CLKC2 and are captured on CLK falling. Each stage code is held by its stage logic until
// that stage's next decision, half a cycle after the capture edge (second review, case 1).
// For the sample taken at F_s: stage 1 is captured at R_{s+1}, stage 2 at F_{s+1}, stage 3 at
// R_{s+2}, stage 4 at F_{s+2}, stage 5 at R_{s+3}, stage 6 at F_{s+3}, the flash at R_{s+4}, where
// the corrected code is registered: DOUT changes on CLK rising, 3.5 cycles after the sample.
//
// Correction: D = sum_k d_k 2^(7-k) + f, d_k = BH_k + BL_k in {0,1,2}, f = the flash's
// thermometer count in {0..3}; the sum spans 0..255: at most 2 x (64+32+16+8+4+2) + 3 = 255.
//
// Wake (architecture, "Wake timeline"): PD or !BIASOK resets the control at once; release goes
// through a two-flop synchroniser on the gated clock (rising edges R1, R2 after the clock resumes).
// WAKE is high in reset and for one running cycle more (falls at R3), presetting the OTAs' CMFB
// capacitors. Stage 1 first samples with every OTA released in the P1 that ends at F3; that
// sample leaves at R7, five rising edges after reset ends: DVALID_EDGES = 5.
//
// Output contract (the datasheet's): a reader samples DOUT and DVALID on CLK falling and takes
// DOUT when DVALID is high.
//   DVALID  rises only on a CLK rising edge, with the first valid code, DVALID_EDGES rising edges
//           after the synchroniser releases; falls at once (asynchronously) when PD rises or
//           BIASOK falls, so a reader never takes a code from a sleeping converter.
//   DOUT    changes only on a CLK rising edge after which DVALID is high: it loads the code of
//           that edge and nothing else moves it, so a reader that sees DVALID high sees a steady
//           DOUT. PD never clears it: it holds its last code asleep. The one exception: while PD
//           is low and BIASOK is low (power-up, and the start of a wake until BIASOK rises:
//           the bias cell holds BIASOK low asleep and raises it as its start-up hands over,
//           55 ns after PD falls at tt by its schematic's note), DOUT is held at 0
//           asynchronously, so that power-up defines it (DR-6); DVALID is low then and stays
//           low for DVALID_EDGES + 2 rising edges after BIASOK rises, so no reader takes that 0
//           as a code. A PD pulse too short for BIASOK to fall leaves DOUT at its last code
//           until the next valid one. Power-up with PD high leaves DOUT undefined (DVALID low,
//           WAKE high) until PD falls: nothing but BIASOK with PD low can tell power-up from
//           sleep, and PD must not clear DOUT.
//   WAKE    high at once with PD or !BIASOK, low from the third rising edge after release.
// Power-up with PD low from X (DR-6): BIASOK low sets every register of the control, DVALID low,
// WAKE high, DOUT 0, before any clock edge.
`timescale 1ns/1ps
module balsa_logic #(
    parameter int DVALID_EDGES = 5
) (
    input  logic       clk,      // gated clock from the clock generator (rests low asleep)
    input  logic       pd,       // power-down, high = asleep (asynchronous)
    input  logic       biasok,   // bias cell: current above half of nominal (asynchronous)
    input  logic [5:0] bh,       // stage k's upper comparator code, bit k-1
    input  logic [5:0] bl,       // stage k's lower comparator code, bit k-1
    input  logic [2:0] th,       // flash thermometer: +250 mV, 0, -250 mV thresholds
    output logic [7:0] dout,     // offset binary, changes on clk rising only, when dvalid is high after it
    output logic       dvalid,   // high once dout carries a sample taken after WAKE fell
    output logic       wake      // to the OTAs: preset CMFB while high
);
    logic arst;                  // the control's reset: asleep or bias not ready
    assign arst = pd | ~biasok;
    logic dclr;                  // DOUT's clear: bias not ready while awake (power-up, wake start)
    assign dclr = ~pd & ~biasok;

    // PD-release synchroniser: asynchronous assert, release on the second rising edge.
    logic [1:0] sync;
    always_ff @(posedge clk or posedge arst)
        if (arst) sync <= 2'b00;
        else      sync <= {sync[0], 1'b1};
    logic run;
    assign run = sync[1];

    // WAKE: one running cycle more than reset.
    always_ff @(posedge clk or posedge arst)
        if (arst)      wake <= 1'b1;
        else if (run)  wake <= 1'b0;

    // Stage digits d_k = bh + bl (0, 1 or 2).
    logic [1:0] d [1:6];
    always_comb
        for (int k = 1; k <= 6; k++) d[k] = {1'b0, bh[k-1]} + {1'b0, bl[k-1]};

    // Even stages: captured on clk falling.
    logic [1:0] e2, e4, e6;
    always_ff @(negedge clk or posedge arst)
        if (arst) begin
            e2 <= 2'd0; e4 <= 2'd0; e6 <= 2'd0;
        end else begin
            e2 <= d[2]; e4 <= d[4]; e6 <= d[6];
        end

    // Alignment on clk rising: before edge R_m the registers hold
    //   q1[j] = stage 1 of sample F_{m-2-j}, q2[j] / q3[j] = F_{m-3-j}, q4 / q5 = F_{m-4},
    // and e6 and the flash inputs are of F_{m-4}: all seven are of the same sample.
    logic [1:0] q1 [0:2];
    logic [1:0] q2 [0:1];
    logic [1:0] q3 [0:1];
    logic [1:0] q4, q5;
    logic [1:0] f;
    assign f = {1'b0, th[0]} + {1'b0, th[1]} + {1'b0, th[2]};

    logic [8:0] sum;
    assign sum = {q1[2], 6'b0} + {1'b0, q2[1], 5'b0} + {2'b0, q3[1], 4'b0}
               + {3'b0, q4, 3'b0} + {4'b0, q5, 2'b0} + {5'b0, e6, 1'b0} + {7'b0, f};

    // DVALID count: dvalid_d is DVALID after the coming rising edge.
    logic [3:0] count;
    logic dvalid_d;
    assign dvalid_d = run && (count == DVALID_EDGES[3:0] - 4'd1 || count == DVALID_EDGES[3:0]);
    always_ff @(posedge clk or posedge arst)
        if (arst) begin
            q1[0] <= 2'd0; q1[1] <= 2'd0; q1[2] <= 2'd0;
            q2[0] <= 2'd0; q2[1] <= 2'd0;
            q3[0] <= 2'd0; q3[1] <= 2'd0;
            q4 <= 2'd0; q5 <= 2'd0;
            dvalid <= 1'b0;
            count <= 4'd0;
        end else begin
            q1[0] <= d[1]; q1[1] <= q1[0]; q1[2] <= q1[1];
            q2[0] <= e2;   q2[1] <= q2[0];
            q3[0] <= d[3]; q3[1] <= q3[0];
            q4 <= e4; q5 <= d[5];
            if (run && count != DVALID_EDGES[3:0]) count <= count + 4'd1;
            dvalid <= dvalid_d;
        end

    // DOUT: loads only the codes that leave with DVALID high; PD does not clear it (see header).
    always_ff @(posedge clk or posedge dclr)
        if (dclr)          dout <= 8'd0;
        // 252 + 3 = 255 at most: the ninth bit stays clear for every legal input.
        else if (dvalid_d) dout <= sum[7:0];
endmodule
