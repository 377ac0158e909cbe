// ==============================================================================
// balsa_stage.sv: one 1.5-bit stage, real-number model
// ==============================================================================
// Volts differential, ns. Per sample, at the sampling edge (CLK falling, ON_RISE = 0; rising, 1):
//
//   input switch (stage 1; zeros elsewhere):
//     vs = vin + a2 vin^2 + a3 vin^3 - (tau_d + tau_a1 vin + tau_a2 vin^2) dvdt
//   noise (noise_on):  vs = vs + noise_v N(0, 1), one seeded draw a sample
//   comparators:       BH = (vs > cmp_hi),  BL = (vs > cmp_lo),  d = BH + BL - 1
//   MDAC target:       target = g vs - r d + vos
//                      g = (1 + Cs/Cf) / (1 + 1/(A beta)),  r = (Cs/Cf) Vref / (1 + 1/(A beta))
//   settling from v0 over t_amp, e = |target - v0|:
//     e <= slew tau:   vout = target - (target - v0) exp(-t_amp / tau)
//     otherwise:       slewing for ts = (e - slew tau) / slew, then
//                      t_amp <= ts:  vout = v0 + sign(target - v0) slew t_amp
//                      t_amp >  ts:  vout = target - sign(target - v0) slew tau exp(-(t_amp - ts) / tau)
//
// Parameters (set_params; the fit's, model/fit.py):
//   g       V/V    residue per volt of sampled input
//   r       V      residue step per unit of d
//   vos     V      residue at zero input, d = 0
//   v0      V      output at the start of amplify
//   tau     ns     small-signal settling time constant
//   slew    V/ns   differential output slew rate
//   cmp_hi  V      upper trip point (nominal +125 mV)
//   cmp_lo  V      lower trip point (nominal -125 mV)
//   noise_v V rms  input-referred noise a sample: an estimate from .noise (ngspice has no
//                  periodic noise analysis)
//   a2      1/V    switch, second order
//   a3      1/V^2  switch, third order
//   tau_d   ns     switch tracking delay
//   tau_a1  ns/V   its first-order dependence on vin
//   tau_a2  ns/V^2 its second-order dependence
//   t_amp   ns     amplify window
//
// Timing: the code (BH, BL) and vout are written DECIDE_NS after the sampling edge and held
// until the next; the next stage reads vout half a cycle later, at the end of the window.
`timescale 1ns/1ps
module balsa_stage #(
    parameter int  K = 1,             // stage number, 1 (first) to 6
    parameter bit  ON_RISE = 0,       // samples on CLK rising (even stages), else falling
    parameter real DECIDE_NS = 1.0    // decision delay; schematic 0.42 to 0.66 ns (comparator bench,
                                      // CI run of commit 35838f9)
) (
    input  logic clk,    // the converter's gated clock
    input  real  vin,    // stage input, V differential
    input  real  dvdt,   // input slope at the edge, V/ns (stage 1; 0 elsewhere)
    output real  vout,   // residue at the end of the amplify window, V differential
    output logic bh,     // upper comparator's code
    output logic bl      // lower comparator's code
);
    real g = 2.0, r = 0.5, vos = 0.0, v0 = 0.0, tau = 8.0, slew = 0.05;
    real cmp_hi = 0.125, cmp_lo = -0.125, noise_v = 0.0;
    real a2 = 0.0, a3 = 0.0, tau_d = 0.0, tau_a1 = 0.0, tau_a2 = 0.0;
    real t_amp = 150.0;
    logic loaded = 1'b0;
    logic noise_on = 1'b0;
    integer seed = 1;

    // last sample, for the test top's trace
    real vs_last = 0.0, target_last = 0.0;
    integer d_last = 0;

    initial begin
        vout = 0.0;
        bh = 1'b0;
        bl = 1'b0;
    end

    task automatic set_params(input real g_i, r_i, vos_i, v0_i, tau_i, slew_i, cmp_hi_i, cmp_lo_i,
                              noise_i, a2_i, a3_i, tau_d_i, tau_a1_i, tau_a2_i, t_amp_i);
        g = g_i; r = r_i; vos = vos_i; v0 = v0_i; tau = tau_i; slew = slew_i;
        cmp_hi = cmp_hi_i; cmp_lo = cmp_lo_i; noise_v = noise_i;
        a2 = a2_i; a3 = a3_i; tau_d = tau_d_i; tau_a1 = tau_a1_i; tau_a2 = tau_a2_i;
        t_amp = t_amp_i;
        if (!(tau > 0.0) || !(slew > 0.0) || !(t_amp > 0.0) || noise_v < 0.0 || !(cmp_hi > cmp_lo))
            $fatal(1, "balsa_stage %0d: parameters out of range (tau %g ns, slew %g V/ns, t_amp %g ns, noise %g V, trips %g / %g V)",
                   K, tau, slew, t_amp, noise_v, cmp_hi, cmp_lo);
        loaded = 1'b1;
    endtask

    // noise draws: this stage's own sequence
    task automatic set_noise(input logic on, input integer s);
        noise_on = on;
        seed = s;
    endtask

    // settling: slew, then single pole
    function automatic real settle(input real from, input real to, input real t);
        real e, a, sgn, ts;
        e = to - from;
        a = (e < 0.0) ? -e : e;
        sgn = (e < 0.0) ? -1.0 : 1.0;
        if (a <= slew * tau)
            return to - e * $exp(-t / tau);
        ts = (a - slew * tau) / slew;
        if (t <= ts)
            return from + sgn * slew * t;
        return to - sgn * slew * tau * $exp(-(t - ts) / tau);
    endfunction

    always @(posedge clk) if (ON_RISE) sample();
    always @(negedge clk) if (!ON_RISE) sample();

    task automatic sample;
        real vs, target;
        logic h, l;
        integer d;
        if (!loaded)
            $fatal(1, "balsa_stage %0d: sampled before its parameters were set", K);
        vs = vin + a2 * vin * vin + a3 * vin * vin * vin
           - (tau_d + tau_a1 * vin + tau_a2 * vin * vin) * dvdt;
        if (noise_on)
            vs = vs + noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
        h = (vs > cmp_hi);
        l = (vs > cmp_lo);
        d = h + l - 1;
        target = g * vs - r * d + vos;
        vs_last = vs;
        d_last = d;
        target_last = target;
        bh <= #(DECIDE_NS) h;
        bl <= #(DECIDE_NS) l;
        vout <= #(DECIDE_NS) settle(v0, target, t_amp);
    endtask
endmodule
