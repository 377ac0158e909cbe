// ==============================================================================
// balsa_logic: code alignment, digital correction, wake and data valid
// ==============================================================================
// port       dir  meaning
// clk        in   gated clock CLKL, 330 ns; rests low asleep
// pd         in   power-down, high asleep; asynchronous
// biasok     in   bias ready; asynchronous
// bh[5:0]    in   stage k's upper code, bit k-1
// bl[5:0]    in   stage k's lower code, bit k-1
// th[2:0]    in   flash thermometer; bits 2, 1, 0 at +250, 0, -250 mV
// dout[7:0]  out  offset binary; 0 in reset (at once); loads on clk rising only,
//                 and only when dvalid is high after that edge
// dvalid     out  0 in reset (at once); rises on the 7th clk rising after reset
//                 ends, with the first valid code
// wake       out  1 in reset (at once); falls on the 3rd clk rising after reset ends
//
// reset      pd | !biasok: asleep and at every power-up
// reader     samples dout and dvalid on CLK falling; dout = 0 while dvalid is low
// A reset that starts at the reader's CLK falling clears dvalid and dout at once but not to
// the same picosecond: that one word may be read mixed (pd and biasok are asynchronous), so
// change PD away from CLK falling.
//
// capture of the sample taken at CLK falling F_s (architecture, "Block diagram and timing")
//   stage 1   stage 2   stage 3   stage 4   stage 5   stage 6   flash     dout
//   R s+1     F s+1     R s+2     F s+2     R s+3     F s+3     R s+4     R s+4, 3.5 cycles
// correction  D = sum_k d_k 2^(7-k) + f <= 255; d_k = bh + bl in 0..2; f = th count in 0..3
// wake        after reset: synchroniser R1, R2; wake falls R3; OTAs' first sample F3, out R7
`timescale 1ns/1ps
module balsa_logic #(
    parameter int DVALID_EDGES = 5       // clk risings from run (R2) to dvalid (R7)
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       biasok,
    input  logic [5:0] bh,
    input  logic [5:0] bl,
    input  logic [2:0] th,
    output logic [7:0] dout,
    output logic       dvalid,
    output logic       wake
);
    // reset
    logic arst;
    assign arst = pd | ~biasok;

    // release synchroniser: two flops
    logic [1:0] sync;
    always_ff @(posedge clk or posedge arst)
        if (arst) sync <= 2'b00;
        else      sync <= {sync[0], 1'b1};
    logic run;
    assign run = sync[1];

    // WAKE: one running cycle more than reset
    always_ff @(posedge clk or posedge arst)
        if (arst)      wake <= 1'b1;
        else if (run)  wake <= 1'b0;

    // stage digits
    logic [1:0] d [1:6];
    always_comb
        for (int k = 1; k <= 6; k++) d[k] = {1'b0, bh[k-1]} + {1'b0, bl[k-1]};

    // even stages: clk falling
    logic [1:0] e2, e4, e6;
    always_ff @(negedge clk or posedge arst)
        if (arst) begin
            e2 <= 2'd0; e4 <= 2'd0; e6 <= 2'd0;
        end else begin
            e2 <= d[2]; e4 <= d[4]; e6 <= d[6];
        end

    // alignment: clk rising
    // before R_m: q1[j] of F_m-2-j; q2[j], q3[j] of F_m-3-j; q4, q5, e6, th of F_m-4
    logic [1:0] q1 [0:2];
    logic [1:0] q2 [0:1];
    logic [1:0] q3 [0:1];
    logic [1:0] q4, q5;
    logic [1:0] f;
    assign f = {1'b0, th[0]} + {1'b0, th[1]} + {1'b0, th[2]};

    // correction
    logic [8:0] sum;
    assign sum = {q1[2], 6'b0} + {1'b0, q2[1], 5'b0} + {2'b0, q3[1], 4'b0}
               + {3'b0, q4, 3'b0} + {4'b0, q5, 2'b0} + {5'b0, e6, 1'b0} + {7'b0, f};

    // DVALID count; dvalid_d: DVALID after the coming clk rising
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

    // DOUT: 0 in reset; loads only codes that leave with DVALID high
    always_ff @(posedge clk or posedge arst)
        if (arst)          dout <= 8'd0;
        // ninth bit clear for every legal input: 252 + 3 = 255 at most
        else if (dvalid_d) dout <= sum[7:0];
endmodule
