// ==============================================================================
// logic_drive: the converter around balsa_logic, for its Icarus benches
// ==============================================================================
// bench only (benches/logic_tb.sv, benches/logic_reset_tb.sv); not part of the product
// PD gate (cells/clkgen.sch): latch follows !PD while CLK is low; g = CLK & q
// CLKL: g delayed t_lr rising, t_lf falling
// stages (spice/stage.spice; architecture, "Block diagram and timing"), sample n taken at F_n,
// the n-th falling edge of g
//   after F_n         stage 1 decides n, stage 3 n-1, stage 5 n-2, flash n-3
//   after R past F_n  stage 2 decides n, stage 4 n-1, stage 6 n-2
// a decision: both bits clear t_clr after the strobe, decided bits set t_dec after it
// (t_dec >= t_clr), held until the stage's next decision (flow/delays.sp)
// mode: 0 early ends, 1 late ends, 2 drawn between them (fixed seed)
// codes: dk[n][k] (d_k 0..2), fl[n] (0..3), filled by the bench; unfilled (-1) or n < 0: X
`timescale 1ns/1ps
module logic_drive #(
    parameter int NS = 40000          // samples the arrays hold
) (
    input  logic       clk,           // the converter's CLK pin
    input  logic       pd,
    output logic       g,             // the clock generator's gated clock (strobes the stages)
    output logic       clkl,          // the logic's clock
    output logic [5:0] bh, bl,
    output logic [2:0] th,
    output int         nfall          // index of the latest falling edge of g (the latest sample)
);
    // delays (ns), set by the bench
    real t_lr = 1.0, t_lf = 1.0;
    real t_clr_min = 5.0, t_clr_max = 5.0, t_dec_min = 5.0, t_dec_max = 35.0;
    int  mode = 0;
    int  seed = 1;
    int  dk [0:NS-1][1:6];
    int  fl [0:NS-1];

    initial begin
        for (int n = 0; n < NS; n++) begin
            fl[n] = -1;
            for (int k = 1; k <= 6; k++) dk[n][k] = -1;
        end
        nfall = -1;
        bh = 'x; bl = 'x; th = 'x;
    end

    // PD gate: transparent while CLK is low
    logic q;
    always_latch if (!clk) q = !pd;
    assign g = clk & q;
    always @(g)
        if (g === 1'b1)      clkl <= #(t_lr) 1'b1;
        else if (g === 1'b0) clkl <= #(t_lf) 1'b0;
        else                 clkl <= #(t_lf) 1'bx;

    function automatic real pick(input real lo, input real hi);
        if (mode == 0) return lo;
        if (mode == 1) return hi;
        return lo + (hi - lo) * ($urandom(seed) % 1001) / 1000.0;
    endfunction

    // One stage's decision: bits (h, l) of digit d; d < 0 leaves them unknown.
    task automatic decide_stage(input int k, input int d);
        real tc, th_, tl_;
        logic h, l;
        h = (d < 0) ? 1'bx : (d == 2);
        l = (d < 0) ? 1'bx : (d >= 1);
        tc  = pick(t_clr_min, t_clr_max);
        th_ = pick(t_dec_min, t_dec_max);
        tl_ = pick(t_dec_min, t_dec_max);
        if (th_ < tc) th_ = tc;
        if (tl_ < tc) tl_ = tc;
        bh[k-1] <= #(tc) 1'b0;
        bl[k-1] <= #(tc) 1'b0;
        bh[k-1] <= #(th_) h;
        bl[k-1] <= #(tl_) l;
    endtask

    task automatic decide_flash(input int f);
        real tc, t0, t1, t2;
        logic [2:0] v;
        v = (f < 0) ? 3'bxxx : (f == 0 ? 3'b000 : f == 1 ? 3'b001 : f == 2 ? 3'b011 : 3'b111);
        // the flash's comparators are reset and strobed like a stage's (same comparator cell):
        // outputs low from t_clr, each decided at its own time
        tc = pick(t_clr_min, t_clr_max);
        t0 = pick(t_dec_min, t_dec_max); if (t0 < tc) t0 = tc;
        t1 = pick(t_dec_min, t_dec_max); if (t1 < tc) t1 = tc;
        t2 = pick(t_dec_min, t_dec_max); if (t2 < tc) t2 = tc;
        th <= #(tc) 3'b000;
        th[0] <= #(t0) v[0];
        th[1] <= #(t1) v[1];
        th[2] <= #(t2) v[2];
    endtask

    function automatic int digit(input int n, input int k);
        return (n < 0 || n >= NS) ? -1 : dk[n][k];
    endfunction
    function automatic int flash(input int n);
        return (n < 0 || n >= NS) ? -1 : fl[n];
    endfunction

    // only whole edges of g (1 to 0, 0 to 1) strobe the stages
    logic gprev = 1'bx;
    always @(g) begin
        if (gprev === 1'b1 && g === 1'b0) begin
            nfall = nfall + 1;
            decide_stage(1, digit(nfall, 1));
            decide_stage(3, digit(nfall - 1, 3));
            decide_stage(5, digit(nfall - 2, 5));
            decide_flash(flash(nfall - 3));
        end else if (gprev === 1'b0 && g === 1'b1 && nfall >= 0) begin
            decide_stage(2, digit(nfall, 2));
            decide_stage(4, digit(nfall - 1, 4));
            decide_stage(6, digit(nfall - 2, 6));
        end
        gprev = g;
    end
endmodule
