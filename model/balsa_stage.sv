// balsa_stage: one 1.5-bit pipeline stage of balsa-pipe as a real-number model (Icarus Verilog,
// -g2012). Instanced six times in model/balsa_model.sv, each instance with its own parameters,
// loaded by set_params() from the fit (model/fit.py, params.json; model/run.py writes them into
// the plain parameter file that model/balsa_model_tb.sv reads).
//
// All voltages are differential, in volts; times in ns. Per sample, at the stage's sampling
// instant (the gated clock's falling edge for odd stages, ON_RISE = 0; its rising edge for even
// ones, ON_RISE = 1):
//
//   input switch (stage 1 only; zeros for stages 2 to 6, which sample a held residue):
//     vs = vin + a2 vin^2 + a3 vin^3 - (tau_d + tau_a1 vin + tau_a2 vin^2) dvdt
//   noise (when noise_on): vs = vs + noise_v N(0, 1), one seeded draw a sample ($dist_normal)
//   comparators on the sampled input (BH the upper, BL the lower one):
//     BH = (vs > cmp_hi),  BL = (vs > cmp_lo),  d = BH + BL - 1 in {-1, 0, +1}
//   MDAC target, the residue that the amplify phase settles toward:
//     target = g vs - r d + vos
//     g = (1 + Cs/Cf) / (1 + 1/(A beta)),  r = (Cs/Cf) Vref / (1 + 1/(A beta))
//   settling from v0 over the amplify window t_amp (slew, then single-pole exponential):
//     e = |target - v0|
//     e <= slew tau:   vout = target - (target - v0) exp(-t_amp / tau)
//     otherwise:       slewing lasts ts = (e - slew tau) / slew, then
//                      t_amp <= ts:  vout = v0 + sign(target - v0) slew t_amp
//                      t_amp >  ts:  vout = target - sign(target - v0) slew tau exp(-(t_amp - ts) / tau)
//     (the slope is slew at the hand-over, so the output is smooth there)
//
// Parameters (set_params), units:
//   g       V/V   residue per volt of sampled input
//   r       V     residue step per unit of the digit d
//   vos     V     residue at zero input with d = 0 (OTA offset, switch injection)
//   v0      V     output at the start of amplify, from which it settles
//   tau     ns    small-signal settling time constant in amplify
//   slew    V/ns  differential output slew rate in amplify
//   cmp_hi  V     upper comparator's trip point on the stage input (nominal +125 mV)
//   cmp_lo  V     lower comparator's trip point on the stage input (nominal -125 mV)
//   noise_v V rms noise referred to the stage input, a sample (kT/C of the sampling plus the
//                 OTA in amplify: an estimate from .noise, ngspice having no periodic noise analysis)
//   a2      1/V   input switch: second-order term
//   a3      1/V^2 input switch: third-order term
//   tau_d   ns    input switch: tracking delay (its error is tau_d times the input's slope)
//   tau_a1  ns/V  input switch: tracking delay's first-order dependence on the input
//   tau_a2  ns/V^2 input switch: its second-order dependence
//   t_amp   ns    amplify window over which the output settles
//
// Timing. The comparators decide DECIDE_NS after the sampling edge, and the stage logic holds
// their code (BH, BL) until the next decision, as cells/stagelogic.sch does; rtl/balsa_logic.sv
// captures it on the opposite CLK edge. The residue vout takes its value at the end of the
// amplify window, which ends at the next stage's sampling edge; the model writes it DECIDE_NS
// after this stage's sampling edge, and the next stage reads it at its own sampling edge, half a
// cycle later, so the value it reads is the one at the end of the window.
`timescale 1ns/1ps
module balsa_stage #(
    parameter int  K = 1,             // stage number, 1 (first) to 6
    parameter bit  ON_RISE = 0,       // samples on the clock's rising edge (even stages), else on its falling edge
    parameter real DECIDE_NS = 1.0    // comparator decision after the sampling edge (0.4 to 0.7 ns on transistors)
) (
    input  logic clk,    // the converter's gated clock
    input  real  vin,    // stage input, V differential
    input  real  dvdt,   // the input's slope at the sampling instant, V/ns (stage 1; 0 elsewhere)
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

    // What the last sample gave (read by the test top's trace).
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

    // The seed of this stage's noise draws (each stage its own sequence).
    task automatic set_noise(input logic on, input integer s);
        noise_on = on;
        seed = s;
    endtask

    // Settling over the amplify window: slew, then single-pole exponential (header).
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
